# Regulator margin, bandwidth and supply row over dies

The regulator's crossover follows the input pair's gm, so its bandwidth and margin spread with every current copy in the loop gain. Over seeds 1 to 30 the regulator as of 9261f4a misses reg_phase_margin_3sigma at ff and reg_bandwidth_3sigma at ss, and its supply row at mean plus three sigma misses 0.25 %/% at ff (design review, R47, R48 and R61). This record holds the population runs of the candidates tried against those rows, the group split that chose them, and what was kept.

The design kept is candidate F: the pass diode Nmirror doubled to 48 one-fin units (30:1 to Npass), stage 2 doubled to 30 units a position (6:1 to the n1 diode, so the n1 current and the crossover stay put), the tail as 64 units of 8 fins (twice the units, the same fins), and the bleed at 96 fins a unit, 4 % less current, which pays for stage 2's extra current. It meets the margin row at ff over the thirty dies and holds the bandwidth at ss where it was. It does not fix the bandwidth row at ss nor the supply row at ff, which need a bias that sets gm and a new first stage (below).

## How the figures were made

You run the population with

```
python3 -m riolock.regulator_population --corner C --folder build/pop/NAME --workers 3 [--shares 0.1 0.9] [--seeds ...] [--groups pair load ...]
```

It measures the nominal die (pump span, band 0 ring runs with the supply step for Sv and Svdd, ring stand-ins, the regulator's operating point) and then runs the regulator's .ac on each die's netlist from `riolock.mismatch.with_mismatch(netlist, seed, 0.015, cells=["bias", "regulator"], by_name=True)`, on the nominal ring's stand-ins, as the mismatch bench does for its regulator cases. The supply row is read as `riolock.blocks.worst_supply` reads it, (Sv·|vreg/vdd| + |Svdd|)·vdd up to 100 MHz with the nominal ring's Sv and Svdd. With `--groups`, each die's shifts are applied to one device group at a time, every other device at its nominal threshold.

| Group | Devices |
|---|---|
| pair | Nina*, Ninb* |
| load | Nld* |
| n1_diode | Ndiode* |
| stage2 | Nstage2* |
| pass | Nmirror, Npass |
| tail | Nref, Ntail, Nbleed |
| bias | every transistor of the bias cell |

Every figure below is from the schematic (block decks), band 0, seeds 1 to 30 unless stated, on a shared machine. The regulator's rows are read at ff at 10 % of the span (margin, supply) and at ss at 90 % of the span (bandwidth), their worst points. The runs of the nominal design reproduce the review's figures (ff margin 60.4 mean, 4.0 sigma; ss bandwidth 160.8 MHz mean, 21.4 MHz sigma).

## Candidates

Each candidate was an edit of xschem/regulator.sch on top of c079fff. Only F is committed.

| Name | Change against 9261f4a |
|---|---|
| base | none |
| A1 | input pair as one level of 24 units of 16 fins a side, no stack |
| A2 | Ntail as 512 units of 1 fin |
| B | A2, with Nmirror 48 units (30:1), stage 2 and the n1 diode as 6-stacks of 10 and 30 units (3:1) |
| C | B without the Nmirror change (Nmirror 24 units), Ntail as 128 units of 4 fins |
| D | Nmirror 48 units (30:1), stage 2 at 30 units a position (6:1), Nbleed 32 units of 97 fins |
| E | D with Ntail as 128 units of 4 fins |
| F | D with Nbleed at 96 fins and Ntail as 64 units of 8 fins |

| Name | ff 10 % margin, nominal (deg) | ff margin mean, sigma, mean - 3 sigma (deg) | ff 10 % bandwidth sigma | ff supply row nominal, mean + 3 sigma (%/%) | ss 90 % bandwidth nominal, mean, sigma, mean - 3 sigma (MHz) |
|---|---|---|---|---|---|
| base | 60.91 | 60.34, 4.04, 48.22 | 14.6 % | 0.2133, 0.2893 | 163.4, 160.8, 21.4, 96.6 |
| A1 | 60.78 | 60.16, 3.05, 51.01 | 17.4 % | 0.3214, 0.3730 | not run |
| A2 | 60.91 | 60.41, 4.03, 48.32 | 12.9 % | 0.2133, 0.2894 | not finished |
| B | 77.75 | dies 28 and 16 found no operating point | | 0.2310 | not run |
| C | 56.34 | dies 16 and 23 found no operating point | | 0.2121 | not run |
| D | 64.87 | 64.73, 3.68, 53.69 | 14.5 % | 0.2080, 0.2853 | not run |
| E | not run | not run | | | 155.7, 151.8, 18.2, 97.1 |
| F | 64.77 | 64.55, 3.68, 53.53 | 12.9 % | 0.2078, 0.2843 | 155.0, 152.6, 18.7, 96.56 |

Why each was kept or dropped:

- A1 gave the tail 95 mV of room at ff (49 mV before) and removed the pair's triode devices, but the supply row rose from 0.2133 to 0.3214 %/% on the nominal die, because a single-level pair's drain conductance passes the load's supply current into the tail. The stacks stay until the first stage is rebuilt.
- A2 cut the bandwidth's sigma at ff from 14.6 to 12.9 % and left the margin's sigma as it was, since the tail gives under a quarter of the margin's variance. The tail's units went into F at 64 units to hold the area.
- B halved the crossover (283 MHz at ff, 10 %), because stage 2 at twice the current over a 3:1 n1 diode doubles the n1 current and gm. The 6-stacks also failed to converge on two dies.
- C lost 4.6 deg of margin on the nominal die, from the 6-stacks' gate capacitance on n1, and failed to converge on two dies.
- D gained 4 deg on the nominal die at ff, because Nmirror at twice the current moves the pg pole up, and 5.5 deg at mean less three sigma, because the pass ratio now averages 48 units a side. The bandwidth at ss fell by 5 %, as the bleed's cut lowers the pass device's gm.
- E restored the bandwidth's mean less three sigma at ss (97.1 MHz) but added 2.3 um2.
- F is D and E at 0.9 um2 (below).

## Group split

One die's shifts on one group at a time, with `--seeds 14 15 --groups pair load n1_diode stage2 pass tail bias` at ff (10 % of the span), and `--seeds 29 12` at ss (90 %). Seeds 14 and 29 are the worst of thirty on margin at ff and bandwidth at ss. Each cell gives margin (deg) / bandwidth (MHz) / supply row (%/%).

Before (9261f4a):

| Die | whole die | pair | load | n1_diode | stage2 | pass | tail | bias |
|---|---|---|---|---|---|---|---|---|
| ff seed 14 | 53.69 / 833.9 / 0.2304 | 62.07 / 633.4 / 0.2348 | 61.47 / 642.3 / 0.2188 | 60.67 / 659.6 / 0.2132 | 60.67 / 655.2 / 0.2128 | 53.25 / 746.2 / 0.2068 | 59.04 / 722.7 / 0.2094 | 61.21 / 713.2 / 0.2148 |
| ff seed 15 | 54.63 / 783.9 / 0.2277 | 61.95 / 643.4 / 0.2302 | 60.78 / 660.5 / 0.2214 | 58.71 / 694.0 / 0.2105 | 59.91 / 670.3 / 0.2106 | 59.17 / 678.7 / 0.2111 | 58.45 / 692.3 / 0.2082 | 61.03 / 683.2 / 0.2141 |
| ss seed 29 | 86.61 / 113.1 / 0.1390 | 83.82 / 155.7 / 0.1460 | 83.26 / 162.8 / 0.1408 | 83.11 / 164.8 / 0.1400 | 83.33 / 162.3 / 0.1401 | 83.30 / 161.8 / 0.1403 | 84.67 / 136.9 / 0.1340 | 83.70 / 153.7 / 0.1374 |
| ss seed 12 | 84.85 / 132.4 / 0.1287 | 83.24 / 162.4 / 0.1381 | 83.14 / 163.7 / 0.1372 | 82.94 / 167.0 / 0.1396 | 83.31 / 162.8 / 0.1398 | 83.25 / 162.7 / 0.1405 | 83.64 / 155.6 / 0.1384 | 84.36 / 142.0 / 0.1349 |

The nominal die reads 60.91 / 655.6 / 0.2133 at ff and 83.23 / 163.4 / 0.1403 at ss. At ff the pass group alone takes 7.7 deg from seed 14, as the review found. At ss the tail takes 16 % of the bandwidth from seed 29 and the bias cell 13 % from seed 12, and the pair sets most of the supply row's spread. Over seeds 1 to 10 at ff (A2, each group alone) the margin's sigma splits into pass 1.92, n1 diode 1.57, stage 2 1.07, pair 1.03, tail 0.95, load 0.77 and bias 0.25 deg, and the supply row's into pair 7.1 %, bias 5.5 % and load 3.0 % of its mean.

After (F): SPLIT_AFTER

## Rows that stay open

- reg_bandwidth_3sigma at ss, 90 % of the span: 96.56 MHz at mean less three sigma over the thirty dies with F (96.6 before) against 100 MHz. The tail and the bias cell set it. A tail mirrored at a higher overdrive needs about 100 mV across it at ff, which the 3-stack pair does not leave (49 mV), and a single-level pair that leaves it fails the supply row (A1). A 10 uA reference copied with many units at high overdrive needs either stacked units that the tail cannot copy in its room or more reference current from the bias cell.
- The supply row at mean plus three sigma at ff, 10 % of the span: 0.2843 %/% with F (0.2893 before) against 0.25. Its spread comes from the pair, the bias cell and the load, so it needs the first stage whose rejection does not rest on the two load halves cancelling. No such stage was built.
- The regulator's noise was not changed, since the pair and load were not changed.

BENCH_FIGURES
