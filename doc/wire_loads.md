# Wire loads doubled

Nothing analog is drawn for riolock, so every net of a leaf schematic carries a stated wire load of 0.15 fF to ground (`c_wire = 1.5e-16`), and the rows are judged at that load. The wire-load study stands in for the layout step: every bench runs again at every corner with the load doubled (`c_wire = 3e-16`), and the table below gives each row's figure and margin at both loads. The margin is the distance to the nearest limit, positive inside it. A row that fails at twice the load is a finding of the study, and the row itself is still judged at the stated load.

## Running the study

```
make wire-loads                               # both loads, every bench and corner, 3 cores each
make wire-loads WIRE_LOAD_OPTIONS="-j 4"
python3 -m riolock.wire_loads --stated DIR... --doubled DIR... --label "words"
```

`make wire-loads` starts `signoff sim signoff/riolock.toml blocks loop buffer mismatch --at c_wire=...` once at each load, with its runs in `build/wire_loads/stated` and `build/wire_loads/doubled`, and then writes `build/wire_loads/table.md` from the figures that each bench printed in its own log. The last form builds the table from runs made elsewhere, several at each load, and keeps only the rows of the benches in `--benches`, so a whole `signoff run` can stand as the stated load. It exits with 1 when a figure exists at one load only.

## Runs

The study below is of the circuits built from unit instances, with the PFD's new wide flag and the filter of 850 ohm, 44 pF and 440 fF.

| Load | Bench | Run |
|---|---|---|
| stated | blocks, loop, buffer, mismatch | the `signoff run` of the clean-clone CI run at commit 80f8446 |
| doubled | blocks, loop, buffer, mismatch at tt and ff | `signoff sim signoff/riolock.toml blocks loop buffer mismatch -j 8 --at c_wire=3e-16` at commit 6b699e0, the loop benches, which started later, on the code of 9a1fa69, whose decks are the same |
| doubled | mismatch at ss | `signoff sim signoff/riolock.toml mismatch --corner ss --at c_wire=3e-16` at commit 0689452, after the first run stopped there (see below) |

Between 80f8446 and 6b699e0 only the regulator step's start moved (doc/failures.md), which no row reads. The doubled-load runs shared the machine with a CI run and each other, so their CPU times are not compared.

## Margins

| Row | Corner | Limit | Figure, stated load | Margin | Figure, doubled load | Margin | Move |
|---|---|---|---|---|---|---|---|
| band_low | ff | at most 2.4 GHz | 0.9907 | 1.409 | 0.9894 | 1.411 | -0.0013 |
| band_low | ss | at most 2.4 GHz | 0.5629 | 1.837 | 0.5621 | 1.838 | -8.000e-04 |
| band_low | tt | at most 2.4 GHz | 0.7453 | 1.655 | 0.7443 | 1.656 | -0.001 |
| band_high | ff | at least 3.2 GHz | 9.483 | 6.283 | 9.417 | 6.217 | -0.0666 |
| band_high | ss | at least 3.2 GHz | 4.357 | 1.157 | 4.322 | 1.122 | -0.0346 |
| band_high | tt | at least 3.2 GHz | 6.548 | 3.348 | 6.498 | 3.298 | -0.0499 |
| band_overlap | ff | at least 20 % | 93.2 | 73.2 | 93.3 | 73.3 | 0.1 |
| band_overlap | ss | at least 20 % | 88.5 | 68.5 | 88.8 | 68.8 | 0.3 |
| band_overlap | tt | at least 20 % | 90.9 | 70.9 | 91.1 | 71.1 | 0.2 |
| reg_phase_margin | ff | at least 50 deg | 59.8 | 9.8 | 59.7 | 9.7 | -0.1 |
| reg_phase_margin | ss | at least 50 deg | 75 | 25 | 74.9 | 24.9 | -0.1 |
| reg_phase_margin | tt | at least 50 deg | 68.5 | 18.5 | 68.4 | 18.4 | -0.1 |
| reg_bandwidth | ff | at least 100 MHz | 382.1 | 282.1 | 383.4 | 283.4 | 1.3 |
| reg_bandwidth | ss | at least 100 MHz | 145 | 45 | 145.3 | 45.3 | 0.3 |
| reg_bandwidth | tt | at least 100 MHz | 226.3 | 126.3 | 226.8 | 126.8 | 0.5 |
| supply_sensitivity | ff | at most 0.25 %/% | 0.2036 | 0.0464 | 0.2042 | 0.0458 | 6.000e-04 |
| supply_sensitivity | ss | at most 0.25 %/% | 0.239 | 0.011 | 0.2389 | 0.0111 | -1.000e-04 |
| supply_sensitivity | tt | at most 0.25 %/% | 0.188 | 0.062 | 0.1891 | 0.0609 | 0.0011 |
| pll_bw_low | ff | at least 12 MHz | 15.92 | 3.92 | 16.01 | 4.01 | 0.09 |
| pll_bw_low | ss | at least 12 MHz | 16.23 | 4.23 | 16.33 | 4.33 | 0.1 |
| pll_bw_low | tt | at least 12 MHz | 16.6 | 4.6 | 16.81 | 4.81 | 0.21 |
| pll_bw_high | ff | at most 35 MHz | 28.53 | 6.47 | 28.68 | 6.32 | 0.15 |
| pll_bw_high | ss | at most 35 MHz | 20.52 | 14.48 | 20.64 | 14.36 | 0.12 |
| pll_bw_high | tt | at most 35 MHz | 23.74 | 11.26 | 23.99 | 11.01 | 0.25 |
| pll_phase_margin | ff | at least 50 deg | 57.4 | 7.4 | 57.4 | 7.4 | 0 |
| pll_phase_margin | ss | at least 50 deg | 63.6 | 13.6 | 63.5 | 13.5 | -0.1 |
| pll_phase_margin | tt | at least 50 deg | 62.4 | 12.4 | 62.3 | 12.3 | -0.1 |
| jitter | ff | at most 5 ps | 3.41 | 1.59 | 3.01 | 1.99 | -0.4 |
| jitter | ss | at most 5 ps | 2.72 | 2.28 | 2.72 | 2.28 | 0 |
| jitter | tt | at most 5 ps | 2.86 | 2.14 | 2.85 | 2.15 | -0.01 |
| jitter_stretch | ff | at most 4 (stretch) ps | 3.41 | 0.59 | 3.01 | 0.99 | -0.4 |
| jitter_stretch | ss | at most 4 (stretch) ps | 2.72 | 1.28 | 2.72 | 1.28 | 0 |
| jitter_stretch | tt | at most 4 (stretch) ps | 2.86 | 1.14 | 2.85 | 1.15 | -0.01 |
| lock_time | ff | at most 3 us | 1.579 | 1.421 | 1.579 | 1.421 | 0 |
| lock_time | ss | at most 3 us | 1.579 | 1.421 | 1.579 | 1.421 | 0 |
| lock_time | tt | at most 3 us | 1.579 | 1.421 | 1.579 | 1.421 | 0 |
| ref_spur | ff | at most -35 (stretch) dBc | -73.1 | 38.1 | -72 | 37 | 1.1 |
| ref_spur | ss | at most -35 (stretch) dBc | -70.6 | 35.6 | -69.8 | 34.8 | 0.8 |
| ref_spur | tt | at most -35 (stretch) dBc | -75.4 | 40.4 | -74.4 | 39.4 | 1 |
| active_area | ff | reported only (stretch) um2 | 1.39e+04 |  | 1.39e+04 |  | 0 |
| active_area | ss | reported only (stretch) um2 | 1.39e+04 |  | 1.39e+04 |  | 0 |
| active_area | tt | reported only (stretch) um2 | 1.39e+04 |  | 1.39e+04 |  | 0 |
| duty_cycle | ff | 48 to 52 % | 49.11 | 1.11 | 49.1 | 1.101 | -0.009 |
| duty_cycle | ss | 48 to 52 % | 50.74 | 1.256 | 49.27 | 1.265 | -1.479 |
| duty_cycle | tt | 48 to 52 % | 49.23 | 1.234 | 49.23 | 1.234 | 0 |
| lock_phase_mismatch | ff | at most 25 ps | 16.98 | 8.02 | 19.37 | 5.63 | 2.39 |
| lock_phase_mismatch | ss | at most 25 ps | 18.49 | 6.51 | 21.57 | 3.43 | 3.08 |
| lock_phase_mismatch | tt | at most 25 ps | 18.28 | 6.72 | 21.2 | 3.8 | 2.92 |
| lock_flag_mismatch | ff | at most 0  | 0 | 0 | 0 | 0 | 0 |
| lock_flag_mismatch | ss | at most 0  | 0 | 0 | 0 | 0 | 0 |
| lock_flag_mismatch | tt | at most 0  | 0 | 0 | 0 | 0 | 0 |
| reg_phase_margin_mismatch | ff | at least 50 deg | 54.7 | 4.7 | 54.5 | 4.5 | -0.2 |
| reg_phase_margin_mismatch | ss | at least 50 deg | 73.2 | 23.2 | 73 | 23 | -0.2 |
| reg_phase_margin_mismatch | tt | at least 50 deg | 65.2 | 15.2 | 65.1 | 15.1 | -0.1 |
| reg_bandwidth_mismatch | ff | at least 100 MHz | 245.7 | 145.7 | 246.6 | 146.6 | 0.9 |
| reg_bandwidth_mismatch | ss | at least 100 MHz | 104.8 | 4.8 | 104.9 | 4.9 | 0.1 |
| reg_bandwidth_mismatch | tt | at least 100 MHz | 154.2 | 54.2 | 154.6 | 54.6 | 0.4 |
| pll_bw_low_mismatch | ff | at least 12 MHz | 15.93 | 3.93 | 15.91 | 3.91 | -0.02 |
| pll_bw_low_mismatch | ss | at least 12 MHz | 16.15 | 4.15 | 16.23 | 4.23 | 0.08 |
| pll_bw_low_mismatch | tt | at least 12 MHz | 16.63 | 4.63 | 16.55 | 4.55 | -0.08 |
| pll_bw_high_mismatch | ff | at most 35 MHz | 30.33 | 4.67 | 30.49 | 4.51 | 0.16 |
| pll_bw_high_mismatch | ss | at most 35 MHz | 20.97 | 14.03 | 20.95 | 14.05 | -0.02 |
| pll_bw_high_mismatch | tt | at most 35 MHz | 24.83 | 10.17 | 24.98 | 10.02 | 0.15 |
| pll_phase_margin_mismatch | ff | at least 50 deg | 55.2 | 5.2 | 55.2 | 5.2 | 0 |
| pll_phase_margin_mismatch | ss | at least 50 deg | 58 | 8 | 58.1 | 8.1 | 0.1 |
| pll_phase_margin_mismatch | tt | at least 50 deg | 58.9 | 8.9 | 58.9 | 8.9 | 0 |
| lock_typical | tt | at most 25 ps | 13.71 | 11.29 | 15.45 | 9.55 | 1.74 |
| lock_typical_freq | tt | at most 500 ppm | 27.3 | 472.7 | 20 | 480 | -7.3 |
| lock_phase | ff | at most 25 ps | 12.11 | 12.89 | 13.78 | 11.22 | 1.67 |
| lock_phase | ss | at most 25 ps | 12.12 | 12.88 | 13.39 | 11.61 | 1.27 |
| lock_phase | tt | at most 25 ps | 13.71 | 11.29 | 15.45 | 9.55 | 1.74 |
| lock_freq | ff | at most 500 ppm | 12.6 | 487.4 | 15.8 | 484.2 | 3.2 |
| lock_freq | ss | at most 500 ppm | 7.4 | 492.6 | 6.7 | 493.3 | -0.7 |
| lock_freq | tt | at most 500 ppm | 27.3 | 472.7 | 20 | 480 | -7.3 |
| model_phase_step | ff | at most 20 % | 8.18 | 11.82 | 8.19 | 11.81 | 0.01 |
| model_phase_step | ss | at most 20 % | 9.43 | 10.57 | 8.86 | 11.14 | -0.57 |
| model_phase_step | tt | at most 20 % | 10.2 | 9.8 | 10.3 | 9.7 | 0.1 |
| model_freq_step | ff | at most 20 % | 8.84 | 11.16 | 10.34 | 9.66 | 1.5 |
| model_freq_step | ss | at most 20 % | 6.85 | 13.15 | 7.62 | 12.38 | 0.77 |
| model_freq_step | tt | at most 20 % | 7.56 | 12.44 | 7.44 | 12.56 | -0.12 |
| power_analog | tt | at most 12 mW | 1.556 | 10.44 | 1.567 | 10.43 | 0.011 |

Stated load: the runs above, c_wire = 1.5e-16 F. Doubled load: the runs above, c_wire = 3e-16 F.

## Findings

No row with a figure fails at twice the load, and every blocks, loop, buffer and mismatch row has a figure at every corner, ss included.

**Static phase error.** The PFD's reset path carries the wire load on every net, so the reset grows (59.3 ps against 48.9 ps at ss) and the mismatched pump puts more net charge into each cycle at zero lag. The residual phase error of the transistor loop grows by 1.3 to 1.7 ps, and the worst die's static error under mismatch by 2.4 to 3.1 ps, to 21.57 ps at ss (seed 4). That row keeps 3.4 ps of margin at ss, the least of any row at twice the load. The wide window grows with the load as well, so no die flags at its static error plus 10 ps.

**Jitter at ff.** The estimate falls from 3.41 to 3.01 ps at ff, all of it in the PFD's edge term, which reads 1.60 ps at the stated load against 0.14 to 0.20 ps at tt and ss. The stage behind that term has not been traced. At tt and ss the jitter moves by 0.01 ps.

**Duty cycle at ss.** The worst of the twenty readings moves from the die at 50.74 % to the die at 49.27 %, with 1.26 % of margin at both loads.

Every other row moves by well under its margin: the band edges by under 1.5 %, the regulator's margin and bandwidth by a fraction of a degree and about 1 MHz, the supply sensitivity by 0.001 %/%, the PLL bandwidth by up to 0.25 MHz, the spur by about 1 dB, the model agreement by up to 1.5 % and the power by 0.011 mW.

The study of commit 3c76f4e, on the circuits before the unit instances, found that the old wide flag stayed clear at a 70 ps lag at ss with the doubled load, so the blocks and loop benches stopped there. The flag now compares the two pulses against a delay of its own, and both benches run through at ss with the doubled load.

## After the PFD's reset path was rebuilt

The tables above come from the circuits before the PFD's reset path was rebuilt from unit instances with nmos-only gate loads, which lowered the PFD's gain by about 8 %, and before the mismatch bench counted the whole reference cycle's charge. The study has not been run again in full. The mismatch bench alone ran with the doubled load at tt and ss (`signoff sim signoff/riolock.toml mismatch --corner C --at c_wire=3e-16` at ebb44f1, on a machine shared with a CI run). Every mismatch row is met there.

| Row | Corner | Limit | Stated load (CI run) | Doubled load | Margin at the doubled load |
|---|---|---|---|---|---|
| lock_phase_mismatch | tt | at most 25 ps | 21.15 | 22.09 | 2.91 |
| lock_phase_mismatch | ss | at most 25 ps | 18.67 | 19.17 | 5.83 |
| lock_flag_mismatch | tt, ss | 0 dies | 0 | 0 | 0 |
| reg_bandwidth_mismatch | ss | at least 100 MHz | 104.8 | 104.9 | 4.9 |
| pll_bw_high_mismatch | tt | at most 35 MHz | 23.39 | 24.07 | 10.93 |

The PFD's reset delay at ss with the doubled load is 45.2 ps on the rebuilt reset path, against 59.3 ps before (doc/pfd_reset.md).
