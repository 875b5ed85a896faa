# Mismatch bench CPU

The mismatch bench was planned at about 8 CPU-minutes a corner. It takes 1192, 1309 and 1196 CPU-s at tt, ss and ff in the clean-clone CI run of 80f8446, so it stays open. A die keeps every transistor instance, because the shifts of the units are what it measures, and its 1538-transistor pump dominates the cost. The whole signoff run took 147 CPU-minutes with this bench, against 245 before the loop and blocks benches were cut (3c76f4e), so the bench is paid for inside the run.

| Attempt | What was changed | Run | Figure |
|---|---|---|---|
| 1 | One DC sweep of each die's pump from the span's top down in 21 steps, from the nominal die's nodes at the top | seed 1 at tt, one ngspice run on a loaded machine (doc/mismatch_bench.md) | 245 CPU-s for the sweep alone, gmin stepping at every point below 0.471 V |
| 2 | The three operating points of the pump in one deck, from the nominal die's nodes at 0.40 V, itl1 of 500 | seed 1 at tt, one run, loaded | 156 CPU-s, gmin stepping at two of the three points |
| 3 | One operating point a deck, each from the merged nominal die's nodes at the same vctrl with itl1 of 500, and the PFD deck at a 3 ps step with a stop 0.2 of a period after the edge | seed 1 at tt (8 to 20 CPU-s a point), then the bench at every corner in the CI run of 80f8446 | 110 to 150 CPU-s a die, 1192 to 1309 CPU-s a corner |

The remaining cost is gmin stepping at some pump and PFD operating points of the shifted dies (10 to 20 s each) and two or three PFD and pump transients a die (about 30 s each). Running fewer seeds would ease the figure, not the cost of a die, so it was not done.
