# Thirty dies

CI judges the mismatch rows on the mismatch bench's seeds 1 to 10 and the duty row on the buffer bench's. Ten seeds estimate sigma to about ±25 %, so the rows are also held over seeds 1 to 30 at the corners that stress them: the mismatch bench at ss, ff, ff_hot_low and ss_rc_low, and the buffer bench at ff and ss. Each die carries the specification's 15 mV of threshold sigma on every transistor instance of the bench's cells, drawn from its seed and the instance's name, so a seed is the same die in every run.

## How the figures were made

Seeds 1 to 10 of the mismatch bench are the dies of the clean-clone CI run at 9cba6b2. Seeds 11 to 30 were run outside CI with

```
python3 -m riolock.bench_mismatch --corner C --seeds 11 12 ... 30 --workers 3 --folder F
```

at 8b6463e (ss, ff) and 1675b95 (ff_hot_low, ss_rc_low). The cells of the mismatch bench (bias, PFD, pump, filter, regulator, ring and level shifter) are the same at those commits and at 9cba6b2, which adds the output buffer's PMOS capacitor, the ramp fallback's start from zero nodes and documents. The two sets were combined with

```
python3 -m riolock.population build/signoff/riolock/spec/mismatch/C F
```

which reads each run's per-die figures and prints the worst die, mean, sample sigma and three-sigma figure of every row, on the side that faces its limit. The runs outside CI shared the machine with each other and with the buffer runs below, so their CPU figures are those of a loaded machine (about 150 to 270 CPU-s a die).

At ff seed 13's pump operating point at the lock point found no solution from the nominal die's node set, none without a node set, and none from the supply ramp, whose own operating point at zero supply failed as well. The ramp now starts from zero node voltages (`uic`), and with that start its transient runs through on that die. The bench was started again on seed 13 alone with that start, but its first attempt from the nominal node set had not ended after about 45 minutes of wall time at low priority beside the CI run, and it was stopped, so ff has 29 dies here. The population command stops on a seed that failed and was not run again, so the 29 dies at ff were summarised by the same function (`riolock.bench_mismatch.summary`) from a short script that leaves seed 13 out. The die has not been shown to finish in the bench.

## Mismatch bench over seeds 1 to 30

### ss, 30 dies

| Row | Worst die | Mean | Sigma | Three-sigma figure | Limit | Met |
|---|---|---|---|---|---|---|
| Static phase error (ps) | -4.87 (seed 10) | -0.88 | 2.11 | 7.21 | at most 25 ps | yes |
| Regulator margin (deg) | 75.4 (seed 12) | 77.9 | 1.5 | 73.3 | at least 50 deg | yes |
| Regulator bandwidth (MHz) | 116.7 (seed 29) | 152.3 | 17.2 | 100.6 | at least 100 MHz | yes |
| Least PLL bandwidth (MHz) | 14.61 (seed 17) | 16.05 | 0.66 | 14.06 | at least 12 MHz | yes |
| Greatest PLL bandwidth (MHz) | 18.43 (seed 11) | 17.45 | 0.70 | 19.55 | at most 35 MHz | yes |
| Least PLL margin (deg) | 60.8 (seed 12) | 62.1 | 0.7 | 60.1 | at least 50 deg | yes |
| Supply row (%/%) | 0.1799 (seed 23) | 0.1490 | 0.0130 | 0.1880 | at most 0.25 %/% | yes |

Wide flag set at the static error plus 10 ps on 0 dies. Largest pump up and down mismatch over the span -10.26 % (seed 29), largest vreg - vctrl +16.09 mV (seed 15).

### ff, 29 dies (seed 13 has no figures)

| Row | Worst die | Mean | Sigma | Three-sigma figure | Limit | Met |
|---|---|---|---|---|---|---|
| Static phase error (ps) | 5.33 (seed 29) | 1.11 | 1.89 | 6.78 | at most 25 ps | yes |
| Regulator margin (deg) | 58.0 (seed 12) | 64.9 | 3.8 | 53.4 | at least 50 deg | yes |
| Regulator bandwidth (MHz) | 351.2 (seed 30) | 477.8 | 77.3 | 246.0 | at least 100 MHz | yes |
| Least PLL bandwidth (MHz) | 14.82 (seed 17) | 15.94 | 0.57 | 14.23 | at least 12 MHz | yes |
| Greatest PLL bandwidth (MHz) | 27.77 (seed 2) | 24.62 | 2.07 | 30.82 | at most 35 MHz | yes |
| Least PLL margin (deg) | 55.5 (seed 17) | 56.5 | 0.5 | 55.0 | at least 50 deg | yes |
| Supply row (%/%) | 0.2672 (seed 11) | 0.2134 | 0.0242 | 0.2859 | at most 0.25 %/% | no |

Wide flag set at the static error plus 10 ps on 0 dies. Largest pump up and down mismatch over the span -25.33 % (seed 14), largest vreg - vctrl +15.80 mV (seed 15).

### ff_hot_low, 30 dies

| Row | Worst die | Mean | Sigma | Three-sigma figure | Limit | Met |
|---|---|---|---|---|---|---|
| Static phase error (ps) | -4.51 (seed 10) | -1.11 | 1.71 | 6.23 | at most 25 ps | yes |
| Regulator margin (deg) | 65.9 (seed 12) | 69.6 | 2.2 | 62.9 | at least 50 deg | yes |
| Regulator bandwidth (MHz) | 220.1 (seed 29) | 320.3 | 55.4 | 154.2 | at least 100 MHz | yes |
| Least PLL bandwidth (MHz) | 14.67 (seed 17) | 16.03 | 0.64 | 14.12 | at least 12 MHz | yes |
| Greatest PLL bandwidth (MHz) | 20.01 (seed 2) | 18.24 | 0.90 | 20.94 | at most 35 MHz | yes |
| Least PLL margin (deg) | 53.9 (seed 29) | 55.4 | 0.7 | 53.4 | at least 50 deg | yes |
| Supply row (%/%) | 0.1814 (seed 11) | 0.1570 | 0.0100 | 0.1871 | at most 0.25 %/% | yes |

Wide flag set at the static error plus 10 ps on 0 dies. Largest pump up and down mismatch over the span -9.60 % (seed 29), largest vreg - vctrl +16.95 mV (seed 15).

### ss_rc_low, 30 dies

| Row | Worst die | Mean | Sigma | Three-sigma figure | Limit | Met |
|---|---|---|---|---|---|---|
| Static phase error (ps) | 3.89 (seed 29) | -0.69 | 1.60 | 5.49 | at most 25 ps | yes |
| Regulator margin (deg) | 71.1 (seed 12) | 74.1 | 1.8 | 68.7 | at least 50 deg | yes |
| Regulator bandwidth (MHz) | 272.1 (seed 23) | 332.6 | 28.6 | 246.9 | at least 100 MHz | yes |
| Least PLL bandwidth (MHz) | 13.90 (seed 15) | 15.19 | 0.61 | 13.34 | at least 12 MHz | yes |
| Greatest PLL bandwidth (MHz) | 17.27 (seed 11) | 16.38 | 0.58 | 18.13 | at most 35 MHz | yes |
| Least PLL margin (deg) | 54.2 (seed 15) | 54.9 | 0.4 | 53.8 | at least 50 deg | yes |
| Supply row (%/%) | 0.2575 (seed 23) | 0.1651 | 0.0309 | 0.2578 | at most 0.25 %/% | no |

Wide flag set at the static error plus 10 ps on 0 dies. Largest pump up and down mismatch over the span -10.93 % (seed 29), largest vreg - vctrl +14.18 mV (seed 15).


## Buffer bench over seeds 1 to 30

Run with `python3 -m riolock.bench_buffer --corner C --seeds 1 2 ... 30 --workers 1` at 1675b95, whose output buffer is the one CI ran, on a shared machine (926 CPU-s at ff, 851 at ss). The duty row is judged at each point on its own, on the side farther from 50 %, between 48 and 52 %.

| Corner | Point | Worst die | Mean | Sigma | Three-sigma figure | Met |
|---|---|---|---|---|---|---|
| ff | 2.4 GHz | 48.921 % | 49.865 % | 0.547 % | 48.224 % | yes |
| ff | 3.2 GHz | 49.210 % | 49.925 % | 0.461 % | 48.542 % | yes |
| ss | 2.4 GHz | 50.857 % | 50.058 % | 0.367 % | 51.160 % | yes |
| ss | 3.2 GHz | 50.881 % | 50.098 % | 0.388 % | 51.261 % | yes |

## Regulator alone

The regulator's rows were also run on their own over seeds 1 to 30 while its pass mirror and tail were chosen, with `python3 -m riolock.regulator_population`, as doc/attempts/regulator_population.md records. On the regulator of this page that gives 98.67 MHz at ss and 53.86 deg at ff at the mean less three sigma, close to the mismatch bench above.

## What does not hold

The supply row misses at three sigma over the thirty dies at ff (0.2859 %/%) and ss_rc_low (0.2578 %/%), and over seeds 1 to 10 at ff in CI (0.2592 %/%). Its spread comes from the matching of the first stage's two load halves, whose large supply paths cancel at 100 MHz (R60, R61), and it stands in signoff/pending until that stage is rebuilt. The regulator's bandwidth at ss holds at 100.6 MHz with almost no margin, because it still follows the tail current, a weak-inversion copy of ibias_reg, and the bias cell (R47). Seed 13 at ff has no figures, as described above.
