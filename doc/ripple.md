# Supply ripple sweep

The ring runs from vreg, so a sine on vdd reaches its period through the regulator's rejection and through the ring's own sensitivity to vdd, since the gates of the band-capacitor switches and the level shifter's output stage sit on vdd. The blocks bench does not measure this directly. Its supply_sensitivity row is computed as (Sv·|vreg/vdd| + |Svdd|)·vdd from the regulator's .ac rejection on a stand-in for the running ring and the ring's sensitivities read on an ideal vreg. The ripple sweep checks that figure on transistors. It puts a sine on vdd under the regulator, ring and level shifter at the nine points of the blocks bench (bands 0, 3 and 7 at 10, 50 and 90 % of the control span) and reads the ring's period modulation at 1, 10, 30 and 100 MHz.

## Running the sweep

Run `make ripple CORNER=tt`. The target first runs the tuning and regulator part of the blocks bench in `build/ripple/CORNER` (about 4 minutes) to find the span points, the regulator's states on the stand-ins and the .ac predictions. It then runs one deck for every chosen cell (band, span point and tone), two at a time and worst prediction first, each in its own folder (`sine_b3_50_100mhz` and so on), and prints every run's figures as it finishes. Every deck is nominal, so the unit transistors in parallel are merged into one device each before any deck is written, as in the blocks bench (doc/merged_units.md). You can pass options through `RIPPLE_OPTIONS`, for example `make ripple CORNER=ss RIPPLE_OPTIONS="--points 3:10:1 7:10:1"`.

| Option | Default | Meaning |
|---|---|---|
| `--corner` | tt | corner of signoff/riolock.limits.toml |
| `--jobs` | 2 | ngspice runs at once, each on one thread |
| `--folder` | build/ripple/CORNER | run folder, so that two sweeps of one corner can run at once |
| `--bands` | 0 3 7 | bands to run |
| `--spans` | 10 50 90 | span points to run, in % |
| `--tones` | 1 10 30 100 | tones to run, in MHz |
| `--long-bands` | every band run | bands that take the 1 MHz tone |
| `--points` | | cells to run alone, each as BAND:SPAN:TONE with the tone in MHz, in place of the four options above |

Without options the whole sweep of 36 cells runs. On the merged netlist a 1 MHz run takes 800 to 1400 s of CPU and a shorter tone 60 to 330 s, so the whole sweep takes about 4 CPU-hours a corner. A band, span point, tone or corner outside the sweep stops the target before any run, with the list of valid values.

The results go to `build/ripple/CORNER/ripple_CORNER.csv`, one row per band, span point and tone.

| Column | Content |
|---|---|
| corner | corner name |
| band, span_pct | band and span point |
| tone_mhz | ripple frequency |
| measured_pct_per_pct | period modulation over vdd modulation at the tone, in %/% |
| predicted_pct_per_pct | (Sv·\|vreg/vdd\| + \|Svdd\|)·vdd at the tone, from the blocks runs |
| second_harmonic_pct | period modulation at twice the tone, in % of the tone |
| status | ok, failed with the reason, or not run |

The table is written again after every run, so a sweep that is stopped keeps the runs it finished. Every cell that was not chosen or not reached is listed as not run, with its prediction.

At the end the target prints `ripple_max_pct`, `failed_runs` and `cpu_s`. It exits non-zero when any run fails, and a failed run has no measured figure in the table.

## Method

Each run is the regulated deck of the blocks bench (bias, regulator, ring, level shifter and its load on transistors), started from the regulator's operating point on the ring's stand-in. vdd carries a sine of 1 % of vdd that starts at vdd, rising, once the ring has run six cycles. The step is the blocks bench's own, T/200 clamped to 1 to 3 ps (doc/step_size.md). A deck that the kit stops with "timestep too small" runs again at half the step, which at ff happened to every deck that started at 3 ps, so those ran at 1.5 ps.

The ripple is 1 % of vdd, the size of the blocks bench's supply step, so the sine and the step cross-check at the same drive. At that size the second harmonic of the period stays under 3.5 % of the tone in every run, so the response is linear to about that fraction.

The tone is read over whole periods of it, at least 50 ns: one period at 1 and 10 MHz, two at 30 MHz and five at 100 MHz. The reading starts 65 ns into the run and at least 10 ns after the sine starts. The regulator's slowest closed-loop time constant is 0.19, 0.31 and 0.43 ns at ff, tt and ss, but the deck itself starts with a slower tail. It starts from a DC operating point with the ring stopped, and although vreg settles within 6 ns, the period creeps by about 0.1 % at first, so the tail lies in the ring or the level shifter. The creep falls with a time constant near 13 ns at the bottom of the span, and 65 ns is five of those time constants. The tail is largest in band 7, where every band-capacitor switch is off, and gone by 10 ns in band 0, where none is. A 60 ns run of the band 7, 10 % deck that saved the inner nodes shows two of them moving over the same time. The level shifter's AC-coupled input (xshift.x), which biases itself through its 2 Mohm resistor, moves from 269 mV at the start to 357 mV after 30 ns, and the floating bottom plates of the switched-off capacitors (xring.b10 to xring.b12) drift by about 0.1 mV/ns. The fitted line takes up what remains of the tail.

Every ring period (rising edges of ring_out at vreg/2) is taken at its midpoint as a fraction of the mean period. A least-squares fit of an offset, a line, the tone and its second and third harmonics gives the tone's amplitude and phase. The vdd and vreg waveforms are averaged over the same ring cycles and fitted the same way. The measured figure is the period's amplitude over the vdd amplitude read back from v(vdd), with the small loss of averaging over one ring cycle divided out.

A run fails when ngspice fails, when a ring period lies more than 20 % from the median (a lost or extra edge), when the read-back ripple is more than 2 % off 1 % of vdd, or when the fitted line moves the period by more than 0.01 %/% across the window beyond three standard errors of the fit (not settled).

The prediction uses the blocks bench's own formula and rows, with the .ac rejection interpolated to the tone. It adds the two paths' magnitudes, so it should bound the measurement. The progress lines also print the same sum with each path's phase kept, and the vreg/vdd gain read in the run beside the .ac value.

## Results

The sweeps below ran on the present circuits, with the regulator built from unit instances and every deck on the merged netlist. Each corner's set of cells was chosen from the predictions of its own blocks runs, worst first. It holds the cells with the largest predictions at that corner and the 1 MHz tone in bands 3 and 7, which had never run. Those blocks runs reproduce the supply_sensitivity figure of the blocks bench at every corner (0.188, 0.239 and 0.204 %/% at tt, ss and ff, at the same band and span point as the bench's CI run of 80f8446).

Every measured figure comes from a transistor run of the regulated deck and every prediction from the blocks runs in the same folder. The tables give, in %/%, the measured figure, the prediction as the sum of the two paths' magnitudes (the blocks bench's formula) and the same sum with each path's phase kept, worst measurement first. The fit's standard error is at most 0.0005 %/% and the fitted drift at most 0.0020 %/% in every run, the vreg/vdd gain read in each run matches the .ac rejection within 0.1 dB, and no run failed. No measured figure is above the 0.25 %/% limit.

| Corner | Worst measured | Band, span, tone | Its prediction | Blocks bench (.ac) |
|---|---|---|---|---|
| tt | 0.1568 | 0, 10 %, 100 MHz | 0.1630 | 0.188 |
| ss | 0.1862 | 7, 90 %, 1 MHz | 0.1946 | 0.239 |
| ff | 0.1955 | 0, 10 %, 100 MHz | 0.2036 | 0.204 |

The CPU column is the run's own, including any attempt that the kit stopped before the step was halved. The machine was shared with other benches throughout, with a load average of 6 to 20 on its 8 cores.

### ss

Made by `python3 -m riolock.ripple --corner ss --jobs 1 --points 0:90:1 3:90:1 7:90:1 0:90:10 3:90:10 7:90:10 0:90:100 3:90:100 7:90:100 0:10:100 3:10:100 7:10:100` after `make netlist` on commit c1c898e, at ss (vdd 0.665 V, 105 °C, passives x1.2).

| Band | Span | Tone | Ring period | Step | Measured | Predicted | With phases | CPU |
|---|---|---|---|---|---|---|---|---|
| 7 | 90 % | 1 MHz | 229.5 ps | 1.15 ps | 0.1862 | 0.1946 | 0.1790 | 1422 s |
| 7 | 90 % | 10 MHz | 229.5 ps | 1.15 ps | 0.1857 | 0.1941 | 0.1786 | 250 s |
| 0 | 90 % | 1 MHz | 394.9 ps | 1.97 ps | 0.1787 | 0.2390 | 0.1814 | 800 s |
| 0 | 90 % | 10 MHz | 394.9 ps | 1.97 ps | 0.1784 | 0.2385 | 0.1810 | 129 s |
| 3 | 90 % | 1 MHz | 322.3 ps | 1.61 ps | 0.1757 | 0.2357 | 0.1758 | 957 s |
| 3 | 90 % | 10 MHz | 322.3 ps | 1.61 ps | 0.1749 | 0.2352 | 0.1754 | 152 s |
| 7 | 90 % | 100 MHz | 229.5 ps | 1.15 ps | 0.1536 | 0.1623 | 0.1481 | 217 s |
| 0 | 90 % | 100 MHz | 394.9 ps | 1.97 ps | 0.1491 | 0.2028 | 0.1509 | 84 s |
| 3 | 90 % | 100 MHz | 322.3 ps | 1.61 ps | 0.1462 | 0.2004 | 0.1464 | 107 s |
| 0 | 10 % | 100 MHz | 1776.1 ps | 3.00 ps | 0.1253 | 0.1325 | 0.1290 | 58 s |
| 3 | 10 % | 100 MHz | 1423.8 ps | 3.00 ps | 0.1245 | 0.1330 | 0.1266 | 65 s |
| 7 | 10 % | 100 MHz | 949.9 ps | 3.00 ps | 0.1237 | 0.1344 | 0.1195 | 65 s |

The 30 MHz tone at the top of the span was added by `python3 -m riolock.ripple --corner ss --jobs 1 --folder build/ripple/ss_b --points 0:90:30 3:90:30 7:90:30` on commit 06dbd88, whose blocks runs gave the same predictions.

| Band | Span | Tone | Ring period | Step | Measured | Predicted | With phases | CPU |
|---|---|---|---|---|---|---|---|---|
| 7 | 90 % | 30 MHz | 229.5 ps | 1.15 ps | 0.1825 | 0.1908 | 0.1754 | 180 s |
| 0 | 90 % | 30 MHz | 394.9 ps | 1.97 ps | 0.1753 | 0.2347 | 0.1778 | 102 s |
| 3 | 90 % | 30 MHz | 322.3 ps | 1.61 ps | 0.1720 | 0.2316 | 0.1723 | 131 s |

At ss the top of the span is the worst place, because the regulator has the least headroom there (vreg/vdd of -22.3 dB in band 0 against -36.3 dB at 10 %). The largest figure, 0.1862 %/% at band 7, 90 %, 1 MHz, is 74 % of the limit and 4 % under its prediction. In bands 0 and 3 the two paths partly cancel, so the measurement lies 25 % under the magnitude sum of 0.239 and within 1.5 % of the sum with phases. In band 7 it lies 4 % above the sum with phases, as it does at tt. The 1 and 10 MHz tones agree within 0.5 % at every point. The 30 MHz tone lies between the 10 and 100 MHz tones at each point. The 50 % points, predicted at most 0.1052, and the 1, 10 and 30 MHz tones at 10 %, predicted at most 0.1292, were not run. The first sweep took 4470 s of CPU, of which 4306 s in the sine runs, and 5281 s of wall time on one job, and the second 586 s of CPU.

### ff

Made by `python3 -m riolock.ripple --corner ff --jobs 1 --points 0:10:100 3:10:100 7:10:100 0:10:1 3:10:1 7:10:1 0:90:10 3:90:10 7:90:10 7:90:100 0:90:100 3:90:100 0:50:100 3:50:100 7:50:100` after `make netlist` on commit b63a32c, at ff (vdd 0.735 V, -40 °C, passives x0.8). The sweep was stopped after the 90 % points, so the three 50 % cells did not run, and the table was kept as written after the last run.

| Band | Span | Tone | Ring period | Step | Measured | Predicted | With phases | CPU |
|---|---|---|---|---|---|---|---|---|
| 0 | 10 % | 100 MHz | 1008.7 ps | 1.50 ps | 0.1955 | 0.2036 | 0.2036 | 122 s |
| 3 | 10 % | 100 MHz | 840.0 ps | 1.50 ps | 0.1934 | 0.2029 | 0.2001 | 118 s |
| 7 | 10 % | 100 MHz | 611.7 ps | 1.50 ps | 0.1889 | 0.2035 | 0.1900 | 116 s |
| 0 | 10 % | 1 MHz | 1008.7 ps | 1.50 ps | 0.1867 | 0.1946 | 0.1946 | 997 s |
| 3 | 10 % | 1 MHz | 840.0 ps | 1.50 ps | 0.1848 | 0.1940 | 0.1912 | 984 s |
| 7 | 10 % | 1 MHz | 611.7 ps | 1.50 ps | 0.1802 | 0.1948 | 0.1813 | 1031 s |
| 0 | 90 % | 10 MHz | 152.3 ps | 1.00 ps | 0.1182 | 0.1452 | 0.1159 | 287 s |
| 0 | 90 % | 100 MHz | 152.3 ps | 1.00 ps | 0.1150 | 0.1416 | 0.1127 | 206 s |
| 3 | 90 % | 10 MHz | 131.9 ps | 1.00 ps | 0.1150 | 0.1389 | 0.1117 | 332 s |
| 7 | 90 % | 10 MHz | 105.5 ps | 1.00 ps | 0.1141 | 0.1169 | 0.1076 | 298 s |
| 3 | 90 % | 100 MHz | 131.9 ps | 1.00 ps | 0.1117 | 0.1355 | 0.1086 | 243 s |
| 7 | 90 % | 100 MHz | 105.5 ps | 1.00 ps | 0.1111 | 0.1139 | 0.1047 | 196 s |

The 10 and 30 MHz tones at the bottom of the span were added by `python3 -m riolock.ripple --corner ff --jobs 1 --folder build/ripple/ff_b --points 0:10:30 0:10:10 7:10:30` on commit 06dbd88, whose blocks runs gave the same predictions.

| Band | Span | Tone | Ring period | Step | Measured | Predicted | With phases | CPU |
|---|---|---|---|---|---|---|---|---|
| 0 | 10 % | 30 MHz | 1008.7 ps | 1.50 ps | 0.1876 | 0.1955 | 0.1955 | 162 s |
| 0 | 10 % | 10 MHz | 1008.7 ps | 1.50 ps | 0.1870 | 0.1947 | 0.1947 | 180 s |
| 7 | 10 % | 30 MHz | 611.7 ps | 1.50 ps | 0.1813 | 0.1956 | 0.1821 | 140 s |

At ff the bottom of the span is the worst place, and there the two paths add in phase (in band 0 the sum with phases equals the magnitude sum). The largest figure, 0.1955 %/% at band 0, 10 %, 100 MHz, is 78 % of the limit and 4 % under its prediction, and the 1 MHz tone measures 4.5 % less at the same point. The 10 and 30 MHz tones lie between the 1 and 100 MHz tones at each point. The 10 and 30 MHz tones at 10 % in band 3 (predicted 0.1941 and 0.1948), the 1 and 30 MHz tones at 90 % (predicted at most 0.1453) and the 50 % points (predicted at most 0.0930) were not run. The twelve sine runs of the first sweep took 4930 s of CPU and 5815 s of wall time on one job, with no total printed because the sweep was stopped, and the second sweep took 678 s of CPU.

### tt

Made by four sweeps after `make netlist`, on commit 06dbd88, at tt (vdd 0.7 V, 25 °C), each with its own blocks runs, which gave the same predictions. The Run column names the sweep.

| Run | Command |
|---|---|
| A | `python3 -m riolock.ripple --corner tt --jobs 1 --points 0:10:100 3:10:100 7:10:100 3:10:1 0:90:10` |
| B | `python3 -m riolock.ripple --corner tt --jobs 1 --folder build/ripple/tt_b --points 7:10:1 7:90:10` |
| C | `python3 -m riolock.ripple --corner tt --jobs 1 --folder build/ripple/tt_c --points 0:90:1` |
| D | `python3 -m riolock.ripple --corner tt --jobs 2 --folder build/ripple/tt_d --points 3:90:10 0:90:30` |

| Run | Band | Span | Tone | Ring period | Step | Measured | Predicted | With phases | CPU |
|---|---|---|---|---|---|---|---|---|---|
| A | 0 | 10 % | 100 MHz | 1341.1 ps | 3.00 ps | 0.1568 | 0.1630 | 0.1625 | 67 s |
| A | 3 | 10 % | 100 MHz | 1092.4 ps | 3.00 ps | 0.1555 | 0.1632 | 0.1595 | 62 s |
| A | 7 | 10 % | 100 MHz | 757.1 ps | 3.00 ps | 0.1525 | 0.1648 | 0.1505 | 64 s |
| A | 3 | 10 % | 1 MHz | 1092.5 ps | 3.00 ps | 0.1467 | 0.1542 | 0.1504 | 527 s |
| B | 7 | 90 % | 10 MHz | 152.8 ps | 1.00 ps | 0.1465 | 0.1496 | 0.1419 | 247 s |
| A | 0 | 90 % | 10 MHz | 243.1 ps | 1.22 ps | 0.1448 | 0.1878 | 0.1456 | 217 s |
| C | 0 | 90 % | 1 MHz | 243.1 ps | 1.22 ps | 0.1448 | 0.1880 | 0.1458 | 1388 s |
| D | 0 | 90 % | 30 MHz | 243.1 ps | 1.22 ps | 0.1437 | 0.1866 | 0.1446 | 181 s |
| B | 7 | 10 % | 1 MHz | 757.1 ps | 3.00 ps | 0.1435 | 0.1560 | 0.1417 | 542 s |
| D | 3 | 90 % | 10 MHz | 203.6 ps | 1.02 ps | 0.1416 | 0.1828 | 0.1408 | 282 s |

The largest figure, 0.1568 %/% at band 0, 10 %, 100 MHz, is 63 % of the limit and 4 % under its prediction. The worst prediction at tt, 0.188 %/% at band 0, 90 % and the lowest tones, measures 0.1448 %/% at both 1 and 10 MHz, 23 % under it and within 0.7 % of the sum with phases. The 1 MHz tone in bands 3 and 7 at 10 % measures 6 % under the 100 MHz tone of the same point. The largest predictions not run are band 3 at 90 % (1 and 30 MHz, 0.1830 and 0.1817), whose 10 MHz tone measures 0.1416 %/%. The other cells not run are predicted at most 0.1745 %/%. The four sweeps took 1086, 947, 1551 and 619 s of CPU.

## Earlier run at tt

Before the regulator was rebuilt from unit instances, `make ripple CORNER=tt RIPPLE_OPTIONS="--long-bands 0"` ran on commit 4103175 on the unmerged netlist. Its largest figure was 0.1629 %/% at band 0, 10 %, 100 MHz, against a prediction of 0.1687 %/%, with 1 MHz run at the band-0 points only. The run took 9156 s of CPU.

That earlier run also showed that the blocks bench's supply step fell inside the regulated deck's start tail, because it compared the periods before a step placed 1 ns and six ring periods into the run with those 10 ns after it. At band 7, 10 % the bench gave 0.060 %/% for that step at abfa985, where the sine measured 0.149 %/% at 10 MHz. The bench now moves the step past the tail wherever the tail reaches the period (doc/failures.md).
