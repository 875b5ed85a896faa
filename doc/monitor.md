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

benches/vctrl_monitor_tran.sp drives vctrl through 2 kohm and enable through a kit inverter. It holds the monitor disabled while vctrl ramps from 0.26 to 0.54 V and back at 0.1 V/us, raises enable at 3.5 us with vctrl below vlow, ramps vctrl up and down through both thresholds, and ends with 20 mV steps past each threshold. It runs under trap with a 0.5 ns maximum step.

At tt the disabled phase runs through. Both flags stay below 2.1 mV and the monitor draws 7.6 nA. The run then stops with "timestep too small" at 3.5003 us, as the below flag starts to rise, so the deck gives no trip points or settling times yet. The trip points and the absence of hysteresis are known only from the DC sweeps above.

The stop is not understood. At tt it comes at the first edge of a flag in each of these runs: the deck at 2 ns and at 0.5 ns maximum steps, the deck with the seed 1 mismatch at both steps, and a run enabled from the start (stopping at the below trip, 0.805 us), also with `rshunt` set, with 1 kohm between each flag and its kit inverter, or with 1 fF on each kit inverter's output. The enabled run goes through the first edge when each kit inverter is replaced by a two-transistor inverter or by a capacitor, when the kit inverters' inputs are tied low, or with the seed 1 mismatch. Until this is solved, the transient deck is a known failure.
