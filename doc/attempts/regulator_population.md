# Regulator margin, bandwidth and supply row over dies

The regulator's crossover follows the input pair's gm, so its bandwidth and margin spread with every current copy in the loop gain. Over seeds 1 to 30 the regulator as of 9261f4a misses reg_phase_margin_3sigma at ff and reg_bandwidth_3sigma at ss, and its supply row at mean plus three sigma misses 0.25 %/% at ff (design review, R47, R48 and R61). This record holds the population runs of the candidates tried against those rows, the group split that chose them, and what was kept.

The design kept is candidate H, which is G (commit 5de7a93) with the tail as 64 units of 8 fins. G has the pass diode Nmirror doubled to 48 one-fin units (30:1 to Npass), stage 2 at twice the current in 15 units of 2 fins a position (6:1 to the n1 diode, so the n1 current and the crossover stay put), and the bleed as 24 units of 128 fins, 4 % less current, which pays for stage 2's current and, on whole fingers, for the new units' area. H meets the margin row at ff over the thirty dies. It does not fix the bandwidth row at ss nor the supply row at ff, which need a bias that sets gm and a new first stage (below).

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

Every figure below is from the schematic (block decks), band 0, seeds 1 to 30 unless stated, on a shared machine. A run over thirty dies with three workers took 206 to 354 CPU-s (runs E, F and G, which print their CPU), and the first runs about 460 CPU-s at ff by `time`. The regulator's rows are read at ff at 10 % of the span (margin, supply) and at ss at 90 % of the span (bandwidth), their worst points. The runs of the nominal design reproduce the review's figures (ff margin 60.4 mean, 4.0 sigma; ss bandwidth 160.8 MHz mean, 21.4 MHz sigma).

## Candidates

Each candidate was an edit of xschem/regulator.sch on top of c079fff. Only G is committed.

| Name | Change against 9261f4a |
|---|---|
| base | none |
| A1 | input pair as one level of 24 units of 16 fins a side, no stack |
| A2 | Ntail as 512 units of 1 fin |
| B | Ntail as 128 units of 4 fins, Nmirror 48 units (30:1), the n1 diode and stage 2 as 6-stacks of 10 and 30 units (3:1) |
| C | B without the Nmirror change (Nmirror 24 units), Ntail as 128 units of 4 fins |
| D | Nmirror 48 units (30:1), stage 2 at 30 units a position (6:1), Nbleed 32 units of 97 fins |
| E | D with Ntail as 128 units of 4 fins |
| F | D with Nbleed at 96 fins and Ntail as 64 units of 8 fins |
| G | F with stage 2 as 15 units of 2 fins a position, Ntail back at 32 units of 16 fins, and Nbleed as 24 units of 128 fins |
| H | G with Ntail as 64 units of 8 fins |

| Name | ff 10 % margin, nominal (deg) | ff margin mean, sigma, mean - 3 sigma (deg) | ff 10 % bandwidth sigma | ff supply row nominal, mean + 3 sigma (%/%) | ss 90 % bandwidth nominal, mean, sigma, mean - 3 sigma (MHz) |
|---|---|---|---|---|---|
| base | 60.91 | 60.34, 4.04, 48.22 | 14.6 % | 0.2133, 0.2893 | 163.4, 160.8, 21.4, 96.6 |
| A1 | 60.78 | 60.16, 3.05, 51.01 | 17.4 % | 0.3214, 0.3730 | not run |
| A2 | 60.91 | 60.41, 4.03, 48.32 | 12.9 % | 0.2133, 0.2894 | stopped after one die |
| B | 77.75 | dies 28 and 16 found no operating point | | 0.2310 | not run |
| C | 56.34 | dies 16 and 23 found no operating point | | 0.2121 | not run |
| D | 64.87 | 64.73, 3.68, 53.69 | 14.5 % | 0.2080, 0.2853 | not run |
| E | not run | not run | | | 155.7, 151.8, 18.2, 97.1 |
| F | 64.77 | 64.55, 3.68, 53.53 | 12.9 % | 0.2078, 0.2843 | 155.0, 152.6, 18.7, 96.56 |
| G | 64.77 | 64.82, 3.85, 53.28 | 14.7 % | 0.2078, 0.2856 | 155.0, 152.8, 19.7, 93.72 |
| H | 64.77 | 64.97, 3.70, 53.86 (29 dies) | 13.4 % | 0.2078, 0.2864 (29 dies) | 155.0, 153.1, 18.1, 98.67 |

Why each was kept or dropped:

- A1 gave the tail 95 mV of room at ff (49 mV before) and removed the pair's triode devices, but the supply row rose from 0.2133 to 0.3214 %/% on the nominal die, because a single-level pair's drain conductance passes the load's supply current into the tail. The stacks stay until the first stage is rebuilt.
- A2 cut the bandwidth's sigma at ff from 14.6 to 12.9 % and left the margin's sigma as it was, since the tail gives under a quarter of the margin's variance. The tail's units went into F at 64 units to hold the area.
- B halved the crossover (283 MHz at ff, 10 %), because stage 2 at twice the current over a 3:1 n1 diode doubles the n1 current and gm. The 6-stacks also failed to converge on two dies.
- C lost 4.6 deg of margin on the nominal die, from the 6-stacks' gate capacitance on n1, and failed to converge on two dies.
- D gained 4 deg on the nominal die at ff, because Nmirror at twice the current moves the pg pole up, and 5.5 deg at mean less three sigma, because the pass ratio now averages 48 units a side. The bandwidth at ss on the nominal die fell by 5 % (163.4 to 155.7 MHz in E's run), as the bleed's cut lowers the pass device's gm.
- E restored the bandwidth's mean less three sigma at ss (97.1 MHz) but added 2.3 um2.
- F is D and E in one. It adds 0.92 um2 (17235.90 to 17236.81 um2, printed 17237), from the 45 added stage-2 units, the 24 added Nmirror units and the tail's extra units.
- G takes that area back without a change on the nominal die: its merged netlist equals F's, so every blocks-bench figure of F holds for G, and its area is 17235.89 um2. Stage 2 returns to 45 instances and the tail to 32, so G spreads more than F over the dies: the bandwidth at ss reads 93.72 MHz at mean less three sigma against 96.56 with F and 96.59 before. That row fails with every candidate, and G trades 2.9 MHz of it for the margin row at ff and the area. F's figures are kept for comparison.
- H puts the tail's 512 fins back into 64 units, so its merged netlist and every blocks-bench figure are G's. Over the thirty dies at ss the bandwidth reads 98.67 MHz at mean less three sigma (109.7 MHz over seeds 1 to 10), the best of the candidates, and the margin at ff 53.86 deg over 29 dies. Seed 12 at ff found no operating point from the nominal node set in this script, which has no fallback (the mismatch bench has one). The tail's units add 0.47 um2, so the area is 17236.36 um2. H was run with `python3 -m riolock.regulator_population --corner ss --shares 0.9 --workers 4 --folder build/pop/H1_ss` and `--corner ff --shares 0.1`, on a shared machine.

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

After (G, 5de7a93, the same commands):

| Die | whole die | pair | load | n1_diode | stage2 | pass | tail | bias |
|---|---|---|---|---|---|---|---|---|
| ff seed 14 | 62.33 / 751.4 / 0.2285 | 65.81 / 606.1 / 0.2293 | 65.29 / 617.2 / 0.2132 | 64.54 / 636.7 / 0.2078 | 64.47 / 632.8 / 0.2072 | 62.79 / 668.3 / 0.2051 | 62.67 / 700.5 / 0.2034 | 65.04 / 684.4 / 0.2101 |
| ff seed 15 | 60.73 / 756.6 / 0.2257 | 65.69 / 617.2 / 0.2248 | 64.68 / 637.0 / 0.2161 | 62.63 / 672.0 / 0.2054 | 63.77 / 648.1 / 0.2053 | 64.15 / 644.3 / 0.2066 | 63.35 / 671.2 / 0.2043 | 64.89 / 657.2 / 0.2089 |
| ss seed 12 | 86.90 / 122.1 / 0.1284 | 85.12 / 153.8 / 0.1374 | 85.01 / 155.3 / 0.1365 | 84.84 / 158.5 / 0.1389 | 85.19 / 154.1 / 0.1392 | 85.22 / 153.4 / 0.1397 | 85.51 / 146.3 / 0.1372 | 86.16 / 134.4 / 0.1345 |
| ss seed 29 | 87.72 / 114.0 / 0.1389 | 85.66 / 147.5 / 0.1453 | 85.13 / 154.4 / 0.1400 | 85.00 / 156.4 / 0.1393 | 85.20 / 153.8 / 0.1394 | 85.18 / 154.0 / 0.1400 | 86.20 / 133.7 / 0.1344 | 85.55 / 145.7 / 0.1368 |

The nominal die reads 64.77 / 632.7 / 0.2078 at ff and 85.10 / 155.0 / 0.1395 at ss. On seed 14 the pass group now costs 2.0 deg instead of 7.7, and the whole die keeps 62.33 deg (53.69 before). At ss the tail and the bias cell still set the bandwidth (seed 29 loses 14 % to the tail, seed 12 13 % to the bias cell), as before. The split runs took 164 and 112 CPU-s at ff and ss.

## Blocks bench

The blocks bench ran on F's schematic, whose merged netlist is exactly G's, so every figure but the area holds for G. Each run is `python3 -m riolock.bench_blocks --corner C` on the schematic, and the crossing is `signoff sim signoff/riolock.toml blocks -j 1 --corner ff --at r_scale=1.2 --at c_scale=1.2 --out build/signoff/cross_ff_rc12`, all at c079fff with the candidate's schematic, on a shared machine. The figures before are those of the clean-clone CI run at dd5e44c (the crossing's from Corner crossings, at 1ce543a).

| Figure | tt | ss | ff | ff_hot_low | ss_rc_low | ff, passives at 1.2 |
|---|---|---|---|---|---|---|
| reg_pm_deg, before and after | 69.4, 72.4 | 75.7, 77.9 | 60.9, 64.8 | 66.0, 69.6 | 68.7, 72.1 | 72.4 after |
| reg_bw_mhz | 272.7, 258.6 | 163.2, 154.8 | 502.6, 477.0 | 351.5, 323.2 | 356.2, 335.3 | 181.1 after |
| supply_sens_pct | 0.1723, 0.1658 | 0.1403, 0.1395 | 0.2133, 0.2078 | 0.1576, 0.1531 | 0.1499, 0.1471 | 0.2165, 0.2070 |
| reg_step_unsettled_pct | 0.00, 0.00 | 0.00, 0.00 | 0.00, 0.00 | 0.00, 0.00 | 0.00, 0.00 | 0.00 after |
| rj_ps | 3.07, 3.06 | 2.95, 2.93 | 3.34, 3.33 | 3.01, 3.00 | 2.90, 2.89 | 3.59, 3.58 |
| cold_start_peak_ma | 13.69, 13.89 | 9.00, 9.12 | 20.41, 20.73 | 14.38, 14.57 | 8.22, 8.30 | 19.77 after |
| cpu_s after | 473 | 456 | 564 | 405 | 440 | 709 |

Every row of the blocks bench is met at the five corners and at the crossing. The start peaks rose by 1 to 2 %, from stage 2's doubled drive on the pass gate. They have no locked row, and the 3 mA aim was not met before either.

The area is 17235.89 um2 with G (17235.90 before), by `riolock.area.active_area` on the netlisted cells, and the benches above print 17237 um2 because they ran on F (17236.81 um2). The blocks bench rerun at tt on G itself (5de7a93, 491 CPU-s) gives every figure of the F run and 17236 um2. The power was not rerun, since the loop bench that prints it takes about 25 CPU-minutes. Instead the regulator's own supply current was read at tt on the stand-in at 50 % of the span in band 3 (the blocks bench's regulator deck with `op` and `print i(vdd)`, merged cells of each run): 2.0029 mA before and 1.9850 mA after, 12.5 uW less at 0.7 V, because the bleed's 4 % cut is larger than stage 2's added current. The power at tt should therefore read at most 1.558 mW.

## G at the other two corners

The same command over seeds 1 to 30 with `--shares 0.1 0.9` gives, at mean less three sigma, a margin of 63.02 deg at ff_hot_low (10 % of the span) and a bandwidth of 250.2 and 268.7 MHz at ss_rc_low (10 and 90 %), so both rows hold there. The supply row at mean plus three sigma reads 0.187 %/% at ff_hot_low and 0.2658 %/% at ss_rc_low, 90 % of the span (mean 0.1655, sigma 0.0334), which also misses 0.25. These runs took 387 and 476 CPU-s. The design before was not run at these corners, so the change there is not known.

## Rows that stay open

- reg_bandwidth_3sigma at ss, 90 % of the span: 93.72 MHz at mean less three sigma over the thirty dies with G (96.59 before, 96.56 with F) against 100 MHz. The tail and the bias cell set it. A tail mirrored at a higher overdrive needs about 100 mV across it at ff, which the 3-stack pair does not leave (49 mV), and a single-level pair that leaves it fails the supply row (A1). A 10 uA reference copied with many units at high overdrive needs either stacked units that the tail cannot copy in its room or more reference current from the bias cell.
- The supply row at mean plus three sigma at ff, 10 % of the span: 0.2856 %/% with G (0.2893 before) against 0.25, and 0.2658 %/% at ss_rc_low, 90 % of the span. Its spread comes from the pair, the bias cell and the load, so it needs the first stage whose rejection does not rest on the two load halves cancelling. No such stage was built.
- The regulator's noise was not changed, since the pair and load were not changed.

- Not run: the population of the design before at ff_hot_low and ss_rc_low, the mismatch bench on G, the loop bench (power) and the buffer bench. The bias cell is unchanged, so the pump, PFD, monitor and buffer see the bias they saw before.
