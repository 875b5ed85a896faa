# Wire loads doubled

Nothing analog is drawn for riolock, so every net of a leaf schematic carries a stated wire load of 0.15 fF to ground (`c_wire = 1.5e-16`), and the rows are judged at that load. The wire-load study stands in for the layout step: every bench runs again at every corner with the load doubled (`c_wire = 3e-16`), and the table below gives each row's figure and margin at both loads. The margin is the distance to the nearest limit, positive inside it. A row that fails at twice the load is a finding of the study, and the row itself is still judged at the stated load.

## Running the study

```
make wire-loads                               # both loads, every bench and corner, 3 cores each
make wire-loads WIRE_LOAD_OPTIONS="-j 4"
python3 -m riolock.wire_loads --stated DIR... --doubled DIR... --label "words"
```

`make wire-loads` starts `signoff sim signoff/riolock.toml blocks loop buffer --at c_wire=...` once at each load, with its runs in `build/wire_loads/stated` and `build/wire_loads/doubled`, and then writes `build/wire_loads/table.md` from the figures that each bench printed in its own log. The last form builds the table from runs made elsewhere, several at each load. It exits with 1 when a figure exists at one load only. On the loaded machine of the runs below, both loads together took about 300 CPU-minutes, two thirds of it in the loop bench.

## Runs

| Load | Bench | Run |
|---|---|---|
| stated | blocks, buffer | `signoff sim ... blocks buffer -j 3 --at c_wire=1.5e-16` at commit 236c180 |
| stated | loop | `signoff sim ... loop -j 3 --at c_wire=1.5e-16` at commit 4b21030 |
| doubled | blocks, buffer | `signoff sim ... blocks buffer -j 3 --at c_wire=3e-16` at commit 236c180, blocks at ff again at ab79cca |
| doubled | loop | `signoff sim ... loop -j 3 --at c_wire=3e-16` at commit 4b21030, ff again at ab79cca |

The blocks bench at ff with the doubled load first stopped in a ring tuning deck that ngspice stopped at its 1 ps floor, and ab79cca lets such a deck run once more at 0.8 ps (doc/failures.md). The loop runs at 4b21030 hold the output buffer as it was before its detector grew to 32 unit instances. The loop deck sees the buffer only through its input gates and a diode on ibias_buf (2 fins there, 16 at ab79cca), and the open-loop run reads the buffer's power on a supply of its own, so the loop's rows do not depend on the detector. The figures come from transistor decks of the schematics, and the PLL bandwidth, phase margin, lock time and jitter shaping from the model fitted to them at each corner and load.

## Margins

The table is the output of `python3 -m riolock.wire_loads` (riolock/wire_loads.py) on the runs above, and is not edited by hand. Margins are in the row's unit. "missing" marks a figure that the bench did not print, which at the doubled load is every blocks and loop row at ss (see the findings below).

| Row | Corner | Limit | Figure, stated load | Margin | Figure, doubled load | Margin | Move |
|---|---|---|---|---|---|---|---|
| band_low | ff | at most 2.4 GHz | 0.9735 | 1.426 | 0.9723 | 1.428 | -0.0012 |
| band_low | ss | at most 2.4 GHz | 0.5025 | 1.897 | missing |  |  |
| band_low | tt | at most 2.4 GHz | 0.7121 | 1.688 | 0.7112 | 1.689 | -9.000e-04 |
| band_high | ff | at least 3.2 GHz | 9.261 | 6.061 | 9.196 | 5.996 | -0.0652 |
| band_high | ss | at least 3.2 GHz | 4.208 | 1.008 | missing |  |  |
| band_high | tt | at least 3.2 GHz | 6.358 | 3.158 | 6.31 | 3.11 | -0.0486 |
| band_overlap | ff | at least 20 % | 93.1 | 73.1 | 93.2 | 73.2 | 0.1 |
| band_overlap | ss | at least 20 % | 88.6 | 68.6 | missing |  |  |
| band_overlap | tt | at least 20 % | 90.8 | 70.8 | 91 | 71 | 0.2 |
| reg_phase_margin | ff | at least 50 deg | 60.9 | 10.9 | 60.7 | 10.7 | -0.2 |
| reg_phase_margin | ss | at least 50 deg | 76.4 | 26.4 | missing |  |  |
| reg_phase_margin | tt | at least 50 deg | 70.1 | 20.1 | 70 | 20 | -0.1 |
| reg_bandwidth | ff | at least 100 MHz | 557.2 | 457.2 | 559.1 | 459.1 | 1.9 |
| reg_bandwidth | ss | at least 100 MHz | 182.3 | 82.3 | missing |  |  |
| reg_bandwidth | tt | at least 100 MHz | 305.8 | 205.8 | 306.6 | 206.6 | 0.8 |
| supply_sensitivity | ff | at most 0.25 %/% | 0.2087 | 0.0413 | 0.2092 | 0.0408 | 5.000e-04 |
| supply_sensitivity | ss | at most 0.25 %/% | 0.1922 | 0.0578 | missing |  |  |
| supply_sensitivity | tt | at most 0.25 %/% | 0.1709 | 0.0791 | 0.1713 | 0.0787 | 4.000e-04 |
| pll_bw_low | ff | at least 12 MHz | 16.03 | 4.03 | 16.09 | 4.09 | 0.06 |
| pll_bw_low | ss | at least 12 MHz | 16.1 | 4.1 | missing |  |  |
| pll_bw_low | tt | at least 12 MHz | 16.56 | 4.56 | 16.58 | 4.58 | 0.02 |
| pll_bw_high | ff | at most 35 MHz | 27.81 | 7.19 | 27.81 | 7.19 | 0 |
| pll_bw_high | ss | at most 35 MHz | 19.92 | 15.08 | missing |  |  |
| pll_bw_high | tt | at most 35 MHz | 23.08 | 11.92 | 23.08 | 11.92 | 0 |
| pll_phase_margin | ff | at least 50 deg | 54.2 | 4.2 | 54.3 | 4.3 | 0.1 |
| pll_phase_margin | ss | at least 50 deg | 62.7 | 12.7 | missing |  |  |
| pll_phase_margin | tt | at least 50 deg | 61.1 | 11.1 | 61.1 | 11.1 | 0 |
| jitter | ff | at most 5 ps | 3.23 | 1.77 | 3.24 | 1.76 | 0.01 |
| jitter | ss | at most 5 ps | 2.91 | 2.09 | missing |  |  |
| jitter | tt | at most 5 ps | 3.06 | 1.94 | 3.08 | 1.92 | 0.02 |
| jitter_stretch | ff | at most 4 (stretch) ps | 3.23 | 0.77 | 3.24 | 0.76 | 0.01 |
| jitter_stretch | ss | at most 4 (stretch) ps | 2.91 | 1.09 | missing |  |  |
| jitter_stretch | tt | at most 4 (stretch) ps | 3.06 | 0.94 | 3.08 | 0.92 | 0.02 |
| lock_time | ff | at most 3 us | 1.579 | 1.421 | 1.579 | 1.421 | 0 |
| lock_time | ss | at most 3 us | 1.589 | 1.411 | missing |  |  |
| lock_time | tt | at most 3 us | 1.579 | 1.421 | 1.579 | 1.421 | 0 |
| ref_spur | ff | at most -35 (stretch) dBc | -77.5 | 42.5 | -84.6 | 49.6 | -7.1 |
| ref_spur | ss | at most -35 (stretch) dBc | -66.6 | 31.6 | missing |  |  |
| ref_spur | tt | at most -35 (stretch) dBc | -75.7 | 40.7 | -82.6 | 47.6 | -6.9 |
| active_area | ff | reported only (stretch) um2 | 1.271e+04 |  | 1.271e+04 |  | 0 |
| active_area | ss | reported only (stretch) um2 | 1.271e+04 |  | missing |  |  |
| active_area | tt | reported only (stretch) um2 | 1.271e+04 |  | 1.271e+04 |  | 0 |
| duty_cycle | ff | 48 to 52 % | 49.05 | 1.055 | 49.13 | 1.133 | 0.078 |
| duty_cycle | ss | 48 to 52 % | 50.75 | 1.254 | 50.76 | 1.237 | 0.017 |
| duty_cycle | tt | 48 to 52 % | 49.24 | 1.244 | 49.2 | 1.2 | -0.044 |
| lock_typical | tt | at most 25 ps | 10.4 | 14.6 | 11.94 | 13.06 | 1.54 |
| lock_typical_freq | tt | at most 500 ppm | 13.5 | 486.5 | 0.5 | 499.5 | -13 |
| lock_phase | ff | at most 25 ps | 9.08 | 15.92 | 10.68 | 14.32 | 1.6 |
| lock_phase | ss | at most 25 ps | 8.56 | 16.44 | missing |  |  |
| lock_phase | tt | at most 25 ps | 10.4 | 14.6 | 11.94 | 13.06 | 1.54 |
| lock_freq | ff | at most 500 ppm | 16.2 | 483.8 | 9.9 | 490.1 | -6.3 |
| lock_freq | ss | at most 500 ppm | 12.6 | 487.4 | missing |  |  |
| lock_freq | tt | at most 500 ppm | 13.5 | 486.5 | 0.5 | 499.5 | -13 |
| model_phase_step | ff | at most 20 % | 9.33 | 10.67 | 9.19 | 10.81 | -0.14 |
| model_phase_step | ss | at most 20 % | 12.96 | 7.04 | missing |  |  |
| model_phase_step | tt | at most 20 % | 13.11 | 6.89 | 12.9 | 7.1 | -0.21 |
| model_freq_step | ff | at most 20 % | 10.57 | 9.43 | 10.34 | 9.66 | -0.23 |
| model_freq_step | ss | at most 20 % | 4.33 | 15.67 | missing |  |  |
| model_freq_step | tt | at most 20 % | 6.41 | 13.59 | 4.01 | 15.99 | -2.4 |
| power_analog | tt | at most 12 mW | 1.419 | 10.58 | 1.43 | 10.57 | 0.011 |

Stated load: signoff sim, runs listed above, c_wire = 1.5e-16 F. Doubled load: signoff sim, runs listed above, c_wire = 3e-16 F.

## Findings

**The PFD at ss.** With the doubled load the PFD's reset delay at ss grows from 55.9 to 80.3 ps, and its wide flag stays clear at a 70 ps lag, where the up pulse is 143 ps long. The blocks and loop benches check that the flag separates the 0 and 10 ps lags from the 40 and 70 ps ones, so both benches stop at ss with "the wide flag does not separate the narrow pulses from the wide ones", and no blocks or loop row has a figure there. The duty cycle at ss, from the buffer bench, moves by 0.02 %. The PFD's reset path, kit flip-flops and the delay that follows them, carries the wire load on every net, so its delay follows the load (43.7 to 62.2 ps at tt, 33.5 to 46.4 ps at ff). The wide flag is the lock detector's input, so with twice the wire load at ss a 70 ps error would not be flagged. The PFD now flags the difference of its pulses against a delay of its own, set mostly by gate loads, and at ss with the doubled load its reset delay is 59.3 ps and its window 57.0 ps, so a 70 ps lag is flagged (`python3 -m riolock.pfd_window --corner ss --c-wire 3e-16 --vctrl 0.368` at 6e7eaf2).

**Residual phase error.** The longer reset lets the mismatched pump put more net charge into each cycle at zero lag (-0.64 fC against -0.55 fC at tt), so the static phase error grows from 9.84 to 11.94 ps at tt, and lock_phase moves by 1.5 ps at tt and 1.6 ps at ff. It keeps at least 13 ps of margin. lock_freq falls at both corners and stays far inside its limit.

**Reference spur.** The spur falls by about 7 dB at tt and ff. The 400 MHz component on vreg is 2.7 µV against 5.9 µV at tt, and 2.1 µV against 4.6 µV at ff.

**Model agreement.** The frequency step agrees 2.4 % better at tt (4.01 against 6.41 %), and the other agreement figures move by less than 0.3 %.

Every other row moves by well under its margin: the band edges by under 1 %, the regulator's margin and bandwidth by a fraction of a degree and a few MHz, the supply sensitivity by 0.0005 %/%, the PLL bandwidth by under 0.1 MHz, the jitter by 0.02 ps and the duty cycle by under 0.1 %. No row with a figure fails at twice the load.
