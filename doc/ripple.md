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

Without options the whole sweep of 36 cells runs. A band, span point, tone or corner outside the sweep stops the target before any run, with the list of valid values.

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

The ripple is 1 % of vdd, the size of the blocks bench's supply step, so the sine and the step cross-check at the same drive. At that size the second harmonic of the period stays under 3.1 % of the tone at every point, so the response is linear to about that fraction.

The tone is read over whole periods of it, at least 50 ns: one period at 1 and 10 MHz, two at 30 MHz and five at 100 MHz. The reading starts 65 ns into the run and at least 10 ns after the sine starts. The regulator's slowest closed-loop time constant is 0.25 ns at tt, but the deck itself starts with a slower tail. It starts from a DC operating point with the ring stopped, and although vreg settles within 6 ns, the period creeps by about 0.1 % at first, so the tail lies in the ring or the level shifter. The creep falls with a time constant near 13 ns at the bottom of the span, and 65 ns is five of those time constants. The tail is largest in band 7, where every band-capacitor switch is off, and gone by 10 ns in band 0, where none is. A 60 ns run of the band 7, 10 % deck that saved the inner nodes shows two of them moving over the same time. The level shifter's AC-coupled input (xshift.x), which biases itself through its 2 Mohm resistor, moves from 269 mV at the start to 357 mV after 30 ns, and the floating bottom plates of the switched-off capacitors (xring.b10 to xring.b12) drift by about 0.1 mV/ns. The fitted line takes up what remains of the tail.

Every ring period (rising edges of ring_out at vreg/2) is taken at its midpoint as a fraction of the mean period. A least-squares fit of an offset, a line, the tone and its second and third harmonics gives the tone's amplitude and phase. The vdd and vreg waveforms are averaged over the same ring cycles and fitted the same way. The measured figure is the period's amplitude over the vdd amplitude read back from v(vdd), with the small loss of averaging over one ring cycle divided out.

A run fails when ngspice fails, when a ring period lies more than 20 % from the median (a lost or extra edge), when the read-back ripple is more than 2 % off 1 % of vdd, or when the fitted line moves the period by more than 0.01 %/% across the window beyond three standard errors of the fit (not settled).

The prediction uses the blocks bench's own formula and rows, with the .ac rejection interpolated to the tone. It adds the two paths' magnitudes, so it should bound the measurement. The progress lines also print the same sum with each path's phase kept, and the vreg/vdd gain read in the run beside the .ac value.

## Results at tt

The table below was made by `make ripple CORNER=tt RIPPLE_OPTIONS="--long-bands 0"` on commit 4103175 with the sweep added, at tt (vdd 0.7 V, 25 °C). Every measured figure comes from a transistor run of the regulated deck, at the step given for its point, and every prediction from the blocks runs in the same folder. Each cell gives the measured figure and, in parentheses, the prediction, in %/%. The fit's standard error is under 0.0002 %/% in every run.

| Band | Span | Ring period | Step | 1 MHz | 10 MHz | 30 MHz | 100 MHz |
|---|---|---|---|---|---|---|---|
| 0 | 10 % | 1403.6 ps | 3.00 ps | 0.1527 (0.1580) | 0.1528 (0.1582) | 0.1537 (0.1591) | 0.1629 (0.1687) |
| 0 | 50 % | 441.5 ps | 2.21 ps | 0.0866 (0.0990) | 0.0865 (0.0990) | 0.0866 (0.0991) | 0.0876 (0.1001) |
| 0 | 90 % | 251.3 ps | 1.26 ps | 0.1158 (0.1553) | 0.1156 (0.1553) | 0.1152 (0.1548) | 0.1109 (0.1495) |
| 3 | 10 % | 1142.9 ps | 3.00 ps | not run (0.1584) | 0.1516 (0.1585) | 0.1524 (0.1594) | 0.1616 (0.1689) |
| 3 | 50 % | 364.8 ps | 1.82 ps | not run (0.0996) | 0.0850 (0.0996) | 0.0855 (0.0997) | 0.0864 (0.1007) |
| 3 | 90 % | 210.2 ps | 1.05 ps | not run (0.1515) | 0.1134 (0.1515) | 0.1131 (0.1510) | 0.1087 (0.1460) |
| 7 | 10 % | 791.3 ps | 3.00 ps | not run (0.1605) | 0.1487 (0.1607) | 0.1495 (0.1615) | 0.1586 (0.1709) |
| 7 | 50 % | 262.7 ps | 1.31 ps | not run (0.0950) | 0.0863 (0.0950) | 0.0860 (0.0951) | 0.0871 (0.0961) |
| 7 | 90 % | 157.3 ps | 1.00 ps | not run (0.1258) | 0.1202 (0.1257) | 0.1198 (0.1253) | 0.1152 (0.1208) |

The largest measured figure is 0.1629 %/% at band 0, 10 % of the span, 100 MHz. It is 65 % of the 0.25 %/% supply_sensitivity limit and 3.4 % under its own prediction of 0.1687 %/%. The blocks bench's worst prediction, 0.171 %/% at band 7, 10 % and 100 MHz, measures 0.1586 %/%. Every measurement lies under its prediction, by 3.4 to 26 %. The gap is widest at the top of the span in bands 0 and 3, where the regulator's path and the ring's direct path to vdd partly cancel. With the phases kept, the sum agrees with the measurement within 3.2 % in bands 0 and 3, and band 7 measures 2 to 8 % above it.

The vreg/vdd gain read in each run matches the .ac rejection within 0.1 dB. The second harmonic of the period is 0.1 to 0.9 % of the tone at 10 and 50 % of the span and 2.4 to 3.0 % at 90 %, where the regulator has the least headroom. The fitted drift stays within 0.0023 %/% in every run, and no run failed.

The run took 9156 s of CPU (8919 s in the sine runs and the rest in the blocks runs) and 4725 s of wall time on two jobs, on a machine shared with other work.

Note that the blocks bench's supply step falls inside the regulated deck's start tail, because it compares the periods before a step placed 1 ns and six ring periods into the run with those 10 ns after it. At band 7, 10 % the README gives 0.060 %/% for that step, where the sine measures 0.149 %/% at 10 MHz.

## Not run

The 1 MHz tone was run at the three band-0 points only. Those three runs took 692, 962 and 1666 s of CPU, and the six runs of bands 3 and 7 would take about 8300 s more at the same CPU per step, so the whole sweep would take about 290 CPU-minutes and some 2.5 hours on two jobs. You can add them with `make ripple CORNER=tt RIPPLE_OPTIONS="--bands 3 7 --tones 1"`, whose table then holds those six runs alone. The response is flat between 1 and 30 MHz at every band-0 point (within 0.7 %), and the rejection of bands 3 and 7 tracks band 0 within 0.1 dB at each span point, so the missing cells are expected near their 10 MHz values. The ss and ff corners were not run.
