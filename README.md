# riolock

riolock is the clock IP of a DRAM PHY. It is an integer-N charge-pump PLL on the ASAP7 low-threshold FinFETs that multiplies a 400 MHz reference by 6, 7 or 8 to give 2.4, 2.8 or 3.2 GHz. Its five-stage inverter ring runs from its own rail, vreg, which a regulator drives to follow the loop-filter voltage, so supply noise reaches the ring only through the regulator's rejection. This is a pre-layout design on predictive models: nothing analog is drawn.

```
ref_in -> ref buffer -> PFD -> charge pump -> loop filter -> vctrl -> regulator -> vreg
                         ^                                                          |
                         |                                            ring (band[2:0], on vreg)
                         |                                                          |
                      clk_div <- divider (3/4 prescaler, P = 2, S = 0..2) <- level shifter -> output buffer (DCC) -> clk_out
```

## Quick start

On a fresh machine, from the repository root:

```
make setup loop     # install, netlist, run the closed transistor loop at tt and write its lock plot
make setup test     # install and run the tests
```

`make loop` writes `build/loop/lock_tt.png` and prints the figures below. It takes about 37 minutes of CPU. `make sim DECK=benches/ring_tune.sp CORNER=ss` runs one block bench at one corner.

The project needs these tools on the machine: xschem, ngspice 45 with OSDI, the ASAP7 kit under `$PDK_ROOT/asap7`, Python 3.11, and `signoff`, the project's sign-off command. `signoff run signoff/riolock.toml` judges every row of the specification. Only its last line `SIGNOFF PASS` means signed off. While rows stand in `signoff/pending` it ends with `SIGNOFF OPEN`.

## Results

### Closed loop on transistors

The loop bench (`python3 -m riolock.bench_loop`, the `loop` bench of `signoff/riolock.toml`) runs the whole IP as transistors in ngspice. It first finds the band as the sequencer would, by a binary search of frequency at vmid, and fits the ring's curve in that band to preset vctrl for 3.2 GHz (N = 8). It then starts the loop from that operating point, with the reference edge 200 ps behind the first divider edge, and runs 40 reference cycles at a 1 ps step. The figures are taken over the last 8 cycles. The reference arrives through a kit inverter, clk_out drives 20 fF, and no behavioural element stands in or between the blocks.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Band chosen | 6 | 7 | 0 | |
| Preset vctrl (V) | 0.3982 | 0.4105 | 0.4206 | |
| Ring sensitivity d(ln f)/dV at lock (1/V) | 6.85 | 6.13 | 7.39 | |
| Initial phase error (ps) | -199.3 | -203.0 | -196.5 | |
| Settling to within 25 ps (ns) | 72.5 | not settled | 65.0 | |
| Residual phase error (ps) | 17.37 | 50.47 | 9.26 | 25 |
| Output frequency error (ppm) | 297.7 | 1038.8 | 195.0 | 500 |
| Supply power, locked at 3.2 GHz (mW) | 1.395 | 1.343 | 1.696 | 12 at tt |
| CPU time of the transistor run (s) | 1972 | 1921 | 1998 | |

These figures come from the transistor loop, in `signoff run signoff/riolock.toml` on a clean clone at commit f433961. At tt and ff the loop meets the lock rows. At ss it has not settled within the 40 cycles: the error overshoots to +113 ps and is still falling by about 2.6 ps a cycle at the end, so lock_phase and lock_freq stand in `signoff/pending` with the ss figures. The power excludes the logic, which is not built yet.

The whole bench takes about 37 minutes a corner, of which the transistor run is 33 (design review R11 asks for this record). Each step of the roughly 640 BSIM-CMG devices costs about 23 ms, and the KLU solver gives no gain. signoff runs the three corners side by side.

![Lock transient at tt](doc/plots/lock_tt.png)

### Block benches

These figures come from the block design benches in `benches/`, on the schematics at each corner, with `make sim DECK=... CORNER=...`. They are design runs, not signoff rows: the blocks bench that turns them into rows is not built yet (see `signoff/pending`).

| Figure | tt | ss | ff | Bench |
|---|---|---|---|---|
| Slowest band at vreg 0.32 V (GHz) | 0.97 | 0.92 | 0.99 | ring_tune.sp, ideal vreg |
| Fastest band at vreg 0.48 V (GHz) | 5.42 | 4.27 | 6.89 | ring_tune.sp, ideal vreg |
| Least overlap of adjacent bands (%) | 95 | 93 | 97 | ring_tune.sp, ideal vreg |
| Ring current from vreg at 3.2 GHz (mA) | 0.65 | not run | not run | ring_tune.sp |
| Regulator phase margin, worst load and span point (deg) | 78.2 | 81.5 | 73.6 | regulator_ac.sp, kit-device load |
| Regulator closed-loop bandwidth, worst (MHz) | 266 | 105 | 614 | regulator_ac.sp, kit-device load |
| Regulator supply rejection, worst from DC to 100 MHz (dB) | 26.8 | 19.0 | 29.7 | regulator_psrr.sp |
| Pump up/down mismatch, 0.30 to 0.50 V (%) | 0.42 | 0.52 | 0.27 | charge_pump_dc.sp |
| Hold from 0 V to within 5 mV of vmid (ns) | 38 | 70 | not run | charge_pump_tran.sp, 32 pF filter |
| PFD reset delay (ps) | 41 to 44 | 55 to 60 | 31 to 34 | pfd_tran.sp cases 0 to 35 ps |
| Level-shifter duty distortion at 3.2 GHz (%) | +0.09 | -0.87 | +0.72 | level_shifter_tran.sp |
| Divider counts N = 6, 7, 8 correctly up to (GHz) | 9 | 8 | 8 | divider_tran.sp |
| Output duty, input 42 to 58 %, no mismatch (%) | 49.91 to 49.95 | 50.07 to 50.14 | 49.78 to 49.83 | output_buffer_tran.sp |

The regulator misses its design target of 26 dB rejection at ss near the top of the span, where the pass device nears triode. The PFD reset delay at ss is above its 30 to 50 ps target. The control monitor's below comparator showed about 12 mV sigma of offset in a seeded run outside the benches, against a target well under 10 mV. These stand in `signoff/pending`.

### What is not built yet

The SystemVerilog logic, the Python loop model, the blocks, buffer, logic and flow benches, the four planted faults, the wire-load study, the crossings and the datasheets are not built yet. Every row that waits for them is listed in `signoff/pending`, which CI prints.

## Layout of the repository

| Folder | Holds |
|---|---|
| xschem/ | leaf cells (.sch and .sym), the ASAP7 device symbols, xschemrc |
| spice/ | hand-written SPICE above the leaves: the divider and the top level |
| benches/ | plain ngspice block benches, run with `make sim DECK=... CORNER=...` |
| riolock/ | Python: netlist flow, deck runner, measurement code, the loop bench |
| signoff/ | riolock.toml, the locked limits, pending |
| tests/ | tests of the measurement code (cases/ written here) |
| doc/ | design_review.rst, failures.md, plots/ |

The build netlists each schematic with xschem and adds the wire load `{c_wire}` from every net of the leaf cell to vss. Ideal resistors and capacitors carry `r_scale` and `c_scale`, so the corners move them by 20 %.
