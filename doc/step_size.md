# Time step of the ring decks

The blocks bench (`python3 -m riolock.bench_blocks`) runs three kinds of deck that hold the running ring. Each takes every step at its maximum, so the maximum step sets the cost of the bench. The step is set per run as a fraction of the ring period, clamped between 1 ps and 3 ps, and that fraction was chosen for each deck from a comparison with the same run at a fixed 1 ps step.

| Deck | Circuit | Used for |
|---|---|---|
| ring | ring, level shifter, 5 fF and a kit inverter as the next stage, on an ideal vreg | tuning, Sv, ring current and conductance, sensitivity to vdd |
| regulated | bias, regulator, ring, level shifter and the same load, started from the regulator's operating point on the ring's stand-in | regulator step, tuning cross-check, supply step |
| divider | ring and level shifter on an ideal vreg, driving one to three dividers, each loaded by a kit inverter | divider counts |

## Criterion

A step is accepted when the run matches the 1 ps run in both of these:

- the ring period is within 0.02 %, read over the same edges,
- every rising edge of the ring (or of each divider output) lies within 1 ps of its time in the 1 ps run, over the whole run.

The second rule is the stricter one, because the period error builds up over the run. The 1 ps run is the reference, so no step is taken below 1 ps, and a ring fast enough for its fraction to fall under 1 ps runs at 1 ps.

## Results at tt

All runs use trap integration with `.option rshunt=1e9` and the default tolerances. The regulated rows marked "earlier regulator" were made before the regulator's compensation doublet was removed, and the first three regulated rows with the present one. The ring and divider decks hold no cell that has changed since their runs. The ring deck runs are the bench's own three-level runs (about 23 rising edges over vreg - 3 mV, vreg + 3 mV and vdd raised by 1 %). The regulated runs last 8 ns from the operating point, and the divider runs count three dividers (S = 0, 1 and 2) at 4.18 GHz for 11 ns.

| Deck | Band, level | Period | Step | Period error | Worst edge | CPU |
|---|---|---|---|---|---|---|
| ring | 3, vreg 0.427 V | 336.5 ps | 1 ps (reference) | | | 12.6 s |
| ring | 3, vreg 0.427 V | 336.5 ps | 1.68 ps (T/200) | 0.0084 % | 0.56 ps | 7.7 s |
| ring | 3, vreg 0.427 V | 336.5 ps | 2.24 ps (T/150) | 0.0153 % | 1.12 ps | 4.6 s |
| ring | 3, vreg 0.427 V | 336.5 ps | 3.00 ps (T/100, at the 3 ps limit) | 0.0311 % | 2.14 ps | 4.7 s |
| ring | 3, vreg 0.427 V | 336.5 ps | 3.37 ps (T/100) | 0.0403 % | 2.74 ps | 4.3 s |
| ring | 7, vreg 0.575 V | 135.2 ps | 1 ps (reference) | | | 5.1 s |
| ring | 7, vreg 0.575 V | 135.2 ps | 0.90 ps (T/150) | 0.0071 % | 0.21 ps | 5.5 s |
| ring | 7, vreg 0.575 V | 135.2 ps | 1.36 ps (T/100) | 0.0280 % | 0.83 ps | 4.1 s |
| ring | 0, vreg 0.279 V | 2036.5 ps | 1 ps (reference) | | | 56.7 s |
| ring | 0, vreg 0.279 V | 2036.5 ps | 3 ps (limit) | 0.0005 % | 0.09 ps | 19.1 s |
| ring | 0, vreg 0.279 V | 2036.5 ps | 16 ps (T/127) | 0.0002 % | 0.04 ps | 20.7 s |
| regulated | 3, vctrl 0.408 V | 373.2 ps | 1 ps (reference) | | | 21.8 s |
| regulated | 3, vctrl 0.408 V | 373.2 ps | 1.87 ps (T/200) | 0.0070 % | 0.56 ps | 14.1 s |
| regulated | 3, vctrl 0.408 V | 373.2 ps | 2.49 ps (T/150) | 0.0141 % | 1.15 ps | 10.6 s |
| regulated (earlier regulator) | 3, vctrl 0.427 V | 330.5 ps | 1 ps (reference) | | | 21.8 s |
| regulated (earlier regulator) | 3, vctrl 0.427 V | 330.5 ps | 1.65 ps (T/200) | 0.0073 % | 0.56 ps | 11.3 s |
| regulated (earlier regulator) | 3, vctrl 0.427 V | 330.5 ps | 2.20 ps (T/150) | 0.0138 % | 1.13 ps | 10.2 s |
| regulated (earlier regulator) | 3, vctrl 0.427 V | 330.5 ps | 3.00 ps (T/100) | 0.0291 % | 2.29 ps | 9.0 s |
| regulated (earlier regulator) | 7, vctrl 0.575 V | 134.1 ps | 1 ps (reference) | | | 23.2 s |
| regulated (earlier regulator) | 7, vctrl 0.575 V | 134.1 ps | 0.89 ps (T/150) | 0.0071 % | 0.49 ps | 23.0 s |
| regulated (earlier regulator) | 7, vctrl 0.575 V | 134.1 ps | 1.34 ps (T/100) | 0.0238 % | 1.91 ps | 15.8 s |
| divider | 7, vreg 0.427 V | 239.2 ps | 1 ps (reference) | | | 78.6 s |
| divider | 7, vreg 0.427 V | 239.2 ps | 1.20 ps (T/200) | 0.0027 % | 0.41 ps | 77.9 s |
| divider | 7, vreg 0.427 V | 239.2 ps | 1.59 ps (T/150) | 0.0082 % | 1.20 ps | 54.1 s |
| divider | 7, vreg 0.427 V | 239.2 ps | 2.39 ps (T/100) | 0.0294 % | 4.10 ps | 36.2 s |

Every divider run counted 6, 7 and 8 correctly at every step. The period errors of the regulated and divider decks are given as magnitudes. The T/150 rows of band 7 use steps under 1 ps, so there the 1 ps run is the coarser of the two and the rows only bound the difference.

## Choice

Every deck runs at T/200, clamped to 1 to 3 ps. T/150 meets the period rule on each deck but misses the edge rule by 0.1 to 0.2 ps on the regulated and divider decks, and on the ring deck at band 3. The regulator step runs 100 ns, over which a 0.007 % period error moves the last edges by about 7 ps. Its figures are read from vreg and from the period, not from edge times, so the 8 ns comparison is the one that applies.

The 3 ps limit is set by the kit, not by accuracy. At 4 ps and above a slow ring (vreg near 0.28 V) often stops with "timestep too small". At ff the slow rings stop at 3 ps as well, and the 103 ns regulator step at band 0 stopped at 3 ps in every run with the default tolerances, while runs at 2.4, 2 and 1.5 ps finished. The bench then runs the deck again at half the step, down to 1 ps. A slow ring gains little from a long step anyway, because the adaptive step around each edge dominates its cost (compare the 3 ps and 16 ps runs of band 0).

The node that the message names (`xring.sw0` in the ring deck, `xbias.enable_b` in the regulated deck) is only the first node of the matrix, so it does not locate the fault. The stop moves to `xshift.a` when the level shifter is placed ahead of the ring in the deck. A run that does not stop rejects no time point at all, and once a point is rejected the step falls to its floor however many iterations `itl4` allows. In the ff runs no single change of `reltol`, `abstol`, `chgtol`, `vntol`, `trtol`, `gmin`, `rshunt`, `itl4`, `pivtol` or `pivrel` removed the stops, although some of them moved the stop to another time.

Tightening the tolerances (`reltol=1e-4`, `abstol=1e-13`, `chgtol=1e-16`) also removes the stops, at 15 ps, but costs about 1.5 times as much at every band, so the bench keeps the default tolerances and the 3 ps limit.

## Supply step deck

The supply step runs the regulated deck at its worst supply point and reads one figure, the mean period after a 1 % step on vdd over the mean period before it. Errors that the step size puts on every period cancel in that ratio, so the edge rule does not apply, and a step is accepted when supply_step_pct lies within 1 % of the 1 ps run. The runs below hold the step at 70 ns in a 90 ns deck and read it as the bench does (10 ns windows, 10 ns after the step). Their decks were written from the operating points of a tt blocks run at 9f4a388 with the filter resistor patch of tests/faults applied, which no regulated deck instances, and ran on a shared machine.

| Band, span point | Period | Step | supply_step_pct | Against 1 ps | CPU |
|---|---|---|---|---|---|
| 0, 90 % | 243.1 ps | 1 ps (reference) | 0.1350 | | 132.0 s |
| 0, 90 % | 243.1 ps | 1.22 ps (T/200) | 0.1354 | +0.3 % | 106.4 s |
| 0, 90 % | 243.1 ps | 1.62 ps (T/150) | 0.1354 | +0.3 % | 85.0 s |
| 0, 90 % | 243.1 ps | 2.43 ps (T/100) | 0.1338 | -0.9 % | 62.5 s |
| 0, 90 % | 243.1 ps | 3.00 ps (T/81) | 0.1349 | -0.1 % | 53.1 s |
| 7, 10 % | 757.0 ps | 1 ps (reference) | 0.1426 | | 126.7 s |
| 7, 10 % | 757.0 ps | 3.00 ps (limit) | 0.1426 | 0.0 % | 44.4 s |

The supply step deck runs at T/80, clamped to 1 to 3 ps, which costs about 0.6 CPU-s a simulated nanosecond at band 0 and 90 % against 1.2 at T/200. Every step in the table meets the 1 % rule, and the scatter of a few tenths of a percent between them does not follow the step size.
