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
signoff sim signoff/riolock.toml blocks -j 1 --corner tt --at r_scale=0.8 --at c_scale=0.8 --out build/signoff/cross_tt_rc08
signoff sim signoff/riolock.toml blocks -j 1 --corner tt --at r_scale=1.2 --at c_scale=1.2 --out build/signoff/cross_tt_rc12
```

Each `--at` sets one name. Repeat it for several names, because commas inside one `--at` make a sweep of that name. The corner's other settings stay as they are, which you can check in the `header.spice` of the run folder. A run takes 5 to 12 minutes of CPU on one thread.

The printed table and `spec/table.md` and `spec/values.csv` in the output folder hold the figures. The bench's own log is `spec/blocks/POINT/command.log`, next to every deck and ngspice log it ran. The command exits with 1 when the bench stops, and signoff then counts every row of that crossing as not measured, although the bench's log may hold the figures it printed before it stopped.

## Results

Every figure below comes from the commands above, two runs at a time on a shared machine, on the circuits with the rebuilt pump, regulator, PFD and filter. Five crossings ran at commit 619fa1f. The ff crossing with the passives at 1.2 stopped there in the ring tuning, and at caf638e, with that fault mended, it stopped in the spur deck after every other figure had printed. Its column holds those figures from the bench's own log, but signoff counts every row of that run as not measured. The mend at caf638e changes no deck of the other crossings, since it only runs again a ring deck that would have stopped the bench. Band, regulator and supply figures are from transistor decks of the schematics. The supply step is the blocks bench's own 1 % step on vdd at the worst supply point, read after the regulated deck's start tail. The PLL bandwidth and phase margin are from the model fitted at the same point from the same run's block figures, the lock time from the logic in Icarus against that model, and the jitter is the bench's estimate from .noise and the ring's ISF. The limits are the specification's.

| Row | Limit | ss, -40 °C | ff, 105 °C, 0.665 V | ss, 0.8 | ff, 1.2 (stopped) | tt, 0.8 (extra) | tt, 1.2 (extra) | Source |
|---|---|---|---|---|---|---|---|---|
| band_low (GHz) | at most 2.4 | 0.4017 met | 1.0210 met | 0.7152 met | 0.7173 | 0.8530 met | 0.6570 met | schematic |
| band_high (GHz) | at least 3.2 | 5.4525 met | 6.5540 met | 4.5037 met | 8.5171 | 6.6673 met | 6.4115 met | schematic |
| band_overlap (%) | at least 20 | 89.2 met | 92.4 met | 90.6 met | 91.3 | 91.9 met | 90.1 met | schematic |
| reg_phase_margin (deg) | at least 50 | 74.0 met | 65.1 met | 67.9 met | 68.4 | 64.8 met | 71.5 met | schematic, .ac |
| reg_bandwidth (MHz) | at least 100 | 275.3 met | 237.1 met | 470.9 met | 149.9 | 465.8 met | 121.9 met | schematic, .ac |
| supply_sensitivity (%/%) | at most 0.25 | 0.1902 met | 0.2563 missed | 0.2882 missed | 0.2102 | 0.1807 met | 0.2129 met | schematic |
| supply step (%/%) |  | 0.1616 | 0.2108 | 0.2392 | 0.1782 | 0.1386 | 0.1453 | schematic |
| pll_bw_low (MHz) | at least 12 | 17.70 met | 15.93 met | 15.58 met | 17.09 | 16.55 met | 16.90 met | model |
| pll_bw_high (MHz) | at most 35 | 25.39 met | 20.55 met | 18.75 met | 31.71 | 22.51 met | 25.00 met | model |
| pll_phase_margin (deg) | at least 50 | 61.5 met | 57.0 met | 56.6 met | 58.6 | 57.6 met | 61.9 met | model |
| lock_time (us) | at most 3 | 1.599 met | 1.579 met | 1.579 met | 1.579 | 1.579 met | 1.579 met | logic against the model |
| jitter (ps) | at most 5 | 2.85 met | 2.77 met | 2.67 met | 3.65 | 2.78 met | 2.95 met | estimate |
| ref_spur (dBc), stretch | at most -35 | -77.4 met | -62.2 met | -65.6 met | no figure | -74.5 met | -77.6 met | schematic deck, model Kvreg |
| active_area (um2), stretch | reported | 13898 | 13898 | 13898 | no figure | 13898 | 13898 | count of the netlist |
| CPU of the bench (s) | 480 planned | 425 | 325 | 358 | 692 | 328 | 330 |  |

Every row is met at three crossings. The supply_sensitivity row is missed at two, and the ff crossing with the passives at 1.2 has no ref_spur figure and no verdict from signoff. At ff, 105 °C, 0.665 V it reads 0.2563 %/% and at ss with the passives at 0.8 it reads 0.2882 %/%. Both are worst at DC in band 0 at 90 % of the span, where the regulator's .ac passes 0.099 and 0.096 of a vdd change to vreg, against 0.058 and 0.077 at the locked ff and ss corners. With the two paths' signs kept, the same .ac figures give 0.2288 and 0.2571 %/%, and the supply step on transistors at those points reads 0.2108 and 0.2392 %/%. The row's figure is the bound that the specification judges, so both crossings fail it. On the circuits before the rebuild the same crossings read 0.1989 and 0.2027 %/%. The cause is the error amplifier's input stacks, which run out of drain room at the top of the span, where the tail follows vctrl up and d1 and n1 stay near 0.31 to 0.36 V on the 0.665 V supply. At ff, 105 °C, 0.665 V the DC loop gain there falls to 9.7, and at ss with the passives at 0.8 the 25 % larger bias current lowers d1 to 0.31 V, so the d1-side stack carries vdd into the mirror and the open-loop supply gain doubles. Wider bottom devices in the PMOS load with 3-stacks for the n1 diode and stage 2 give 0.1737 and 0.1854 %/% on the blocks bench at these crossings, and at most 0.2352 %/% at the locked corners, with the worst point moving to the bottom of the span. That change is a proposal and is not in the schematic (doc/attempts/crossing_supply.md).

The other close margins are the regulator's bandwidth at tt with the passives at 1.2 (121.9 MHz against 100 MHz), because the decap grows with c_scale, and the greatest PLL bandwidth at ff with the passives at 1.2 (31.71 MHz against 35 MHz, from the stopped run's log). At the slow and cold crossing the worst supply point moved to band 7, where the supply step waited for the deck's start tail (0.1198 %/% read inside it, 0.1616 %/% after it).

The bench took more than its planned 480 s of CPU only at ff with the passives at 1.2 (692 s up to its stop), where the kit stopped the regulator step and the late supply step at 3 ps and both ran again at 1.5 ps.

### Locked corners for comparison

These figures come from `signoff sim signoff/riolock.toml blocks -j 1 --corner C` at commit fcfb6d8, one corner a run, at most two at a time on a shared machine.

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| band_low (GHz) | at most 2.4 | 0.7453 met | 0.5629 met | 0.9907 met | schematic |
| band_high (GHz) | at least 3.2 | 6.5476 met | 4.3570 met | 9.4835 met | schematic |
| band_overlap (%) | at least 20 | 90.9 met | 88.5 met | 93.2 met | schematic |
| reg_phase_margin (deg) | at least 50 | 68.5 met | 75.0 met | 59.8 met | schematic, .ac |
| reg_bandwidth (MHz) | at least 100 | 226.3 met | 145.0 met | 382.1 met | schematic, .ac |
| supply_sensitivity (%/%) | at most 0.25 | 0.1880 met | 0.2390 met | 0.2036 met | schematic |
| supply step (%/%) |  | 0.1339 | 0.1671 | 0.1858 | schematic |
| pll_bw_low (MHz) | at least 12 | 16.60 met | 16.23 met | 15.92 met | model |
| pll_bw_high (MHz) | at most 35 | 23.74 met | 20.52 met | 28.53 met | model |
| pll_phase_margin (deg) | at least 50 | 62.4 met | 63.6 met | 57.4 met | model |
| lock_time (us) | at most 3 | 1.579 met | 1.579 met | 1.579 met | logic against the model |
| jitter (ps) | at most 5 | 2.86 met | 2.72 met | 3.41 met | estimate |
| ref_spur (dBc), stretch | at most -35 | -75.4 met | -70.6 met | -73.1 met | schematic deck, model Kvreg |
| active_area (um2), stretch | reported | 13898 | 13898 | 13898 | count of the netlist |
| CPU of the bench (s) | 480 planned | 347 | 374 | 453 |  |

## Faults found at the crossings

**Ring deck stopped on its start tail at ff with the passives at 1.2.** At 619fa1f the bench stopped in its first tuning runs with `band 7 at vreg 0.5848 V, level 0: ring period still moving by 0.022 % across the window`. That ring runs at 111 ps, so the first level of its deck lasts 1.41 ns, while its period crept up by 0.05 % over the first 1.3 ns. A ring run whose window still drifts now runs once more with its first level 20 periods longer, read from after those periods.

**Spur deck unsettled at the same crossing.** At caf638e the bench printed every block figure and then stopped in the spur deck with `the fundamental on vreg moves by 2.559 uV from period to period against 32.430 uV, not settled`. Its read began 3.75 ns after the first edge, a floor set from the ripple's settling at ss. Read two and four times as late (c2cd3cd and d42f431), the periods still differed by 1.266 uV, although each lag case's own ripple had settled, so the spread is steady and this is not mended (doc/attempts/crossings_rebuilt.md).

The faults below were found at a54f7fe, on the circuits before the rebuild.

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

The loop bench and the mismatch bench were not run at the crossings. The buffer bench ran at the three crossings other than ss and -40 °C on the output buffer with 2-fin vctl devices, and has not been run there again on the 3-fin devices.
