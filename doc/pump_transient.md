# Charge pump transient decks

Two plain decks run the charge pump in time with its kit-inverter drivers and the loop filter cell. benches/charge_pump_tran.sp reads the charge that the pump leaves on vctrl each cycle when up and down pulse together, and benches/charge_pump_hold.sp reads how the hold buffer brings vctrl to vmid from a cold start and what vctrl does when the hold is released. Both run on the merged netlist:

```
python3 -m riolock.sim benches/charge_pump_tran.sp --corner tt --merged
python3 -m riolock.sim benches/charge_pump_hold.sp --corner tt --merged
```

## Drift deck

The pump is enabled with hold low and vctrl preset to 0.4 V by `.ic`, so the bias and pump start from their operating point at that vctrl. Up and down get the same 40 ps pulse every 2.5 ns from 1 ns on. The charge into vctrl is integrated over four cycles, from halfway between the first and second pulses (3.75 ns) to 13.75 ns, and turned into a static phase offset with the up current of a static pump at 0.4 V in the same run. The deck steps at 1 ps.

## Hold deck

The deck holds two copies of the pump, each with its own bias and filter. In the cold copy, enable rises at 1 ns with hold high and the filter at 0 V, and the settle time is the last time the error from vmid falls below 5 mV. In the release copy, the pump is enabled and held from a filter preset to 4/7 of vdd, and hold falls at 40 ns. The held error, the hold power and the error 29 ns after the release come from that copy, because in the cold copy the filter's C1 still charges through R long after vctrl has settled. The deck runs 150 ns at 10 ps.

## Figures

From the commands above at commit 0064eba, on the schematic with merged units and no mismatch, on a loaded machine.

| Figure | tt | ss | ff |
|---|---|---|---|
| Static offset from the drift charge (ps) | -0.01 | 1.44 | -0.26 |
| Drift charge per cycle (fC) | -0.0004 | 0.064 | -0.015 |
| vctrl ripple, lowest to highest (mV) | 399.3 to 400.1 | 399.4 to 400.1 | 399.2 to 400.1 |
| Pump power with pulses (uW) | 148.4 | 130.7 | 177.4 |
| Cold settle to 5 mV of vmid (ns) | 50.3 | 95.0 | 27.5 |
| Cold error at 149 ns (mV) | 0.98 | 0.30 | 0.84 |
| Held error from vmid (mV) | 1.07 | 1.61 | 0.83 |
| Hold power (uW) | 138.7 | 116.2 | 177.9 |
| Error 29 ns after release (mV) | 1.12 | 1.62 | 0.82 |
| Error range after release (mV) | 0.18 to 1.56 | 0.58 to 2.03 | -0.96 to 1.34 |
| CPU, drift deck and hold deck (s) | 25.5, 37.8 | 25.4, 37.5 | 26.3, 37.4 |

The release moves vctrl by at most 1.8 mV (ff) for about 1 ns and leaves it within 0.05 mV of the held error. The cold settle at ss (95 ns) is the longest, so the 150 ns window leaves 54 ns after it.

## Step

The steps were chosen at tt from copies of the decks that differ only in the step. The hold copies ran a 110 ns window, and the drift copies integrated eight cycles to 26 ns.

| Deck | Step | Result | CPU (s) |
|---|---|---|---|
| hold | 20 ps | stops with "timestep too small" at 3.51 ns, at the second pulse edge | 1 |
| hold | 10 ps | settle 50.346 ns, held error 1.0745 mV, release step 1.116 mV | 27.7 |
| hold | 5 ps | settle 50.346 ns, held error 1.0745 mV, release step 1.138 mV | 51.4 |
| drift | 2 ps | offset -0.527 ps | 23.0 |
| drift | 1 ps | offset -0.0085 ps | 45.7 |
| drift | 0.5 ps | offset -0.095 ps | 88.3 |

The drift charge is the small difference of two pulses of about 2 fC each, so it moves with the step by about 0.1 ps of offset between 1 and 0.5 ps, and the offset is known to that. The 2 ps step misplaces the pulse edges enough to give half a picosecond. The charge of single cycles at 1 ps moves from -0.36 to -0.42 aC over the eight cycles, which is 0.001 ps of offset, so four cycles suffice. At 20 ps the hold deck meets the same stop as the monitor's transient (doc/monitor.md), because the kit inverters switch the pump's switch gates within one step and the transistor model has no voltage limiting.
