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

Every figure below comes from the commands above at commit 1ce543a, whose circuits are those of the final regulator (3-stack n1 diode and stage 2, 24, 24 and 6-fin load stacks, 180 pF decap) and of the PFD with each side's drive sized for its load. The five runs ran at once, beside up to three other blocks runs, so the CPU figures are those of a loaded machine. ff_hot_low and ss_rc_low are locked corners now, so CI judges them and they are left out here. Band, regulator, supply and start figures come from transistor decks of the schematics. The supply step is the bench's own 1 % step on vdd at the worst supply point, read after the regulated deck's start tail. The PLL bandwidth and phase margin come from the model fitted at the same point from the same run's block figures, the lock time from the logic in Icarus against that model, and the jitter is the bench's estimate from .noise and the ring's ISF. The limits are the specification's.

| Row | Limit | ss, -40 °C | ff, 1.2 | tt, 105 °C, 0.665 V | tt, 0.8 (extra) | tt, 1.2 (extra) | Source |
|---|---|---|---|---|---|---|---|
| band_low (GHz) | at most 2.4 | 0.4016 met | 0.7526 met | 0.7647 met | 0.8527 met | 0.6569 met | schematic |
| band_high (GHz) | at least 3.2 | 5.4544 met | 8.9702 met | 5.4082 met | 6.6578 met | 6.3498 met | schematic |
| band_overlap (%) | at least 20 | 89.2 met | 91.7 met | 90.4 met | 91.9 met | 90.0 met | schematic |
| reg_phase_margin (deg) | at least 50 | 74.5 met | 69.5 met | 71.5 met | 65.7 met | 72.4 met | schematic, .ac |
| reg_bandwidth (MHz) | at least 100 | 208.3 met | 187.0 met | 222.6 met | 468.0 met | 171.6 met | schematic, .ac |
| supply_sensitivity (%/%) | at most 0.25 | 0.1998 met | 0.2165 met | 0.1473 met | 0.1725 met | 0.1715 met | schematic |
| worst supply point | | band 7, 10 %, 100 MHz | band 7, 10 %, 100 MHz | band 0, 10 %, 100 MHz | band 7, 10 %, 100 MHz | band 7, 10 %, 100 MHz | schematic |
| supply figure at the top of the lock window (%/%) | | 0.093 | 0.093 | 0.115 | 0.093 | 0.096 | schematic |
| supply step (%/%) | | 0.1626 | 0.1750 | 0.1272 | 0.1463 | 0.1412 | schematic |
| zero-lag charge (fC) | | -0.033 | -0.033 | +0.054 | -0.058 | -0.044 | schematic |
| PFD static error (ps) | | +0.88 | +0.61 | -1.07 | +0.89 | +0.87 | schematic |
| PFD reset delay (ps) | 30 to 50 target | 42.3 | 32.1 | 39.9 | 37.8 | 37.8 | schematic |
| pll_bw_low (MHz) | at least 12 | 14.91 met | 13.66 met | 14.49 met | 15.10 met | 15.20 met | model |
| pll_bw_high (MHz) | at most 35 | 21.32 met | 26.64 met | 17.62 met | 20.41 met | 22.37 met | model |
| pll_phase_margin (deg) | at least 50 | 61.7 met | 59.7 met | 61.8 met | 55.9 met | 61.5 met | model |
| lock_time (us) | at most 3 | 1.599 met | 1.579 met | 1.579 met | 1.579 met | 1.579 met | logic against the model |
| jitter (ps) | at most 5 | 3.13 met | 3.59 met | 3.12 met | 2.99 met | 3.16 met | estimate |
| ref_spur (dBc), stretch | at most -35 | -77.5 met | -76.2 met | -64.5 met | -73.0 met | -77.5 met | schematic deck, model Kvreg |
| cold start and restart supply peak (mA) | 3 aim | 10.15, 10.31 | 19.49, 19.83 | 11.44, 11.68 | 13.78, 14.01 | 13.49, 13.63 | schematic |
| active_area (um2) | reported | 17236 | 17236 | 17236 | 17236 | 17236 | count of the netlist |
| CPU of the bench (s), loaded | | 641 | 633 | 513 | 560 | 576 | |

Every row is met at every crossing, and the bench runs through at each of them, the spur deck included: each read its fundamental at its first window, 3.75 ns after the first edge, within 0.065 uV from period to period, so no spur is given at its bound. The supply row now holds where the first regulator missed it (0.2563 %/% at ff, 105 °C, 0.665 V, 0.2882 %/% at ss with the passives at 0.8, and 0.2541 %/% at tt, 105 °C, 0.665 V), because every device of the error amplifier's input stacks keeps its drain room at the top of the span (doc/attempts/crossing_supply.md). It misses the regulator's 0.20 %/% aim at ff with the passives at 1.2 (0.2165 %/%), as at the locked ff corner, with the worst point at the bottom of the span in band 7 at 100 MHz. The closest margins are the least PLL bandwidth at ff with the passives at 1.2 (13.66 MHz against 12 MHz) and the PLL's phase margin at tt with the passives at 0.8 (55.9 deg against 50 deg). The start peaks stand against the plan's 3 mA aim and are listed in `signoff/pending` (doc/attempts/soft_start.md).

The earlier record of these crossings, at 619fa1f on the circuits before the regulator's drain room and the PFD's drive balance were mended, is in the history of this file. It gave the two supply misses above and a spur deck that stopped at ff with the passives at 1.2.

## Faults found at the crossings

**Ring deck stopped on its start tail at ff with the passives at 1.2.** At 619fa1f the bench stopped in its first tuning runs with `band 7 at vreg 0.5848 V, level 0: ring period still moving by 0.022 % across the window`. That ring runs at 111 ps, so the first level of its deck lasts 1.41 ns, while its period crept up by 0.05 % over the first 1.3 ns. A ring run whose window still drifts now runs once more with its first level 20 periods longer, read from after those periods.

**Spur deck unsettled at the same crossing.** At caf638e the bench printed every block figure and then stopped in the spur deck with `the fundamental on vreg moves by 2.559 uV from period to period against 32.430 uV, not settled`. Its read began 3.75 ns after the first edge, a floor set from the ripple's settling at ss. Read two and four times as late (c2cd3cd and d42f431), the periods still differed by 1.266 uV, although each lag case's own ripple had settled, so the spread was steady. The deck now reads again later by a count of reference periods where its fundamental still moves, and past the last gives the spur at its bound (doc/attempts/crossings_rebuilt.md). On the rebuilt PFD and regulator at 1ce543a it settles at its first window at this crossing.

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
