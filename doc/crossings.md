# Corner crossings

riolock is signed off at three locked corners, and each of them ties process, supply, temperature and passive spread together. tt runs at 0.7 V and 25 °C with the passives at their nominal values. ss runs at 0.665 V and 105 °C with every ideal resistor and capacitor 20 % high (r_scale = c_scale = 1.2), and ff runs at 0.735 V and -40 °C with them 20 % low (0.8). The specification's ranges allow combinations that these corners never visit, so before the corners are closed the blocks bench is run once, outside CI, at the crossings below.

| Crossing | Process | vdd | Temperature | r_scale, c_scale | What it exposes |
|---|---|---|---|---|---|
| Slow and cold | ss | 0.665 V | -40 °C | 1.2 | slow devices with their highest thresholds, so the least headroom and the slowest start-up |
| Fast and hot at low supply | ff | 0.665 V | 105 °C | 0.8 | fast devices with the most leakage on the lowest supply |
| ss, opposite spread | ss | 0.665 V | 105 °C | 0.8 | slow devices with small resistors and capacitors, which move the filter zero, the pump current and the regulator's decap pole against the transistors |
| ff, opposite spread | ff | 0.735 V | -40 °C | 1.2 | fast devices with large resistors and capacitors |
| tt at 0.8 (extra) | tt | 0.7 V | 25 °C | 0.8 | the passive spread alone |
| tt at 1.2 (extra) | tt | 0.7 V | 25 °C | 1.2 | the passive spread alone |

The blocks bench (`python3 -m riolock.bench_blocks`) is the shortest bench that covers every leaf cell. It measures the pump, filter, ring, regulator, PFD, divider and cold start on transistor decks of the schematics, fits the loop model (riolock/model.py) from those figures alone, and runs the logic against that model for the lock time.

## Running a crossing

Run each crossing from the repository root with its own output folder, so that runs do not overwrite each other:

```
signoff sim signoff/riolock.toml blocks -j 1 --corner ss --at temp=-40 --out build/signoff/cross_ss_cold
signoff sim signoff/riolock.toml blocks -j 1 --corner ff --at temp=105 --at vdd=0.665 --out build/signoff/cross_ff_hot_low
signoff sim signoff/riolock.toml blocks -j 1 --corner ss --at r_scale=0.8 --at c_scale=0.8 --out build/signoff/cross_ss_rc08
signoff sim signoff/riolock.toml blocks -j 1 --corner ff --at r_scale=1.2 --at c_scale=1.2 --out build/signoff/cross_ff_rc12
```

Each `--at` sets one name. Repeat it for several names, because commas inside one `--at` make a sweep of that name. The corner's other settings stay as they are, which you can check in the `header.spice` of the run folder. A run takes 7 to 11 minutes of CPU on one thread.

The printed table and `spec/table.md` and `spec/values.csv` in the output folder hold the figures. The bench's own log is `spec/blocks/POINT/command.log`, next to every deck and ngspice log it ran. Note that at the commits of these runs the command exited with 1 even when every measured row was met, because jitter, ref_spur and active_area had no figure yet.

## Results

Every figure below comes from the command above, one crossing a run, two runs at a time on a shared machine. The slow and cold crossing and tt at 1.2 come from commit 8310012, after the bench faults described below were mended. The other crossings come from commit a54f7fe, and the mends change no deck or figure of those runs. Band, regulator and supply figures are from transistor decks of the schematics. The PLL bandwidth and phase margin are from the model fitted at the same point from the same run's block figures, and the lock time is from the logic in Icarus against that model. The limits are the specification's.

| Row | Limit | ss, -40 °C | ff, 105 °C, 0.665 V | ss, 0.8 | ff, 1.2 | tt, 0.8 (extra) | tt, 1.2 (extra) | Source |
|---|---|---|---|---|---|---|---|---|
| band_low (GHz) | at most 2.4 | 0.3922 met | 0.8946 met | 0.5266 met | 0.7224 met | 0.7874 met | 0.6308 met | schematic |
| band_high (GHz) | at least 3.2 | 5.2930 met | 6.3652 met | 4.3130 met | 8.9072 met | 6.4417 met | 6.2441 met | schematic |
| band_overlap (%) | at least 20 | 89.1 met | 92.5 met | 91.2 met | 91.6 met | 91.9 met | 90.0 met | schematic |
| reg_phase_margin (deg) | at least 50 | 75.5 met | 67.1 met | 68.8 met | 69.1 met | 67.0 met | 72.8 met | schematic, .ac |
| reg_bandwidth (MHz) | at least 100 | 265.5 met | 336.9 met | 338.1 met | 174.7 met | 572.5 met | 180.7 met | schematic, .ac |
| supply_sensitivity (%/%) | at most 0.25 | 0.1952 met | 0.1989 met | 0.2027 met | 0.1977 met | 0.1714 met | 0.1718 met | schematic |
| pll_bw_low (MHz) | at least 12 | 17.25 met | 16.36 met | 15.71 met | 15.61 met | 16.74 met | 16.71 met | model |
| pll_bw_high (MHz) | at most 35 | 24.26 met | 20.63 met | 18.81 met | 30.44 met | 22.17 met | 24.13 met | model |
| pll_phase_margin (deg) | at least 50 | 61.3 met | 54.0 met | 53.2 met | 59.0 met | 54.5 met | 61.7 met | model |
| lock_time (us) | at most 3 | 1.589 met | 1.579 met | 1.579 met | 1.579 met | 1.579 met | 1.579 met | logic against the model |
| jitter (ps) | at most 5 | no figure | no figure | no figure | no figure | no figure | no figure | not built |
| ref_spur (dBc), stretch | at most -35 | no figure | no figure | no figure | no figure | no figure | no figure | not built |
| active_area (um2), stretch | reported | no figure | no figure | no figure | no figure | no figure | no figure | not built |
| CPU of the bench (s) | 480 planned | 523 | 546 | 601 | 626 | 438 | 449 | |

Every row that has a figure is met at every crossing. At a54f7fe two runs stopped with a bench error, and the faults behind them were mended before those crossings ran again (below).

The smallest margins are in the model's rows. The passives at 0.8 move the filter zero up by 1/0.64, and the PLL phase margin falls to 53.2 to 54.5 deg at every process (54.2 deg at the locked ff corner). The passives at 1.2 raise the greatest PLL bandwidth at ff to 30.44 MHz, against 27.81 MHz at the locked ff corner. The regulator's bandwidth at ff with the passives at 1.2 falls to 174.7 MHz, close to the 182.3 MHz of the locked ss corner, because the decap grows with c_scale. At four crossings the bench takes more than its planned 480 s of CPU, as it does at ss and ff (see `signoff/pending`).

### Locked corners for comparison

These figures come from `signoff sim signoff/riolock.toml blocks` at commit abfa985, three corners at once, and are the ones in the README. No circuit changed between abfa985 and a54f7fe, and the blocks bench's decks are the same.

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| band_low (GHz) | at most 2.4 | 0.7121 | 0.5025 | 0.9735 | schematic |
| band_high (GHz) | at least 3.2 | 6.3583 | 4.2081 | 9.2614 | schematic |
| band_overlap (%) | at least 20 | 90.8 | 88.6 | 93.1 | schematic |
| reg_phase_margin (deg) | at least 50 | 70.1 | 76.4 | 60.9 | schematic, .ac |
| reg_bandwidth (MHz) | at least 100 | 305.8 | 182.3 | 557.2 | schematic, .ac |
| supply_sensitivity (%/%) | at most 0.25 | 0.1709 | 0.1922 | 0.2087 | schematic |
| pll_bw_low (MHz) | at least 12 | 16.56 | 16.10 | 16.03 | model |
| pll_bw_high (MHz) | at most 35 | 23.08 | 19.92 | 27.81 | model |
| pll_phase_margin (deg) | at least 50 | 61.1 | 62.7 | 54.2 | model |
| lock_time (us) | at most 3 | 1.579 | 1.589 | 1.579 | logic against the model |

## Faults found at the crossings

**Pump sweep without an operating point at ss and -40 °C.** At a54f7fe the bench stopped at its first deck, the pump sweep, with `doAnalyses: DC:  Timestep too small;  vctrl = 0.05: trouble with node "xbias.enable_b"`. The sweep started at vctrl = 0.05 V, far below the control span (0.284 to 0.542 V here), where both pump copies carry only a few nA, and gmin stepping, source stepping and the transient operating point all failed. A sweep from 0.1 V runs through, and the sweep now starts there. The pump itself works over its span at this crossing.

**Tuning check with too few ring edges.** At the same crossing, in a diagnostic run outside signoff, the regulator step's tuning check read `tune_check_pct = nan`. It counted the ring's rising edges in the last 2 ns of the run, and band 0 at 10 % of the span runs at 0.392 GHz there, so fewer than two edges fell inside that window. The check now reads the last 2 ns or four periods, whichever is longer, and fails with fewer than three edges. It reads 0.093 % at this crossing.

**Stop time written twice.** At tt with the passives at 1.2, the bench stopped during the ring tuning reads with `time does not increase at line 3157` in `ring_bands_17.txt`. ngspice had run the deck without an error, but one time point fell within print rounding of the 3.1413 ns stop time and ngspice wrote the stop time as one more point, so the last two rows both read 3.14130000e-09. The same can happen at any corner. The waveform reader now drops the point before a repeated last time and keeps the stop time's own point.

## Output buffer

The buffer bench gives the duty_cycle row, over ten mismatch seeds at 2.4 and 3.2 GHz. It ran at each crossing with `signoff sim signoff/riolock.toml buffer -j 1 --corner C --at ...`. The slow and cold crossing ran at commit 47c90fa, whose output buffer has 3-fin vctl devices (N1 and N4). The other crossings ran at commit ab79cca, on the buffer with 2-fin vctl devices, and have not been run again.

| Row | Limit | ss, -40 °C | ff, 105 °C, 0.665 V | ss, 0.8 | ff, 1.2 | Source |
|---|---|---|---|---|---|---|
| duty_cycle (%) | 48 to 52 | 49.023 met | 49.199 met | 49.233 met | 49.158 met | schematic with mismatch |
| Highest duty over the seeds (%) | | 50.517 | | | | schematic with mismatch |
| CPU of the bench (s) | 300 planned | 227 | 406 | 308 | 551 | |

At ab79cca the bench stopped at ss and -40 °C before its first seed, because the fast pole after the nominal move did not read. The fast part of the detector's input settled within one cycle, so its remainder changed sign and fell thirty times in one sample step. The bench now reads such a remainder by its envelope, which gave 0.126 and 0.228 ns at 2.4 and 3.2 GHz on the 2-fin buffer at 5857ba2. On that buffer seed 2 at 3.2 GHz then fell into a mode where out rose on every third edge of clk_vco, which the 3-fin devices removed (doc/failures.md). At 47c90fa every seed gives a duty, and the worst is seed 2 at 3.2 GHz. The run shared the machine with other simulations, and the same decks took 181 CPU-s in an earlier run at f3f60b9.

## What was not run

The loop bench was not run at the crossings. The jitter, ref_spur and active_area rows had no figure in the blocks bench when these runs were made.
