# Control-voltage monitor

The monitor (`xschem/vctrl_monitor.sch`) holds two comparators that tell the band check whether vctrl lies inside the window set by the bias ladder. `above` is asserted while vctrl is above vhigh and `below` while vctrl is below vlow. With enable low, both flags are held low and the cell draws only leakage.

| Port | Direction | Use |
|---|---|---|
| vctrl | in | loop-filter voltage |
| vlow, vhigh | in | window ends from the bias ladder, 3.2/7 and 4.8/7 of vdd |
| enable | in | high to run |
| below, above | out | flags, high outside the window |
| vdd, vss | supply | |

## Design

Both comparators are the same circuit. `above` compares vctrl with vhigh and `below` compares vlow with vctrl, so each is high when its first input is the larger. Each has three stages:

1. An NMOS pair of 64 unit instances per side with 200 kohm resistor loads and a resistor tail, which sets about 2 uA when its inputs sit at the threshold. The gain is near 7.
2. A mirror-loaded NMOS pair of 16 units per side on a 330 kohm tail, about 1 uA.
3. A PMOS stage of 16 fins, sized like the mirror diode, that drives the flag against a 700 kohm pull-down.

Every device carries its own threshold offset of 15 mV sigma whatever its size, so the offset falls only by averaging over unit instances. The first pair gives about 2.7 mV sigma. The loads and tails are resistors, which carry no mismatch, and every current follows from the inputs, so the cell needs no bias and no current mirror sets a level. The second stage's offset is divided by the first stage's gain, and the third stage's by both.

While enable is low, each tail switch is open and a PMOS pulls the tail to vdd, so the pair units are off and no node floats. Further PMOS devices hold each mirror off and each second-stage output high, which holds the flag low.

The flag stage has no inverter chain after it. A version with two inverters on each flag lost its DC solution at the above trip at both seeds it was run at (1 and 2, tt).

## Offset under mismatch

`make monitor-offset CORNER=tt` (riolock/monitor_offset.py) draws a threshold shift of 15 mV sigma on every transistor instance for seeds 1 to 20, sweeps vctrl from 0.25 to 0.55 V and back in 0.25 mV steps with the bias ladder and a kit inverter on each flag, and prints each comparator's offset (the mean of its two trip points less its threshold) over the seeds. You can give `--seeds 3-5` to rerun a few seeds and `--netlist FILE` to measure another netlist. A seed whose run fails is counted in `seeds_failed`, and the command then exits with an error.

The table compares the earlier monitor (16-unit pairs and mirrors, bias mirrors and degenerated gain stages) with the present one on the same flow. Figures are from the schematic.

| Corner | Design | Runs failed | Seeds without trip (above, below) | Sigma (above, below) | Mean (above, below) | Worst (above, below) |
|---|---|---|---|---|---|---|
| tt | earlier | 1 (seed 16) | 0, 3 | 7.46, 12.97 mV | -1.57, 6.21 mV | 13.13, 40.62 mV |
| tt | present | 0 | 0, 0 | 2.96, 2.74 mV | 0.57, 0.01 mV | 6.86, 5.83 mV |
| ss | earlier | 0 | 0, 2 | 7.23, 19.99 mV | -0.98, 11.38 mV | 13.32, 62.24 mV |
| ss | present | 0 | 0, 0 | 3.09, 2.84 mV | 0.42, 0.41 mV | 7.76, 6.05 mV |
| ff | earlier | 2 (seeds 4, 16) | 0, 3 | 7.34, 12.23 mV | -1.12, 5.42 mV | 14.37, 35.17 mV |
| ff | present | 0 | 0, 0 | 3.06, 2.72 mV | 0.63, -0.21 mV | 6.71, 5.77 mV |

The earlier figures were made with `python3 -m riolock.monitor_offset --corner C --netlist N`, N being the earlier cell's netlist. The sigma and mean of the earlier below comparator leave out its seeds without a trip. Neither design shows hysteresis (under 0.01 mV at every seed). The aim is a sigma well under 8 mV, 5 % of the span, and no seed over 8 mV. A run of 20 seeds takes 455 to 545 CPU-seconds per corner.

## Power and input current

`make sim DECK=benches/vctrl_monitor_dc.sp CORNER=tt` sweeps vctrl up and down without mismatch and prints the figures below. The supply is read with vctrl at 0.4 V, and the peak over the sweep is given as well because the resistor tails draw more as vctrl moves away from a threshold.

| Figure (no mismatch) | tt, earlier | tt | ss | ff |
|---|---|---|---|---|
| Supply current at vctrl = 0.4 V | 13.0 uA | 7.06 uA | 5.94 uA | 8.58 uA |
| Power at vctrl = 0.4 V | 9.11 uW | 4.94 uW | 3.95 uW | 6.31 uW |
| Peak supply current, 0.25 to 0.55 V | not measured | 7.89 uA | 6.62 uA | 9.96 uA |
| Largest vctrl input current, 0.25 to 0.55 V | not measured | 9.9 pA | 12.4 pA | 7.1 pA |
| Offset (above, below) | 0.16 mV, sweep down failed | -0.08, 0.09 mV | -0.38, 0.26 mV | -0.05, 0.07 mV |
| Hysteresis (above, below) | 0.00 mV, sweep down failed | 0.00, 0.00 mV | 0.00, 0.00 mV | 0.00, 0.00 mV |

The earlier figures come from the earlier version of the same deck, whose sweep down stopped at the below trip.

## Transient

benches/vctrl_monitor_tran.sp drives vctrl through 2 kohm and raises enable in 20 ps from an ideal source, as the sequencer's flop would. Each flag is loaded with 0.59 fF, the D pin of a synchronizer flop (DFFHQNx1 in the kit's LVT liberty at TT). The deck holds the monitor disabled while vctrl ramps from 0.26 to 0.54 V and back at 0.1 V/us, raises enable at 3.5 us with vctrl below vlow, ramps vctrl up and down through both thresholds, and ends with 20 mV steps past each threshold, each step 5 ns long and held for 395 ns. It runs under trap with a 0.2 ns maximum step. Run it with `python3 -m riolock.sim benches/vctrl_monitor_tran.sp --corner C --merged`.

The table gives the figures of that command at commit abde1b2 (schematic, merged units, no mismatch). A delay runs from vctrl crossing the threshold, or from enable crossing half of vdd, to the flag crossing half of vdd.

| Figure | tt | ss | ff |
|---|---|---|---|
| Flags while disabled, highest (mV) | 2.04, 2.04 | 43.1, 43.1 | 0.04, 0.04 |
| Supply current while disabled (nA) | 7.8 | 113.6 | 1.8 |
| Enable to below asserted (ns) | 0.34 | 0.38 | 0.31 |
| Offset on the ramps (above, below, mV) | -0.09, 0.08 | -0.40, 0.28 | -0.05, 0.06 |
| Trip lag on the ramps, up less down (above, below, mV) | 0.65, 0.65 | 0.49, 0.53 | 0.51, 0.50 |
| Step delay, above rise and fall (ns) | 0.80, 1.24 | 0.84, 1.51 | 0.69, 1.01 |
| Step delay, below rise and fall (ns) | 0.81, 1.23 | 0.87, 1.54 | 0.71, 0.98 |
| Flag settled high, lowest (V) | 0.699 | 0.664 | 0.734 |
| Flag settled low, highest (mV) | 2.04 | 43.2 | 0.04 |
| CPU time (s, loaded machine) | 12.5 | 12.6 | 12.7 |

The offsets agree with the DC sweeps above. The DC sweeps show no hysteresis, so the difference between the up and down trips on the ramps is the flag's lag, about 3 ns at 0.1 mV/ns. At ss the flag rests at 43 mV while low, set by the leakage of the 16-fin flag device into the 700 kohm pull-down at 105 C, far below a flop's threshold.

### Against the logic

The flags pass through a two-flop synchronizer on clk_ctl (100 MHz), and the sequencer reads them in its CHECK state, which follows the hold's release by SETTLE_CYCLES (500 ns), and in DETECT and LOCKED once a cycle. Enable rises at least START_CYCLES (200 ns) before the first read. The slowest flag, 1.54 ns at ss, settles well inside one 10 ns cycle, and the monitor is valid 0.4 ns after enable, so neither the settle time nor the start time has to cover the monitor.

### Maximum step

The step was chosen from runs of the same deck at tt. At 0.1 and 0.05 ns the offsets and ramp lags agree with the 0.2 ns run within 0.1 uV, and the delays within 0.035 ns, at 29 and 53 CPU-s. At 0.5 ns the run stops with "timestep too small" at 3.5004 us, just after the below flag rises.

### Mismatch

With 15 mV sigma on every transistor instance of the monitor (`riolock.mismatch.with_mismatch(..., by_name=True)`, netlist as drawn, deck of abde1b2), seeds 1 and 2 run through at tt and seed 1 at ss and ff.

| Seed, corner | Ramp offset, above and below (mV) | Longest step delay (ns) | Flags while disabled, highest (mV) | CPU (s) |
|---|---|---|---|---|
| 1, tt | -1.35, -0.62 | 1.27 | 2.2, 3.2 | 539 |
| 2, tt | 2.64, 3.88 | 1.40 | 0.6, 1.1 | 606 |
| 1, ss | -1.51, 0.29 | 1.60 | 45.8, 60.7 | 667 |
| 1, ff | -1.43, -1.16 | 1.03 | 0.04, 0.07 | 784 |

The CPU times come from a loaded machine. Other seeds were not run.

### Why the earlier deck stopped

The earlier deck drove enable through a kit inverter and loaded each flag with a kit inverter whose output drove nothing. At tt it stopped with "timestep too small" at 3.5003 us, 0.35 ns into the 1 ns input ramp of the enable inverter, before any flag moved, at every maximum step from 1 ns down to 20 ps. With `set ngdebug` the node voltages turned to NaN. The kit's BSIM-CMG model, compiled for OSDI, has no voltage limiting, so Newton is not held back when a kit inverter switches a net of about 1 fF within one step. A build of the same model that prints its terminal voltages showed the enable driver's drain at 0.05, 2.25, 6.4, 40 and 1e5 V in successive iterations, and the model then returned NaN. ngspice starts each shorter retry from the last iterate, so once that is NaN every step fails down to 6e-22 s. With enable from an ideal source the deck passed the enable edge and stopped in the same way 0.4 ns later, as the below flag rose into its kit inverter. The same deck with the kit inverters kept ran through the enable edge at a 5 ps maximum step, at about 70 CPU-s per microsecond.
