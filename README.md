# riolock

riolock is the clock IP of a DRAM PHY. It is an integer-N charge-pump PLL on the ASAP7 low-threshold FinFETs that multiplies a 400 MHz reference by 6, 7 or 8 to give 2.4, 2.8 or 3.2 GHz. Its five-stage inverter ring runs from its own rail, vreg, which a regulator drives to follow the loop-filter voltage, so supply noise reaches the ring only through the regulator's rejection. The pump current follows vctrl through a replica of the ring's devices, so the loop bandwidth holds over the tuning span and the corners. Control logic in SystemVerilog starts the loop, picks the band and reports lock. This is a pre-layout design on predictive models: nothing analog is drawn.

```
ref_in -> ref buffer -> PFD -> charge pump -> loop filter -> vctrl -> regulator -> vreg
                         ^                                                          |
                         |                                            ring (band[2:0], on vreg)
                         |                                                          |
                      clk_div <- divider (3/4 prescaler, P = 2, S = 0..2) <- level shifter -> output buffer (DCC) -> clk_out
logic on clk_ref/4: sequencer, band search (counter on clk_div), band check, lock detector, registers
        -> enable, hold, band[2:0], swallow[1:0]
```

The IP's datasheet is doc/datasheet.md. It gives the ports, the registers, start-up and calibration, how to select N = 6, 7 or 8, the operating corners, every row of the specification at each corner of the limits with its margin and source, and the regulator's own section with its loop-gain plot. Its specification table is generated from a whole sign-off run by `make datasheet` (python3 -m riolock.datasheet build/signoff/riolock/report.json), which rewrites only the marked region and names the run. The regulator figures that the benches do not print (loop gain over ten dies, supply rejection, output noise, supply current) come from `make regulator-sheet CORNER=C`. The logic's place-and-route flow is described in doc/flow.md.

## Quick start

On a fresh machine, from the repository root:

```
make setup loop     # install, netlist, run the closed transistor loop at tt and write its lock plot
make setup test     # install and run the tests
```

`make loop` writes `build/loop/lock_tt.png` and prints the loop figures below. It takes about 19 minutes of CPU at tt (1133 CPU-s in the CI run at dd5e44c), and less wall time, since its two step decks run at once. `make sim DECK=benches/ring_tune.sp CORNER=ss` runs one block design deck at one corner, `python3 -m riolock.bench_blocks --corner ss` the blocks bench, `make buffer CORNER=ss` the buffer bench, `make mismatch CORNER=ss` the mismatch bench, and `make logic` the logic bench.

The project needs these tools on the machine: xschem, ngspice 45 with OSDI, the ASAP7 kit under `$PDK_ROOT/asap7`, Icarus Verilog, Python 3.11 with the packages of requirements.txt (cocotb among them), and `signoff`, the project's sign-off command. `signoff run signoff/riolock.toml` judges every row of the specification. Only its last line `SIGNOFF PASS` means signed off. While rows stand in `signoff/pending` it ends with `SIGNOFF OPEN`.

## Results

Each table below names the run that made its figures. The source column says whether the figure comes from the schematic (transistor decks of the leaf cells), the transistor loop (the whole IP on transistors) or the model (riolock/model.py fitted at that corner to the same bench's block runs). The limits are the specification's.

### Blocks bench

`python3 -m riolock.bench_blocks` (the `blocks` bench) measures every block at its corner and fits the model from those figures alone. The figures below come from the `signoff run` of the clean-clone CI run at commit dd5e44c, at the five locked corners, on a machine that ran nothing else. The plan's 600 CPU-s a corner is set from that run. The control span is the range of vctrl over which each pump current stays within 10 % of its own law and vreg within 20 mV of vctrl. Every deck of the bench runs on a netlist whose unit transistors in parallel are merged into one device each, while the area is counted on the netlist as drawn (doc/merged_units.md).

| Figure | tt | ss | ff | ff_hot_low | ss_rc_low | Limit | Source |
|---|---|---|---|---|---|---|---|
| Control span (V) | 0.268 to 0.558 | 0.244 to 0.508 | 0.284 to 0.604 | 0.230 to 0.506 | 0.248 to 0.490 |  | schematic |
| Lowest band at 10 % of the span (GHz) | 0.745 | 0.563 | 0.991 | 1.020 | 0.715 | at most 2.4 | schematic |
| Highest band at 90 % of the span (GHz) | 6.514 | 4.340 | 9.438 | 6.497 | 4.527 | at least 3.2 | schematic |
| Least overlap of adjacent bands (% of the wider band's range) | 90.8 | 88.5 | 93.2 | 92.3 | 90.6 | at least 20 | schematic |
| Regulator phase margin, worst of 9 points (deg) | 69.4 | 75.7 | 60.9 | 66.0 | 68.7 | at least 50 | schematic, .ac |
| Regulator closed-loop bandwidth, worst of 9 points (MHz) | 272.7 | 163.2 | 502.6 | 351.5 | 356.2 | at least 100 | schematic, .ac |
| Regulator step unsettled 10 ns after it (%) | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 |  | schematic |
| Period shift per 1 % supply ripple, DC to 100 MHz (%/%) | 0.1723 | 0.1403 | 0.2133 | 0.1576 | 0.1499 | at most 0.25 | schematic |
| Period shift after a 1 % supply step, read after the deck's start tail (%/%) | 0.1430 | 0.0780 | 0.1876 | 0.1382 | 0.1115 |  | schematic |
| Pump up current at 10, 50, 90 % of the span (uA) | 24.1, 52.0, 77.9 | 20.1, 40.0, 57.7 | 29.8, 70.3, 108.7 | 31.4, 63.0, 91.5 | 26.1, 51.3, 73.1 |  | schematic |
| Pump up and down mismatch over the span, worst (%) | 9.42 | 11.03 | 8.35 | 10.19 | 12.05 |  | schematic |
| PFD reset delay (ps) | 37.8 | 45.1 | 32.1 | 36.5 | 45.1 | 30 to 50 target | schematic |
| PFD charge at zero lag over a whole reference cycle (fC) | -0.052 | +0.043 | -0.052 | +0.089 | +0.047 | within 0.1 target | schematic |
| PFD static error from that charge (ps) | +0.92 | -1.03 | +0.73 | -1.38 | -0.88 |  | schematic |
| PFD and pump gain around zero, up and down (uA) | 56.5, 53.1 | 40.9, 41.8 | 70.7, 76.4 | 64.9, 64.1 | 52.4, 53.8 |  | schematic |
| PFD wide window, in lag and in pulse difference (ps) | 37.5, 39.2 | 47.5, 49.6 | 32.5, 33.7 | 37.5, 39.1 | 47.5, 49.7 |  | schematic |
| Fastest fall of vreg on the running ring, band 3 (mV/ns) | 8.6 | 6.5 | 13.1 | 14.6 | 14.2 |  | schematic |
| Divider wrong counts, S = 0, 1, 2, up to the fastest ring (GHz) | 0, 7.18 | 0, 4.79 | 0, 10.31 | 0, 7.13 | 0, 4.99 |  | schematic |
| Cold start from enable to vctrl and vreg settled (ns) | 65.8 | 108.9 | 38.7 | 65.1 | 73.5 |  | schematic |
| Supply peak of a cold start and of an enable after a stop (mA) | 13.69, 13.80 | 9.00, 9.32 | 20.41, 20.47 | 14.38, 14.52 | 8.22, 9.56 | 3 aim | schematic |
| PLL bandwidth over bands and the span (MHz) | 15.00 to 21.34 | 14.77 to 17.68 | 13.60 to 23.94 | 14.63 to 18.02 | 14.53 to 16.64 | 12 to 35 | model |
| PLL phase margin, regulator and sampling delay included (deg) | 61.7 | 63.3 | 54.9 | 55.5 | 55.1 | at least 50 | model |
| Lock time, reset release to lock, worst of N = 6, 7, 8 (us) | 1.579 | 1.579 | 1.579 | 1.579 | 1.579 | at most 3 | logic against the model |
| Random jitter, 100 kHz to 200 MHz, worst band and N (ps rms) | 3.07 | 2.95 | 3.34 | 3.01 | 2.90 | at most 5 (stretch 4) | estimate: .noise and ISF of the schematic, model loop |
| Reference spur at 3.2 GHz (dBc) | -74.4 | -70.4 | -72.0 | -61.3 | -64.6 | at most -35 (stretch) | schematic deck, model Kvreg |
| Area of devices and passives (um2) | 17236 | 17236 | 17236 | 17236 | 17236 | reported | count of the netlist |
| CPU time of the bench (s) | 481 | 469 | 584 | 419 | 450 | 600 planned |  |

The supply row is taken as (Sv·|vreg/vdd| + |Svdd|)·vdd at 10, 50 and 90 % of the span in bands 0, 3 and 7, and at the top of the lock window (the monitor's vhigh, above which the band check steps the band) in the same bands, with the regulator's .ac rejection on stand-ins fitted to the running ring, so it bounds the step from above. The pump's own up and down mismatch is largest at the top of the span, where the up source's 3-stack leaves its law first. At vmid, where the loop locks, the two sides agree within 1 %. The fall of vreg is read between 20 and 80 % of a 40 mV fall of vctrl, because the pass device only sources current and vreg then falls as the ring and the bleed discharge the decap. The model holds vreg to that rate. The supply step is read only once the regulated deck's start tail has settled. A line fitted to the 10 ns of periods before the step must move the period by less than 3 % of the step's shift, or the step moves from 10 to 65 ns (doc/failures.md). Its figure lies within 0.6 % of the .ac figure at DC at tt (0.1430 against 0.1422 %/%) and under it at the other corners (0.0827, 0.1965, 0.1438 and 0.1188 %/% at ss, ff, ff_hot_low and ss_rc_low), and under the row's bound at every corner.

The PFD's wide flag compares its two pulses, not their length. Each side sets a latch with its own edge, and two inverters into gate loads delay that edge to a flip-flop that samples whether its pulse still runs alone (up and not dn, dn and not up). wide is the OR of the two flip-flops, so it holds each reference cycle's verdict until the next, and the reset delay is not part of the window. The window must stay above the worst static error under mismatch plus 10 ps, which sets its lower end at ff, and below the 70 ps lag of a slipping loop, which sets its upper end at ss. The reset path is built from unit instances and its delay is set by nmos-only gate loads, whose delay moves less over the corners than a pmos load, so the reset delay holds 32.4 to 47.4 ps over seeds 1 to 10 at every corner and 45.2 ps at ss with the wire load doubled (doc/pfd_reset.md). Both outputs reach the rail before reset at every corner.

The model's pump gain is the DC current of the side whose pulse moves at lock, scaled by the PFD run's gain over that current at the middle of the span, because the smaller DC current read the bandwidth about 9 % low. With that gain the loop sat above its 20 MHz design point, so the filter now holds R = 850 ohm, C1 = 44 pF and C2 = 440 fF, which keeps the zero and the pole at the same ratio to the crossover.

The jitter is an estimate, since ngspice has no periodic noise analysis and its devices are silent in transient. The ring's phase noise comes from 20 charge kicks in one transient at a lock point, which give its impulse sensitivity function, and from `.noise` of each ring device at 40 bias points along the cycle (riolock/isf.py). Those runs are made at the 3.2 and 2.4 GHz lock points in the band nearest vmid, and other lock points scale them by frequency. The regulator's output noise, the pump's noise with both switches on (times the share of the period that the pump conducts), the filter resistor's noise and the edge jitter of the reference buffer, divider and PFD each come from `.noise` on their own transistors (riolock/noise.py). The model's loop at the corner shapes each source, and the total is integrated from 100 kHz to 200 MHz at every band that locks N = 6, 7 and 8 inside the control window (riolock/jitter.py). The worst point is N = 6 in band 7 at every corner but ff_hot_low, where it is band 5. There the regulator (2.06 to 2.51 ps) and the filter resistor (1.60 to 1.98 ps) are the largest sources, ahead of the ring (0.79 to 1.09 ps) and the pump (0.56 to 0.64 ps). The reference path, divider and PFD add under 0.14 ps each. The ring's thermal noise sets its part, so its flicker adds at most 0.05 ps.

![Phase noise by source at tt](doc/plots/phase_noise_tt.png)

The plot shows the phase noise of each source at the worst point at tt, drawn by the blocks bench of the CI run at dd5e44c from its own table (`make phase-noise` draws it again from that table). The spur is read from a deck of the bias, PFD, pump, filter and regulator on the ring's stand-in at the 3.2 GHz lock point and its static phase offset (riolock/spur.py). The area counts every transistor by its fins on the kit's grid, the kit cells by their footprint, capacitors of 1 pF or more to vss as MOS capacitors at 15 fF/um2 and the rest as metal-finger capacitors at 2 fF/um2, and resistors at 500 ohm/sq (riolock/area.py). The regulator's decap took 8667 um2 of it at 130 pF, and takes 12000 um2 at the 180 pF that the wider first-stage load now needs (doc/attempts/crossing_supply.md).

![Tuning curves](doc/plots/tuning.png)

The tuning curves are drawn by `python3 -m riolock.plots` from the parameters that the blocks bench fitted at tt, ss and ff in the CI run at dd5e44c. Dots are the measured points, lines the model's interpolation, and the dashed lines the ends of the middle 80 % of the span.

### Closed loop on transistors

The loop bench (`python3 -m riolock.bench_loop`, the `loop` bench) runs the loop on transistors in ngspice with the model beside it. It finds the band as the sequencer does, by a binary search of frequency at vmid, and fits the model to its own block runs of that band at the corner (pump, filter, tuning through the regulator, regulator .ac and fall rate, PFD). The model then presets vctrl for 3.2 GHz (N = 8). An open-loop run of the ring's side of the IP (bias, regulator, ring, level shifter, divider and output buffer) runs 60 ns at the preset, and its settled frequency corrects vctrl. Every node voltage of that run, taken 1 ns before a divider edge, starts the closed loop, so the loop begins settled in lock. The open loop runs again at the corrected vctrl while the correction exceeds 0.1 mV, because shifting vctrl and vreg alone leaves the regulator's inner nodes behind. A probe run of two reference cycles reads the first phase error, and the reference moves so that the loop starts at the static error that the PFD run gives.

The loop deck holds the loop's own blocks: the reference buffer, bias, PFD, pump, filter, regulator, ring, level shifter and divider, with the output buffer's input gates and bias diode as loads. The output buffer and the monitor sit outside the loop and cost a third of the deck's CPU, so the buffer's power is read in the open-loop run on a supply of its own and the monitor's from an operating point at the lock vctrl. The reference is a PWL source with 20 ps edges through a kit inverter. The two steps run as two loop decks at once, two ngspice processes started together from the same settled state, so the bench's wall time no longer carries the frequency step after the phase step. In both decks the reference holds the lock point for 16 cycles. From the next edge on it arrives 200 ps late in the phase deck and runs 0.5 % fast (402 MHz) in the frequency deck. Each step segment lasts at least five time constants of the slowest closed-loop pole that the model gives, and a segment has settled when its last 8 phase errors lie within 2 ps of their mean and the mean of the last 4 moves by less than 0.5 ps. A segment that has not settled makes the bench exit non-zero. Each step is compared less the static error that its own segment settles to, net of the model's own remainder over the same last cycles, as the largest of the greatest difference as a share of the step, the overshoot error and the first zero-crossing error, edge by edge. The lock rows are read over the last 8 reference cycles of the frequency deck, once it has settled at 402 MHz, and the power over the 8 cycles before the step in the phase deck. The loop decks run at 3 ps (doc/step_size_loop.md), and a deck that ngspice stops with "timestep too small" runs again at half the step, each deck on its own. The bench's CPU counts both decks. Like the blocks bench, the loop bench merges unit transistors in parallel into one device before it writes any deck (doc/merged_units.md).

| Figure | tt | ss | ff | ff_hot_low | ss_rc_low | Limit | Source |
|---|---|---|---|---|---|---|---|
| Band chosen | 6 | 7 | 0 | 2 | 7 |  | transistor loop |
| Slowest closed-loop pole (ns) | 26.0 | 41.8 | 14.7 | 16.6 | 19.6 |  | model |
| Phase step: agreement with the model (%) | 9.00 | 10.62 | 8.44 | 14.73 | 10.59 | at most 20 | transistor loop and model |
| Frequency step: agreement with the model (%) | 2.11 | 2.39 | 5.23 | 4.04 | 6.54 | at most 20 | transistor loop and model |
| Phase step settled within 2 ps (ns) | 112.7 | 145.2 | 82.7 | 87.7 | 85.2 |  | transistor loop |
| Residual phase error after the frequency step (ps) | 0.26 | 1.40 | 0.18 | 2.60 | 2.44 | at most 25 | transistor loop |
| Output frequency error after the frequency step (ppm) | 4.1 | 3.0 | 13.6 | 7.3 | 36.3 | at most 500 | transistor loop |
| Supply power locked at 3.2 GHz (mW) | 1.558 | 1.514 | 1.918 | 2.219 | 2.098 | 12 at tt | transistor loop |
| of which output buffer and monitor (mW) | 0.061 | 0.055 | 0.071 | 0.068 | 0.067 |  | open loop, operating point |
| Monitor input current on vctrl (nA) | 0.001 | 0.000 | 0.001 | 0.001 | 0.001 |  | operating point |
| CPU of the two loop decks (s) | 839 | 982 | 730 | 1002 | 669 |  |  |
| CPU of the whole bench (s) | 1133 | 1277 | 1177 | 1243 | 932 | 1500 planned |  |

These figures come from the `signoff run` of the clean-clone CI run at commit dd5e44c. The residual phase error is the static offset of the PFD and pump, which fell from 11.7 to 13.9 ps to under 3 ps once each side of the PFD's drive was sized for its own load (doc/pfd_reset.md). The regulator's pass device only sources current, so after the 200 ps step, which pulls vctrl down by about 28 mV for a few hundred ps, vreg falls at the rate that the ring and the bleed discharge the decap. The model holds vreg to the fall rate read in the block runs, and without it the phase step agreed only within 17.7 % at tt and 25.7 % at ff (loop bench at efaa198, doc/failures.md). The monitor's input current is read from an operating point without rshunt, whose 1 Gohm from vctrl was the whole 0.39 nA read before. The power rose by about 0.14 mW at tt, most of it the regulator's bleed (1.15 mA against 1.06 mA) and the pump's tracking chain, which now carries the full pump current.

The bench's CPU fell from 1386 to 1672 s (abfa985, one deck) to 983 to 1214 s at 80f8446, because the merged pump, regulator and bias add no devices to the deck and the PFD lost its two 20-inverter delay lines. The second open-loop run at the corrected vctrl adds about 60 to 100 s a corner. The frequency step no longer follows the phase step's tail, so its agreement is now read from a settled start. At tt on one loaded machine, the one-deck bench at 646aa3f and the two-deck bench at 699b19b agreed within 0.2 % on the phase step, while the frequency step read 8.63 % from the phase step's tail and 5.16 % from a settled start (doc/failures.md).

![Lock transient at tt](doc/plots/lock_tt.png)

The plots come from the CI run above, with the phase step on the left and the frequency step on the right. The plots of ss and ff are doc/plots/lock_ss.png and doc/plots/lock_ff.png.

### Output duty cycle

The buffer bench (`make buffer CORNER=C`, the `buffer` bench) runs the bias cell, ring, level shifter and output buffer at 2.4 and 3.2 GHz with the duty-cycle correction loop closed and no trim. Each of ten seeds (1 to 10) sets a threshold shift on every transistor of those cells, drawn normal with 15 mV sigma from the seed and the device's name. The ring sits on an ideal vreg set for the target frequency, as the locked loop holds it, and each seed gets its own vreg. clk_out drives a clock-tree root (15 fF of wire into an inverter that drives 20 fF). Each point starts at its die's own balance of the correction loop and is read over five cycles after five time constants of the loop's fast pole, once the slow pole owes less than 0.1 % of duty. Runs that go on for five slow time constants (`python3 -m riolock.buffer_settling`, doc/buffer_settling.md) show that the slow pole still owes at most 0.025 % at the bench's reading. `python3 -m riolock.duty_centre --corner C` settles the nominal die with the bench's own steps, runs it on for 10 ns and splits its duty's distance from 50 % into the detector's offset under the averages' ripple, the complement inverter's skew and the shape of the edges (the attempts record Duty centre of the output buffer). A detector whose input passes vdd/2 marks a runaway loop, which the bench follows until vctl stops or reaches a rail and then prints the duty that the die gives. The deck runs at 4.5 ps, within 0.01 % of a 1 ps run. The duty_cycle_3sigma row judges each point on its own at the mean and three sample standard deviations over the seeds, on the side farther from 50 %, and the bench prints the mean, the deviation and that figure of each point beside the worst die (`duty_3sigma_pct` is the point farther from 50 %). The seeds run in worker processes after the nominal runs (`--workers N`, 2 by default), each in its own folder with one ngspice run at a time, and the duties are combined in seed order. Each seed's first move and run length follow the seeds before it in the same worker, so a different split can move a duty within the settling criterion. `cpu_s` sums the bench and every worker with its ngspice runs, and `wall_s` is the bench's wall time. At tt on the tree of cb4f8d3 (`python3 -m riolock.bench_buffer --corner tt`, schematic with mismatch, on a machine shared with other simulations), one process gave a worst duty of 49.244 % and a three-sigma duty of 48.668 % in 251 CPU-s and 250 s of wall time, and two workers gave 49.221 % and 48.682 % in 270 CPU-s and 161 s.

| Figure | tt | ss | ff | ff_hot_low | ss_rc_low | Limit | Source |
|---|---|---|---|---|---|---|---|
| Duty cycle, worst of ten seeds and two points (%) | 49.221 | 50.717 | 49.069 | 49.154 | 49.222 | 48 to 52 | schematic with mismatch |
| Duty cycle, mean and three sample deviations, farther from 50 % (%) | 48.682 | 51.430 | 48.063 | 48.540 | 48.690 | 48 to 52 | schematic with mismatch |
| Mean duty at 2.4 and 3.2 GHz (%) | 49.852, 49.825 | 50.036, 50.085 | 49.707, 49.712 | 49.735, 49.807 | 49.846, 49.942 |  | schematic with mismatch |
| Slowest pole of the correction loop (ns) | 19.30 | 22.99 | 15.70 | 21.46 | 11.28 |  | schematic |
| Duty still owed to the slow and fast poles when read, worst (%) | 0.088 | 0.087 | 0.093 | 0.084 | 0.071 |  | schematic |
| CPU and wall time of the bench (s) | 302, 240 | 320, 247 | 364, 289 | 342, 270 | 230, 186 | 400 planned |  |

The figures come from the `signoff run` of the clean-clone CI run at commit dd5e44c. The plan's 400 CPU-s a corner is set from that run, on a machine that ran nothing else. Each detector device of the output buffer is 32 unit instances, because with 16 one die in ten kept a 31 mV offset and 52.0 % duty at tt. The duty-adjust stage's vctl devices are 3 fins, because with 2 fins seed 2 at 3.2 GHz at ss and -40 °C settled into an output at a third of the clock (doc/failures.md). At that crossing the worst duty is 49.023 % (doc/crossings.md).

### Matching under mismatch

The mismatch bench (`make mismatch CORNER=C`, the `mismatch` bench) reads how the loop holds on ten dies. Each seed (1 to 10) shifts the threshold of every transistor of the bias, PFD, pump, filter, regulator, ring and level shifter, drawn normal with 15 mV sigma from the seed and the device's name, so a seed is one die in every deck. Every unit instance keeps its own shift, so the dies' decks are never merged. The nominal die carries no shift and runs on the merged netlist. Its pump sweep gives the control span, and three ring runs in band 0 at 10 % of the span, vmid and 90 % give Sv and the running ring's current and conductance for the regulator's stand-ins. Band 0 is where the blocks bench finds the regulator's least margin, and the loop's bandwidth follows Sv rather than the band. The lock point is vmid, where the band search puts the 3.2 GHz lock. Each die then runs:

- its pump at 10 % of the span, vmid and 90 %, one operating point a deck
- the PFD and pump at lock, first at zero lag and then at the die's static phase error plus 10 ps on the same side, the pump attached in both
- the regulator's .ac at 10 %, vmid and 90 % on the nominal ring's stand-ins
- the model's linear loop at those points with the die's pump gain, its regulator response fitted at each point and its regulator offsets in the tuning

The unmerged pump rarely finds its operating point from scratch, so each die's decks start from the nominal die's node voltages as `.nodeset`, with up to 500 iterations before gmin stepping. Unit nodes carry the same names in both netlists. The static error is the lag of zero net charge over a whole reference cycle, from the charge per lag between the two PFD cases. The deck stops 0.2 of a period after the edge, and the rest of the cycle's charge is added from the die's own idle current, read before the edges, and the nominal die's remainder, read on a deck of the whole period (doc/mismatch_bench.md). The side whose pulse moves there sets the pump gain, and the die's DC currents are scaled by that gain over the DC current at lock. The first flag case is placed with the nominal die's PFD gain over DC current on the moving side, times the die's own DC current, and a flag case more than 1 ps from its target lag runs again at the corrected lag. The PFD deck runs at 3 ps and stops 0.2 of a reference period after the edge (doc/mismatch_bench.md). The regulator rows are read at 10 and 90 % of the span. The ring keeps its nominal Sv and stand-in, because ring runs on every die would add about 300 s of CPU. A seed whose run fails fails the bench, and no figure is printed. The seeds run in worker processes after the nominal die (`--workers N`, 3 by default), each in its own folder with one ngspice run at a time, and their figures are combined in seed order. A worker that fails fails the bench, and the error names its log. The bench prints its CPU (`cpu_s`, every worker's ngspice and Python summed) and its wall time (`wall_s`). Beside each worst-of-ten figure of a row, the bench prints the mean and the sample standard deviation over the seeds and the figure three deviations from the mean on the side that faces the limit, which the three-sigma rows judge (doc/mismatch_bench.md). These figures are printed only when every seed asked for has run, and at least three.

| Figure | tt | ss | ff | ff_hot_low | ss_rc_low | Limit | Source |
|---|---|---|---|---|---|---|---|
| Static phase error, worst of ten seeds (ps) | 4.40 (seed 4) | 4.90 (seed 10) | 4.06 (seed 4) | 4.22 (seed 10) | 3.62 (seed 10) | at most 25 | schematic with mismatch |
| Static phase error, mean and three sigma (ps) | 6.87 | 7.59 | 6.54 | 6.07 | 5.71 | at most 25 | schematic with mismatch |
| Dies with the wide flag set at their static error plus 10 ps | 0 | 0 | 0 | 0 | 0 | 0 | schematic with mismatch |
| Regulator phase margin at the span's ends, worst (deg) | 66.9 (seed 4) | 74.3 (seed 4) | 56.7 (seed 4) | 63.8 (seed 4) | 69.4 (seed 5) | at least 50 | schematic with mismatch, .ac |
| Regulator phase margin, mean less three sigma (deg) | 62.8 | 71.5 | 50.8 | 59.9 | 66.6 | at least 50 | schematic with mismatch, .ac |
| Regulator closed-loop bandwidth at the span's ends, worst (MHz) | 210.2 (seed 5) | 133.1 (seed 5) | 405.6 (seed 6) | 260.4 (seed 5) | 289.5 (seed 2) | at least 100 | schematic with mismatch, .ac |
| Regulator bandwidth, mean less three sigma (MHz) | 140.7 | 102.4 | 241.0 | 181.4 | 279.7 | at least 100 | schematic with mismatch, .ac |
| Least PLL bandwidth, worst and mean less three sigma (MHz) | 15.28 (seed 1), 14.83 | 15.43 (seed 5), 14.36 | 14.06 (seed 1), 12.58 | 15.11 (seed 8), 14.46 | 14.81 (seed 5), 13.77 | at least 12 | model with each die's pump and regulator |
| Greatest PLL bandwidth, worst and mean plus three sigma (MHz) | 22.27 (seed 2), 24.20 | 18.52 (seed 6), 19.51 | 25.67 (seed 2), 28.62 | 19.95 (seed 7), 21.88 | 17.20 (seed 6), 18.12 | at most 35 | model with each die's pump and regulator |
| Least PLL phase margin, worst and mean less three sigma (deg) | 59.8 (seed 2), 59.0 | 60.6 (seed 2), 59.6 | 54.7 (seed 6), 53.4 | 54.9 (seed 1), 54.2 | 54.7 (seed 1), 54.3 | at least 50 | model with each die's pump and regulator |
| Pump up and down mismatch over the span, worst (%) | 7.23 (seed 10) | -7.14 (seed 2) | -9.16 (seed 3) | -6.41 (seed 2) | -8.35 (seed 2) |  | schematic with mismatch |
| vreg - vctrl at the span's ends, worst (mV) | 15.13 (seed 9) | 14.94 (seed 9) | 15.25 (seed 9) | 15.78 (seed 9) | 12.47 (seed 9) |  | schematic with mismatch |
| CPU and wall time of the bench (s) | 1347, 1077 | 1400, 1133 | 1195, 1006 | 1137, 956 | 1444, 1125 | 1500 planned |  |

These figures come from the `signoff run` of the clean-clone CI run at commit dd5e44c, where every seed ran through at every corner, three workers a corner on a machine that ran nothing else. Every row is met at every corner, the three-sigma rows included. The static error fell from 21.15, 18.67 and 19.49 ps at the worst die (82ba5c6) to under 5 ps, because the PFD's drive balance removed the nominal die's 13 ps, and its sign now follows each die. The closest margins are the regulator's bandwidth at ss (102.4 MHz at three sigma), its phase margin at ff (50.8 deg at three sigma) and the least PLL bandwidth at ff (12.58 MHz at three sigma). These hold on the bench's ten dies, and seeds 11 to 30 have not been run on these circuits here. The supply row over the dies, supply_sensitivity_3sigma, is not printed yet and stands in `signoff/pending`. A die takes about 100 to 150 CPU-s, most of it the unmerged pump's three operating points and two or three PFD runs at a 3 ps step. The plan's 1500 CPU-s a corner is set from this run.

The repair that these rows measure builds every device whose matching sets them from repeated unit instances. The pump's up and down sources, its full-scale replica and the replica's sink are 3-stacks of 64 one-fin units, and the tracking chain (follower, mirror and stack) is 64 units with every mirror 1:1 at the pump current. The replica amplifier's pair is 16 units. In the regulator the input pair is 24 units a side, the pass device 48 units of 30 fins and its diode 48 units, the tail and its reference 32 units each, the bleed 24 units, and the n1 diode and stage 2 are 3-stacks of 5 one-fin and 15 two-fin units, which keep the first stage's drain room on the low supply. The bias cell's mirrors are 2-stacks of 8 units. The pump, regulator and bias grew from 142, 24 and 28 to 1538, 386 and 128 transistors. The nominal benches merge each group into one device, so only the buffer and mismatch benches pay for them. In the pump, the regulator and the PFD each group is drawn as one array instance with a bus name, such as NUSA[1:64] for the top level of the up source, which xschem netlists to one device a unit (doc/unit_arrays.md). That renamed their units, so each seed draws another die in those cells than it did before 82ba5c6.

### Logic

The control logic is described in `tb/README.md`. The logic bench (`make logic`, the `logic` bench) runs 19 self-checking cases in cocotb on Icarus around the model with stated parameter sets, and the Icarus reset test. It reports 0 failures and 0 unknown outputs, in 20 s of CPU in the CI run at dd5e44c.

The flow bench (`make flow`, the `flow` bench) places and routes the logic with the stock OpenROAD flow scripts on the ASAP7 cells and times the routed netlist in OpenSTA at the slow and the fast library, one at a time, each with a 5 % derate (doc/flow.md). clk_ref runs at 400 MHz, clk_ctl at a quarter of it from a kit buffer after the divider flop, and clk_div at 2 GHz, above the 1.725 GHz that the divider reaches at ff over N = 6. The figures come from the CI run at dd5e44c.

| Figure | Slow | Fast | Limit | Source |
|---|---|---|---|---|
| Worst setup slack (ns) | 0.0192 | 0.2489 | at least 0 | flow, routed |
| Worst hold slack (ns) | 0.0846 | 0.0296 | at least 0 | flow, routed |
| Routing violations | 0 | | 0 | flow, routed |
| Power at the typical library (mW) | 0.0263 | | reported | flow, routed |
| Standard cells, of which flip-flops and hold buffers | 1075, 103, 262 | | | flow, routed |
| CPU and wall time of the bench, children included (s) | 279, 366 | | 600 planned | |

![Routed logic](doc/plots/logic_layout.png)

With the logic's 0.026 mW, the IP draws 1.58 mW at tt locked at 3.2 GHz, against the 12 mW of the goal ip_power_mw.

### Other runs

`make monitor-offset CORNER=C` runs the control monitor's trip points at twenty fixed seeds with 15 mV sigma of threshold shift on every device (doc/monitor.md). With the monitor of commit 28eed5c every comparator trips at every seed at tt, ss and ff, with an offset sigma of 2.7 to 3.1 mV and a worst offset of 7.8 mV (ss), from the schematic. The monitor's transient deck (benches/vctrl_monitor_tran.sp) runs through its flag edges at every corner. It stopped before because the kit's transistor model has no voltage limiting and a 1 fF flag net driven by a kit inverter sent Newton's iterates to NaN. Enable now has a 20 ps edge and each flag carries the 0.59 fF of a flip-flop's D pin, and the monitor settles within 1.6 ns of a step (doc/monitor.md). The pump's transient decks (benches/charge_pump_tran.sp and benches/charge_pump_hold.sp) also run at every corner (doc/pump_transient.md).

`make ripple CORNER=C` puts a 1 % sine on vdd under the regulator, ring and level shifter at the nine points of the blocks bench and reads the period modulation at 1, 10, 30 and 100 MHz (doc/ripple.md). On the regulator with unit instances, before its first stage was given its drain room (sweeps at c1c898e, b63a32c and 06dbd88), the largest figures are 0.1568, 0.1862 and 0.1955 %/% at tt, ss and ff, from transistor runs at each corner's worst predicted points and at 1 MHz in bands 3 and 7, all under their predictions and the 0.25 %/% limit. The sweep has not been run on the present regulator, whose supply row the blocks bench's .ac and supply step read at every corner.

The blocks bench ran at the crossings that the specification's ranges allow and the corners do not lock (ss at -40 °C, ff with the passives at 1.2, tt at 105 °C and 0.665 V, and tt with the passives at 0.8 and 1.2) on the final circuits at 1ce543a, five runs at once on a loaded machine (doc/crossings.md). Every row is met at every crossing and the bench runs through at each, its spur deck included. supply_sensitivity reads at most 0.2165 %/% (ff with the passives at 1.2), where the first regulator read 0.2563, 0.2882 and 0.2541 %/% at three crossings before its error amplifier was given its drain room (doc/attempts/crossing_supply.md). The closest margins there are the least PLL bandwidth at ff with the passives at 1.2 (13.66 MHz) and the PLL's phase margin at tt with the passives at 0.8 (55.9 deg). `make wire-loads` runs every bench at every corner with the stated wire load and with it doubled, and doc/wire_loads.md gives each row's margin at both. On the circuits before the PFD's reset path was rebuilt no row failed at twice the load, and the least margin was 3.4 ps on the static phase error under mismatch at ss. The study has not been run again on the rebuilt PFD, apart from the mismatch bench at tt and ss, where the static error reads 22.09 and 19.17 ps with the doubled load.

### Whole sign-off run

The clean-clone CI run of commit dd5e44c (`bash .ci/run` with an empty HOME on the 8-core machine) ended with `SIGNOFF OPEN` and exit 0: every row of the specification is met at the five corners but those that stand in `signoff/pending` (supply_sensitivity_3sigma, which the mismatch bench does not print yet, and the eight rows of the fractional-N mode, not built yet), the goal is met and the four planted faults are caught. Its `signoff run` took 19182 s of user CPU (320 CPU-minutes) and 129 s of system CPU in 3658 s (61 minutes) of wall time, the faults included, inside the 70 minutes that CI allows this machine. The machine ran nothing else, apart from edits to documents. The faults took 1188 s of that wall time. By bench, as CI measured it, in CPU-s:

| Bench | tt | ss | ff | ff_hot_low | ss_rc_low | Sum (CPU-minutes) |
|---|---|---|---|---|---|---|
| blocks | 481 | 469 | 584 | 419 | 450 | 40.0 |
| loop | 1133 | 1277 | 1177 | 1243 | 932 | 96.0 |
| buffer | 302 | 320 | 364 | 342 | 230 | 26.0 |
| mismatch | 1347 | 1400 | 1195 | 1137 | 1444 | 108.7 |
| logic | 20 |  |  |  |  | 0.3 |
| flow | 279 |  |  |  |  | 4.6 |

The benches' own CPU adds to 276 minutes, and the faults' reruns of the blocks, buffer, logic and flow benches make up most of the rest. signoff runs the benches of the five corners side by side, so the machine's load stood at 10 to 15 for much of the run, and each bench's wall time in it already carries that contention. Each bench's `minutes` in signoff/riolock.toml leaves at least twice its longest wall time in this run (blocks 30 against 15.0 minutes at ff, loop 90 against 21.7 at ss, mismatch 45 against 18.9 at ss, buffer 20 against 4.8 at ff, flow 30 against 6.1), because another simulation on the machine about doubles the time of a run.

Each planted fault is a patch in tests/faults/ that signoff applies to a copy of the project, and each turns a passing row into a failing one:

| Fault | Patch | Row that catches it | Figure with the fault |
|---|---|---|---|
| Filter resistor doubled (850 ohm to 1.7 kohm) | filter_resistor_doubled.patch | pll_bw_high, blocks bench | 45.84 MHz at ff against at most 35, over 35 at two corners |
| Duty-cycle detector's inputs swapped | dcc_swap.patch | duty_cycle, buffer bench | 0 % at every corner, the loop run to a rail |
| Band search's compare inverted | band_compare_inverted.patch | logic_bench, logic bench | 25 failed checks |
| Flow without hold repair | no_hold_repair.patch | hold_slack, flow bench | -0.1819 ns |

The resistor slip is aimed at the blocks bench because it is the shortest bench that carries a row the slip moves (about 7 CPU-minutes a corner against about 21 for the mismatch bench). The model reads the resistor from the filter's .ac impedance on the patched netlist, so a pump current doubled on both sides would move the same row. A slip on one side of the pump alone leaves the small-signal gain unchanged and shows in the matching figures instead.

### Open items

`signoff/pending` lists what is still open, and CI prints it. Every row of the specification that the integer loop carries is met at the five locked corners but supply_sensitivity_3sigma, the supply row over the mismatch bench's dies, which misses 0.25 %/% at ff because the regulator's rejection at 100 MHz is the remainder of two cancelling load halves. The open items are that row, the fractional-N mode with its cells, benches, rows and planted fault, the pump's own up and down matching over the span against the plan's 5 %, the start's supply peak against the plan's 3 mA aim, the regulator's bandwidth over thirty dies at ss (98.67 MHz at the mean less three sigma), the mismatch bench's runs over seeds 11 to 30, and the duty's centre at half the corner points. The start's peak cannot fall under 3 mA at ff_hot_low while the start settles at 3.20 mA there, and a start limit that was built and withdrawn is recorded in doc/attempts/soft_start.md. Each item has its figure and its cause, and the pump's matching and the start have their attempts in doc/attempts/.

## Layout of the repository

| Folder | Holds |
|---|---|
| xschem/ | leaf cells (.sch and .sym), the ASAP7 device symbols, xschemrc |
| spice/ | hand-written SPICE above the leaves: the divider and the top level |
| benches/ | plain ngspice block design decks, run with `make sim DECK=... CORNER=...` |
| rtl/ | SystemVerilog control logic |
| flow/ | OpenROAD flow configuration, constraints and run script for the logic, and the layout plot's script |
| tb/ | cocotb testbench around the model, Icarus reset test, parameter-set generator |
| riolock/ | Python: netlist flow, deck runner, measurements, the loop model, the noise estimate, the blocks, loop, buffer, mismatch, logic and flow benches, the datasheet's table |
| signoff/ | riolock.toml, the locked limits, pending |
| tests/ | tests of the measurements, the model, the benches' parsing and the logic runner (cases/ written here), and the planted faults (faults/) |
| doc/ | datasheet.md, flow.md, design_review.rst, failures.md, crossings.md, wire_loads.md, ripple.md, step-size records, attempts/ at open items, plots/ |

The build netlists each schematic with xschem and adds the wire load `{c_wire}` from every net of the leaf cell to vss. Ideal resistors and capacitors carry `r_scale` and `c_scale`, so the corners move them by 20 %.
