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


## PFD and pump decks

The PFD and pump decks read a charge, not an edge, and their figures are differences of charges: each gain is a chord of two cases 10 to 13 ps of lag apart, and each static error a zero-lag charge over that gain. A coarse step misreads the switches' turn-off at the reset edge, and at 3 ps each case's charge was off by 0.02 to 0.07 fC, so each die's gain was off by up to 20 % (design review finding R49). The step of these decks is therefore chosen against a run at 0.25 ps by its own rule:

- every case's charge over the whole reference cycle lies within 0.005 fC of the 0.25 ps run,
- every gain lies within 1 % of the 0.25 ps run.

The charge is the bench's own, read to the deck's stop with the die's idle current over the rest of the period and the nominal die's remainder beyond it, each run at the step under test. Each deck was written by `blocks.pfd_pump` with its bench's stop and lead and ran as its own ngspice run, three at once, on the PFD, pump and bias cells of commit 9261f4a (schematic, on a shared machine). The short script that called it for each case and step is not kept in the repository. The blocks bench's deck holds its twelve cases (zero lag, ±10 ps and the nine flag lags) at the middle of the span (0.413 V at tt, 0.444 V at ff), stopped at 0.4 of the period with a 100 ps lead. The mismatch bench's decks are the nominal die's three-case deck and its two remainder decks at vmid on the merged netlist, and one deck a case for seeds 1 to 3, each from the nominal PFD deck's operating point, stopped at 0.2 of the period with a 50 ps lead. Each die runs its zero-lag case and its flag case at the lag that the clean-clone CI run at dd5e44c placed it (+10.79, +12.92 and -10.97 ps at tt, +10.38, +13.11 and -11.19 ps at ff), and seed 1 also runs at ±10 ps. The gain of a die is the chord from zero lag to its flag case, as the bench takes it. Charges are in fC with the difference from the 0.25 ps run in parentheses, and gains in uA with the relative difference. A blank cell was not run.

### Blocks bench

| Corner | Case | 0.25 ps | 0.75 ps | 1 ps | 1.5 ps |
|---|---|---|---|---|---|
| tt | nominal, zero lag, charge (fC) | -0.0477 | -0.0481 (-0.0004) | -0.0495 (-0.0018) | |
| tt | nominal, +10 ps, charge (fC) | +0.4911 | +0.4929 (+0.0018) | +0.4942 (+0.0031) | |
| tt | nominal, +40 ps, charge (fC) | +2.0539 | +2.0546 (+0.0007) | +2.0553 (+0.0014) | |
| tt | nominal, -10 ps, charge (fC) | -0.5875 | -0.5874 (+0.0001) | -0.5893 (-0.0018) | |
| tt | nominal, dn gain | 53.98 uA | 53.93 uA (-0.09 %) | 53.98 uA (+0.00 %) |  |
| tt | nominal, up gain | 53.88 uA | 54.10 uA (+0.41 %) | 54.37 uA (+0.91 %) |  |
| ff | nominal, zero lag, charge (fC) | -0.0610 | -0.0612 (-0.0002) | -0.0555 (+0.0055) | -0.0679 (-0.0069) |
| ff | nominal, +10 ps, charge (fC) | +0.6660 | +0.6640 (-0.0020) | +0.6636 (-0.0024) | +0.6487 (-0.0174) |
| ff | nominal, +40 ps, charge (fC) | +2.7726 | +2.7700 (-0.0026) | +2.7697 (-0.0028) | +2.7565 (-0.0161) |
| ff | nominal, -10 ps, charge (fC) | -0.7841 | -0.7862 (-0.0021) | -0.7857 (-0.0015) | -0.7930 (-0.0089) |
| ff | nominal, dn gain | 72.31 uA | 72.50 uA (+0.26 %) | 73.02 uA (+0.98 %) | 72.51 uA (+0.28 %) |
| ff | nominal, up gain | 72.70 uA | 72.53 uA (-0.24 %) | 71.91 uA (-1.09 %) | 71.66 uA (-1.44 %) |

### Mismatch bench

| Corner | Case | 0.25 ps | 0.75 ps | 1 ps | 1.5 ps |
|---|---|---|---|---|---|
| tt | nominal, zero lag, charge (fC) | -0.0435 | | -0.0445 (-0.0010) | -0.0443 (-0.0008) |
| tt | nominal, +10 ps, charge (fC) | +0.4615 | | +0.4607 (-0.0008) | +0.4608 (-0.0008) |
| tt | nominal, -10 ps, charge (fC) | -0.5487 | | -0.5500 (-0.0013) | -0.5472 (+0.0015) |
| tt | nominal, dn gain | 50.52 uA |  | 50.55 uA (+0.06 %) | 50.30 uA (-0.45 %) |
| tt | nominal, up gain | 50.50 uA |  | 50.52 uA (+0.03 %) | 50.51 uA (+0.00 %) |
| tt | seed 1, +10 ps, charge (fC) | +0.4752 | | +0.4739 (-0.0013) | +0.4771 (+0.0019) |
| tt | seed 1, -10 ps, charge (fC) | -0.4976 | | -0.4986 (-0.0010) | -0.4961 (+0.0015) |
| tt | seed 1, flag case +10.79 ps, charge (fC) | +0.5133 | | +0.5119 (-0.0014) | +0.5149 (+0.0015) |
| tt | seed 1, gain at +10 ps | 49.11 uA |  | 49.11 uA (+0.01 %) | 49.40 uA (+0.58 %) |
| tt | seed 1, gain at -10 ps | 48.17 uA |  | 48.14 uA (-0.07 %) | 47.92 uA (-0.51 %) |
| tt | seed 1, gain, flag case chord | 49.05 uA |  | 49.04 uA (-0.02 %) | 49.28 uA (+0.48 %) |
| tt | seed 1, zero lag, charge (fC) | -0.0159 | | -0.0172 (-0.0013) | -0.0169 (-0.0010) |
| tt | seed 2, flag case +12.92 ps, charge (fC) | +0.5363 | | +0.5350 (-0.0012) | +0.5373 (+0.0010) |
| tt | seed 2, gain, flag case chord | 52.43 uA |  | 52.43 uA (-0.01 %) | 52.68 uA (+0.47 %) |
| tt | seed 2, zero lag, charge (fC) | -0.1412 | | -0.1423 (-0.0012) | -0.1433 (-0.0022) |
| tt | seed 3, flag case -10.97 ps, charge (fC) | -0.5007 | | -0.5011 (-0.0003) | -0.5021 (-0.0014) |
| tt | seed 3, gain, flag case chord | 51.38 uA |  | 51.37 uA (-0.02 %) | 51.22 uA (-0.33 %) |
| tt | seed 3, zero lag, charge (fC) | +0.0630 | | +0.0625 (-0.0005) | +0.0597 (-0.0032) |
| ff | nominal, zero lag, charge (fC) | -0.0505 | | -0.0497 (+0.0007) | -0.0452 (+0.0053) |
| ff | nominal, +10 ps, charge (fC) | +0.5966 | | +0.5977 (+0.0011) | +0.5927 (-0.0039) |
| ff | nominal, -10 ps, charge (fC) | -0.6925 | | -0.6918 (+0.0008) | -0.7025 (-0.0099) |
| ff | nominal, dn gain | 64.21 uA |  | 64.20 uA (-0.00 %) | 65.73 uA (+2.37 %) |
| ff | nominal, up gain | 64.71 uA |  | 64.74 uA (+0.06 %) | 63.79 uA (-1.42 %) |
| ff | seed 1, +10 ps, charge (fC) | +0.6224 | | +0.6225 (+0.0002) | +0.6098 (-0.0126) |
| ff | seed 1, -10 ps, charge (fC) | -0.6116 | | -0.6137 (-0.0021) | -0.6192 (-0.0076) |
| ff | seed 1, flag case +10.38 ps, charge (fC) | +0.6458 | | +0.6457 (-0.0000) | +0.6317 (-0.0141) |
| ff | seed 1, gain at +10 ps | 62.59 uA |  | 62.78 uA (+0.32 %) | 61.87 uA (-1.15 %) |
| ff | seed 1, gain at -10 ps | 60.81 uA |  | 60.84 uA (+0.05 %) | 61.03 uA (+0.37 %) |
| ff | seed 1, gain, flag case chord | 62.55 uA |  | 62.72 uA (+0.28 %) | 61.71 uA (-1.34 %) |
| ff | seed 1, zero lag, charge (fC) | -0.0035 | | -0.0053 (-0.0018) | -0.0089 (-0.0054) |
| ff | seed 2, flag case +13.11 ps, charge (fC) | +0.7184 | | +0.7178 (-0.0006) | +0.7045 (-0.0139) |
| ff | seed 2, gain, flag case chord | 67.59 uA |  | 67.63 uA (+0.07 %) | 67.03 uA (-0.82 %) |
| ff | seed 2, zero lag, charge (fC) | -0.1676 | | -0.1688 (-0.0012) | -0.1742 (-0.0066) |
| ff | seed 3, flag case -11.19 ps, charge (fC) | -0.6589 | | -0.6570 (+0.0019) | -0.6648 (-0.0059) |
| ff | seed 3, gain, flag case chord | 65.27 uA |  | 65.19 uA (-0.12 %) | 64.22 uA (-1.61 %) |
| ff | seed 3, zero lag, charge (fC) | +0.0715 | | +0.0725 (+0.0010) | +0.0538 (-0.0176) |

### Worst difference and CPU

| Bench | Step | Worst charge difference (fC) | Worst gain difference | Cases and gains compared |
|---|---|---|---|---|
| blocks | 0.75 ps | 0.0026 | 0.41 % | 12 |
| blocks | 1 ps | 0.0055 | 1.09 % | 12 |
| blocks | 1.5 ps | 0.0174 | 1.44 % | 6 (ff only) |
| mismatch | 1 ps | 0.0021 | 0.32 % | 36 |
| mismatch | 1.5 ps | 0.0176 | 2.37 % | 36 |

The CPU of each deck, in seconds, was measured beside two other runs of the comparison and other simulations (load average 6 to 9 on 8 cores), so it compares steps only roughly.

| Deck | Corner | 0.25 ps | 0.75 ps | 1 ps | 1.5 ps |
|---|---|---|---|---|---|
| blocks bench pfd (12 cases) | tt | 184.5 | 82.5 | 63.1 | |
| blocks bench pfd (12 cases) | ff | 208.9 | 76.8 | 67.8 | 62.3 |
| blocks bench pfd_tail (each) | tt | 19.1 | 6.1 | 4.2 | 3.2 |
| blocks bench pfd_tail (each) | ff | 25.0 | 5.7 | 4.3 | 3.8 |
| mismatch nominal (3 cases) | tt | 19.2 | | 5.0 | 4.7 |
| mismatch nominal (3 cases) | ff | 31.4 | | 7.6 | 7.7 |
| mismatch nominal tail (each) | tt | 14.8 | | 4.3 | 3.6 |
| mismatch nominal tail (each) | ff | 20.9 | | 4.6 | 4.3 |
| mismatch die case (each) | tt | 469.7 | | 56.0 | 40.1 |
| mismatch die case (each) | ff | 230.1 | | 39.9 | 23.5 |

### Choice

The blocks bench runs its PFD and pump decks at 0.75 ps (`blocks.PFD_STEP`) and the mismatch bench at 1 ps (`bench_mismatch.PFD_STEP`). Each is the longest step tried at which every case and gain meets the rule at both corners. At 1 ps the blocks bench's zero-lag charge at ff is 0.0055 fC off and its up gain 1.09 %, while the mismatch bench's one-case decks meet the rule there. At 1.5 ps the mismatch bench's seed 3 at ff reads its zero-lag charge 0.0176 fC low and its gain 1.61 % low, and the nominal die's down gain 2.37 % high. The comparison was not run at ss, at 0.5 ps or at 2 and 3 ps here. The loop bench fits its model through the same blocks decks, so it runs them at 0.75 ps as well. The blocks bench at ff (`python3 -m riolock.bench_blocks --corner ff` at commit bdd5b26, on a shared machine) spent 75 CPU-s in its PFD deck against 50 s at 2 ps in the clean-clone CI run at dd5e44c, and 586 CPU-s in all against 584. Its gains read 72.53 and 72.50 uA for up and down, against 70.72 and 76.37 uA at 2 ps. The mismatch bench's die decks now stop at 0.12 of the period, and that choice is recorded in the mismatch bench's document (section "Charge of the whole cycle").
