# Mismatch bench on unit instances

The mismatch bench keeps every transistor instance of each die, because the shifts of the units are what it measures. The nominal die carries no shift, so it runs on the merged netlist, whose unit nodes carry the same names as in the drawn netlist. Its pump, regulator and PFD operating points then start every die's decks as `.nodeset` values, with `itl1=500`.

## Operating points

Each die's pump is read at three operating points (10 % of the span, vmid and 90 %), each in its own deck and from the nominal die's nodes at the same vctrl. The regulator cases start from the nominal regulator at vmid, and the PFD deck from the nominal PFD deck's operating point. The table shows why the DC sweep was dropped. Every figure is the CPU of one ngspice run of seed 1 at tt, taken on a loaded machine (load average 4 to 5 on 8 cores).

| Run of seed 1 at tt | Result | CPU (s) |
|---|---|---|
| DC sweep from 0.558 V down in 21 steps, nominal nodeset at the top | gmin stepping at every point below 0.471 V | 245 |
| The same sweep with itl1 and itl2 of 500 | stopped by hand, unfinished | over 600 |
| One operating point at 0.40 V, nominal nodeset at 0.558 V | gmin stepping, converged | 19.6 |
| One operating point at 0.40 V, nominal nodeset at 0.40 V | gmin stepping, converged | 19.4 |
| The same with itl1 of 500 | converged without gmin stepping | 8.3 |
| Three operating points in one deck (0.40, 0.529, 0.297 V), nodeset at 0.40 V, itl1 of 500 | gmin stepping at two of them | 156 |

The merged nominal die's whole pump sweep from 0.1 V in 2 mV steps takes 3.0 CPU-s.

## PFD and pump deck

Each die runs the PFD and pump at zero lag and then at its static error plus 10 ps on the moving side. The first flag case is placed with the nominal die's PFD gain over its DC current of the moving side (1.217 for up and 1.156 for dn at tt), times the die's own DC current of that side. The die's gain and static error then come from its own two cases, and a flag case more than 1 ps off its target runs again. The bench prints the predicted and the measured gain of every die.

The deck stops 0.2 of a reference period after the edge (0.4 before), starts the edge 50 ps after the operating point (100 ps before) and runs at a largest step of 3 ps (2 ps before). The step was chosen on seed 1 at tt, zero lag, against the 2 ps deck of `blocks.pfd_pump` (`build/exp/t2.py` on the tree of commit d907600, one deck at a time on a loaded machine).

| Step, stop, lead | up (ps) | dn (ps) | Charge (fC) | CPU (s) |
|---|---|---|---|---|
| 2 ps, 0.4, 100 ps (reference) | 36.336 | 43.546 | -0.7909 | 60.0 |
| 2 ps, 0.2, 50 ps | 36.356 | 43.564 | -0.7827 | 46.7 |
| 3 ps, 0.2, 100 ps | 36.589 | 43.789 | -0.7853 | 27.4 |
| 3 ps, 0.3, 50 ps | 36.590 | 43.783 | -0.7884 | 38.4 |
| 4 ps, 0.2, 50 ps | 36.794 | 43.903 | -0.7806 | 21.8 |
| 6 ps, 0.4, 100 ps | 37.097 | 44.143 | -0.7940 | 19.0 |
| 12 ps, 0.2, 50 ps | timestep too small at 112 ps | | | |

At 3 ps both pulses read 0.25 ps long and the charge is within 0.7 % of the reference. The shorter stop leaves out about 1 % of the charge, the pump's tail after 0.2 of the period, which moves a static error by the same 1 %. At 4 ps the up pulse reads 0.46 ps long, and at 6 ps 0.76 ps.

## Predicted and measured PFD gain

The nominal die's gain over DC current, times the die's own DC current, reads every die's gain 3 to 8 % high at tt, so it is not close enough to stand in for the die's own slope. The bench uses it only to place the first flag case, and every figure comes from the die's own two cases. Two of the ten dies needed a third PFD run. The figures come from `python3 -m riolock.bench_mismatch --corner tt` at commit b179d33, seeds split over three processes.

| Seed | Measured gain (uA) | Predicted gain (uA) | Static error (ps) | PFD runs |
|---|---|---|---|---|
| 1 | 50.6 | 53.5 | +15.49 | 2 |
| 2 | 56.2 | 60.3 | +14.86 | 2 |
| 3 | 59.0 | 61.2 | +7.60 | 2 |
| 4 | 52.7 | 56.1 | +18.28 | 3 |
| 5 | 50.4 | 54.5 | +15.99 | 3 |
| 6 | 60.8 | 62.5 | +12.12 | 2 |
| 7 | 58.3 | 63.2 | +12.24 | 2 |
| 8 | 58.8 | 60.9 | +8.18 | 2 |
| 9 | 53.3 | 56.7 | +16.11 | 2 |
| 10 | 53.4 | 57.0 | +11.72 | 2 |

## CPU

A die costs 88 to 219 CPU-s at tt on a loaded machine (load average 4 to 6 on 8 cores). For seeds 8 to 10 the three pump points took 150 s in all, the seven PFD runs 213 s and the three regulator decks 27 s. Several pump points and PFD decks still fall back to gmin stepping from the nominal nodes, and each such operating point costs 10 to 20 s.
