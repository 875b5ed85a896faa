# Regulator drain room on the low supply

The regulator's error amplifier now keeps every input stack in saturation at the top of the control span on the 0.665 V supply. Two changes give the first stage its room, and a larger decap pays for the second:

| Part | Before | Now | Why |
|---|---|---|---|
| n1 diode (Ndiode) | 2-stack, 6 one-fin units a position | 3-stack, 5 one-fin units a position | lifts n1, the drain of the n1-side input stack, by 40 to 60 mV |
| Stage 2 (Nstage2) | 2-stack, 18 units a position | 3-stack, 15 units a position | stays 3:1 to the n1 diode |
| Mirror load (Nlda, Nldb) | 12, 12 and 3 fins | 24, 24 and 6 fins, 16 and 19 units as before | lowers the load's Vsg, which lifts d1, the drain of the d1-side input stack |
| Decap (Cdec) | 130 pF | 180 pF | the wider load adds a pole at d1, and 130 pF left 52.8 deg at the bottom of the span at ff |

The input pair, the tail, the bleed, the pass device and their unit counts are unchanged, so every group whose matching sets a mismatch row keeps its instances. The n1 diode and stage 2 set only the gain of the current chain, and their units are 1-fin instances as before.

## The problem

The input pair is a 3-stack of NMOS units on each side. Its tail follows vctrl up, while its drains stay where the loads hold them: n1 at the NMOS diode's Vgs and d1 at vdd less the PMOS load's Vsg. On 0.665 V at the top of the span the old circuit left 0.10 to 0.14 V across a stack, and the upper device of each stack ran in triode (gm/gds of 2 to 7). The DC loop gain at 90 % of the span fell to 9.7 at ff, 105 °C, 0.665 V, and the supply row read 0.2563, 0.2882 and 0.2541 %/% at ff_hot_low, ss_rc_low and tt at 105 °C and 0.665 V, against at most 0.25.

The room is bounded from both sides. Raising n1 costs the n1-side half of the mirror load (Nldb) its own room, because its drain is n1 and its source vdd, and n1 sits highest at ss, where the NMOS diode's threshold is highest. Raising d1 means a weaker load stack, and the load's output conductance is what passes vdd into n1 at the bottom of the span at ff, where the supply row was already worst on the old circuit. Splitting the regulator's vdd into separate sources for each group shows it: at ff, 10 % of the span, the mirror load passes 0.0105 of a vdd change to vreg on the old circuit and 0.0130 with trial 6, out of 0.0142 and 0.0165 in all, while the pass device and its gate diode nearly cancel (0.0040). That path is an input-referred error of the first stage, so more gain after the first stage does not reduce it (trial 21).

## How the trials were run

Each trial is the regulator's subcircuit written from stack parameters, in place of the netlisted one, with unit transistors merged as the blocks bench merges them. For each point, the blocks bench's measurement part (`blocks.measure_blocks`) ran once on the old regulator (the schematic at dbedc2c), and every trial then ran `blocks.regulator` at its three span points in bands 0, 3 and 7 on the stand-ins and vctrl of that run. The supply figure is the row's own formula, (Sv·|vreg/vdd| + |Svdd|)·vdd up to 100 MHz, with the ring's Sv and Svdd of the same run. An operating point of each trial at 90 % of the span in band 0 gave each device's vdssat, current and gm/gds. The same runs with the old regulator give back the blocks bench's figures at ff (0.2036 %/%, 59.8 deg, 382 MHz) and at the two crossings (0.2563 and 0.2882 %/%).

The drain room of a stack is read on its upper device, because the lower positions of a stack that shares one gate always run at a small Vds and act as its source resistance. Its margin is its Vds less its vdssat at 90 % of the span in band 0. Nldb's margin is read the same way.

## Trials

Figures are supply_sensitivity (%/%) at each point. PM and BW are the least phase margin and closed-loop bandwidth over the nine points of every point run, and the two margins (mV) the least over those points. An empty cell was not run.

| Trial | Change from the old regulator | tt | ss | ff | ff_hot_low | ss_rc_low | tt, 105 °C, 0.665 V | PM (deg) | BW (MHz) | Input stack margin | Nldb margin |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 0 | none | | | 0.2036 | 0.2563 | 0.2882 | 0.2541 | 59.8 | 166 | -39 | +44 |
| 6 | n1 diode and stage 2 as 3-stacks (6 and 18 units), load bottoms 6 fins | 0.1858 | 0.1674 | 0.2352 | 0.1737 | 0.1854 | 0.1677 | 59.6 | 202 | -6 | +43 |
| 7 | trial 6 with the n1 diode and stage 2 as 4-stacks | | | 0.2352 | 0.1745 | 0.2072 | 0.1637 | 58.4 | 327 | +22 | +10 |
| 8 | trial 6 with 3 and 9 units a position | | | 0.2384 | 0.1800 | 0.3535 | 0.1784 | 60.3 | 208 | +22 | -47 |
| 9 | 4-stacks of 3 and 9 units, load bottoms 6 fins | | | 0.2392 | 0.2209 | 0.7264 | 0.2253 | 59.6 | 81 | +20 | -90 |
| 10 | 3-stacks of 6 and 18, load 24, 24, 3 fins | | | 0.1903 | 0.1816 | 0.2224 | 0.1848 | 51.9 | 286 | -5 | +3 |
| 11 | 3-stacks of 6 and 18, load 24, 24, 6 fins | | | 0.2138 | 0.1586 | 0.1427 | 0.1516 | 52.9 | 282 | -6 | +48 |
| 12 | 3-stacks of 6 and 18, load 2-stack of 12 and 3 fins | | | 0.2167 | 0.1909 | 0.2349 | 0.1938 | 59.8 | 262 | -5 | +22 |
| 13 | 3-stacks of 6 and 18, load 2-stack of 24 and 3 fins | | | 0.2011 | 0.1680 | 0.1976 | 0.1715 | 53.3 | 281 | -6 | +13 |
| 14 | 3-stacks of 6 and 18, load 12, 12, 4 fins | | | 0.2148 | 0.1886 | 0.2308 | 0.1917 | 59.0 | 265 | -6 | +23 |
| 15 | 3-stacks of 6 and 18, load 36, 36, 3 fins | | | 0.1942 | 0.1680 | 0.2012 | 0.1716 | 46.9 | 301 | -6 | -1 |
| 16 | 3-stacks of 6 and 18, load 16, 16, 4 fins | | | 0.2061 | 0.1700 | 0.1991 | 0.1737 | 56.5 | 273 | -6 | +25 |
| 17 | trial 6 with a 150 pF decap | | | 0.2346 | 0.1729 | 0.1854 | 0.1677 | 62.9 | 222 | -6 | +43 |
| 18 | trial 10 with a 150 pF decap | | | 0.1901 | 0.1816 | 0.2224 | 0.1848 | 55.6 | 240 | -5 | +3 |
| 19 | trial 6 with 16-fin input units | | | 0.2570 | 0.1856 | 0.1876 | 0.1690 | 64.3 | 259 | +6 | +45 |
| 20 | trial 6 with a 0.7 mA bleed (70-fin units) | | | 0.2287 | 0.1677 | 0.1690 | 0.1679 | 55.4 | 196 | -24 | +70 |
| 21 | 3-stacks of 4 and 16 units (stage 2 at 4:1), load 12, 12, 6 fins | 0.1806 | 0.1606 | 0.2262 | 0.1684 | 0.1855 | 0.1593 | 51.2 | 264 | +5 | +30 |
| 22 | trial 21 with a 170 pF decap | 0.1786 | 0.1606 | 0.2257 | 0.1675 | 0.1855 | 0.1593 | 58.1 | 191 | +5 | +30 |
| 23 | 3-stacks of 4 and 12 units, load 12, 12, 6 fins | 0.1869 | 0.1708 | 0.2369 | 0.1766 | 0.2286 | 0.1659 | 60.0 | 229 | +23 | -5 |
| 24 | trial 23 with load 16, 16, 6 fins | 0.1816 | 0.1561 | 0.2269 | 0.1691 | 0.1986 | 0.1576 | 57.3 | 241 | +31 | -2 |
| 25 | trial 23 with load 12, 12, 8 fins | 0.1972 | 0.1636 | 0.2523 | 0.1868 | 0.2089 | 0.1713 | 60.6 | 227 | +32 | +6 |
| 26 | 3-stacks of 5 and 15 units, load 12, 12, 6 fins | 0.1862 | 0.1671 | 0.2359 | 0.1748 | 0.1972 | 0.1648 | 59.8 | 220 | +12 | +23 |
| 27 | trial 26 with load 16, 16, 6 fins | 0.1809 | 0.1534 | 0.2259 | 0.1675 | 0.1724 | 0.1562 | 57.3 | 229 | +11 | +26 |
| 28 | trial 26 with a 1.25 times tail (40 units) and a 160 pF decap | 0.1826 | 0.1839 | 0.2346 | 0.1773 | 0.2406 | 0.1814 | 62.9 | 189 | +13 | +9 |
| 29 | trial 26 with load 12, 12, 12, 6 fins | | | 0.2174 | 0.1844 | 0.2452 | | 58.4 | 467 | +5 | +3 |
| 30 | trial 26 with the input pair as 4-stacks of 8 units | | | 0.2329 | 0.1694 | 0.1893 | | 61.4 | 386 | +11 | +24 |
| 31 | trial 26 with load 12, 12, 3 fins | | | 0.2025 | 0.2230 | 0.3240 | | 58.6 | 430 | -15 | -15 |
| 32 | trial 26 with load 24, 24, 6 fins | | | 0.2144 | 0.1594 | 0.1499 | | 52.8 | 523 | +11 | +26 |
| 33 | trial 27 with a 150 pF decap | | 0.1534 | 0.2255 | 0.1668 | 0.1724 | | 60.7 | 192 | +11 | +26 |
| 34 | trial 26 with load 24, 24, 4 fins and a 180 pF decap | | 0.1557 | 0.1978 | 0.1487 | 0.1820 | | 60.3 | 165 | +12 | +4 |
| 35 | trial 26 with load 20, 20, 5 fins and a 160 pF decap | | 0.1508 | 0.2099 | 0.1558 | 0.1699 | | 59.7 | 185 | +11 | +18 |
| 36 | trial 32 with a 180 pF decap (chosen) | 0.1723 | 0.1403 | 0.2133 | 0.1576 | 0.1499 | 0.1473 | 60.9 | 163 | +11 | +26 |
| 37 | trial 36 with a 0.8 mA bleed (80-fin units) | 0.1704 | 0.1367 | 0.2097 | 0.1543 | 0.1376 | 0.1450 | 58.4 | 147 | -2 | +47 |
| 38 | trial 36 with a 0.6 mA bleed (60-fin units) | 0.1688 | 0.1347 | 0.2063 | 0.1515 | 0.1344 | 0.1431 | 55.3 | 125 | -16 | +66 |

What the trials show:

- n1 sits about 40 mV higher at ss_rc_low than at ff_hot_low at the top of the span, so the n1 diode's lift is bounded at once by the n1-side input stack at ff_hot_low and by Nldb at ss_rc_low. Six units a position leave the n1-side stack 6 mV short at ff_hot_low, four units leave Nldb 5 mV short at ss_rc_low, and five units leave 11 and 26 mV (trials 6, 23, 26 and 36).
- A wider load lowers its Vsg, so d1 rises, and its higher output resistance also lowers the supply figure at the bottom of the span at ff (trials 10, 11, 15 and 32). Its larger gates load d1, and the phase margin at the bottom of the span at ff falls to 52.8 deg with 24-fin units on 130 pF, which 180 pF brings back to 60.9 deg.
- Smaller load bottoms (3 or 4 fins) help the bottom of the span at ff most, but they lower d1 and the room of Nldb at ss_rc_low (trials 31 and 34, with 4 mV left in trial 34).
- A 2-stack load, a 4-stack input pair and 16-fin input units do not help. The smaller input units lower the tail, and at the bottom of the span the tail is already in triode at 25 to 50 mV, so its current and the pair's gm fall there (trial 19).
- More gain after the first stage raises the loop gain but not the rejection at the bottom of the span at ff (trials 21 and 22), because there the mirror load's injection is referred to the amplifier's input.

Trial 36 is taken. It keeps both input stacks, the tail and the load in saturation at the top of the span at every point, with at least 11 mV on the upper input devices and 26 mV on Nldb, and 60.9 deg of phase margin. Trial 34 reads lower at the bottom of the span at ff (0.1978 against 0.2133 %/%), but it leaves Nldb only 4 mV at ss_rc_low.

## Bleed

The bleed cannot fall with these margins. The n1 diode carries the pass current over the current chain's gain, so a smaller bleed lowers n1 with it. With 0.8 mA the n1-side input stack at ff_hot_low is 2 mV short of saturation at the top of the span and the phase margin at ff falls to 58.4 deg, and with 0.6 mA it is 16 mV short and the margin is 55.3 deg (trials 37 and 38). The bleed stays at 1 mA, so the IP's power is unchanged. The amplifier's currents are also unchanged, because the pair, the tail and the current chain keep their ratios.

## Outcome

The chosen circuit is in the schematic. Through the whole blocks bench at 1ce543a the crossings of doc/crossings.md read 0.1998 %/% at ss, -40 °C, 0.2165 at ff with the passives at 1.2, 0.1473 at tt, 105 °C, 0.665 V, and 0.1725 and 0.1715 at tt with the passives at 0.8 and 1.2, all under the 0.25 %/% limit. The 0.20 %/% aim is missed at ff with the passives at 1.2 and at the locked ff corner.

## The chosen circuit on the blocks bench

Each point ran `signoff sim signoff/riolock.toml blocks -j 1 --corner C --out build/signoff/NAME` at commit e4c8efa, with `--at temp=105 --at vdd=0.665` on tt for the last column, two runs at a time on a loaded machine (schematic; PLL rows from the model fitted to the same run, jitter an estimate). At ss and ff_hot_low the bench stopped in its spur deck after every other figure had printed ("the fundamental on vreg moves by 0.604 uV from period to period against 14.503 uV" at ss, and 4.719 against 5.400 uV at ff_hot_low), so signoff counts those two runs as not measured, and their figures below come from the bench's own log.

| Row | Limit | tt | ss | ff | ff_hot_low | ss_rc_low | tt, 105 °C, 0.665 V |
|---|---|---|---|---|---|---|---|
| supply_sensitivity (%/%) | at most 0.25 | 0.1723 | 0.1403 | 0.2133 | 0.1576 | 0.1499 | 0.1473 |
| worst supply point | | band 7, 10 %, 100 MHz | band 0, 90 %, DC | band 0, 10 %, 100 MHz | band 0, 10 %, 100 MHz | band 0, 90 %, DC | band 0, 10 %, 100 MHz |
| supply figure at the top of the lock window (%/%) | | 0.093 | 0.117 | 0.084 | 0.112 | 0.138 | 0.115 |
| supply step (%/%) | | 0.1430 | 0.0780 | 0.1876 | 0.1382 | 0.1115 | 0.1272 |
| reg_phase_margin (deg) | at least 50 | 69.4 | 75.7 | 60.9 | 66.0 | 68.7 | 71.5 |
| reg_bandwidth (MHz) | at least 100 | 272.7 | 163.2 | 502.6 | 351.5 | 356.2 | 222.6 |
| bandwidth at 50 and 90 % of the span, band 0 (MHz) | | 380, 273 | 230, 163 | 662, 503 | 570, 352 | 492, 388 | 349, 223 |
| DC loop gain at 10, 50, 90 % of the span, band 0 | | 66.9, 38.5, 19.4 | 64.7, 44.3, 20.9 | 65.6, 32.7, 18.1 | 59.2, 39.3, 17.4 | 61.0, 50.4, 26.8 | 62.1, 41.2, 18.4 |
| pll_bw_low, pll_bw_high (MHz) | 12 to 35 | 15.36, 21.86 | 14.95, 18.79 | 14.58, 25.85 | 14.84, 19.02 | 14.47, 17.46 | 15.09, 19.23 |
| pll_phase_margin (deg) | at least 50 | 61.6 | 62.7 | 55.8 | 55.7 | 55.0 | 61.8 |
| jitter (ps) | at most 5 | 3.04 | 2.88 | 3.25 | 2.94 | 2.84 | 3.01 |
| ref_spur (dBc) | at most -35 | -82.4 | stopped | -84.6 | stopped | -65.2 | -64.8 |
| active_area (um2) | reported | 17235 | | 17235 | | 17235 | 17235 |
| CPU of the bench (s) | | 403 | 441 | 552 | 420 | 469 | 364 |

On the old regulator the same rows read 0.1880, 0.2390, 0.2036, 0.2563, 0.2882 and 0.2541 %/% for supply_sensitivity, and 68.5, 75.0, 59.8, 65.1, 67.9 and 70.7 deg of phase margin with 226, 145, 382, 237, 471 and 166 MHz of bandwidth (the blocks runs behind doc/crossings.md and R38, and trial 0 at tt, 105 °C, 0.665 V). The DC loop gain at the top of the span was 9.7 at ff_hot_low and 10.8 at tt, 105 °C, 0.665 V. The bandwidth at 90 % of the span now lies within 0.62 to 0.79 of its value at the middle of the span, where it was 0.33 to 0.41 at ff_hot_low and tt, 105 °C, 0.665 V. Against the clean-clone CI run at 82ba5c6 at tt, ss and ff, the band rows, the PLL bandwidth and the cold start move by less than 1 %, the PLL's phase margin falls by 0.6 to 1.6 deg, because the larger decap slows the regulator inside the loop, and the jitter estimate rises by 0.08 to 0.11 ps. The crossing runs of doc/crossings.md predate the PFD's rebuilt reset path, so their PLL rows are not compared. The spur at ss, read from the unsettled deck's fundamental of 14.5 uV, would be about -70 dBc. The spur deck's settling is a fault of the deck (R41), and the larger decap moves the point at which it settles.

The three window runs cost 10 to 13 CPU-s a corner.

### Other crossings

The four other crossings of doc/crossings.md ran only on the regulator's .ac, in the way of the trials (stand-ins and ring figures from `blocks.measure_blocks` on the old regulator at that crossing), not through the blocks bench.

| Crossing | Old regulator (%/%) | Chosen circuit (%/%) | Worst point, chosen | Phase margin (deg) | Bandwidth (MHz) | Least input-stack margin (mV) |
|---|---|---|---|---|---|---|
| ss, -40 °C | 0.1902 | 0.1998 | band 7, 10 %, 100 MHz | 74.5 | 208 | +36 |
| ff, passives at 1.2 | 0.2102 | 0.2220 | band 7, 10 %, 100 MHz | 69.4 | 217 | +7 |
| tt, passives at 0.8 | 0.1807 | 0.1725 | band 7, 10 %, 100 MHz | 65.7 | 468 | +47 |
| tt, passives at 1.2 | 0.2129 | 0.1715 | band 7, 10 %, 100 MHz | 72.4 | 172 | +6 |

The old regulator's figures agree with doc/crossings.md. At the bottom of the span in band 7 the chosen circuit reads 0.01 %/% higher at ss, -40 °C and at ff with the passives at 1.2, which misses the 0.20 %/% aim there and at ff (0.2133), while every point stays under the 0.25 %/% limit.

### Under mismatch

The regulator rows of the mismatch bench ran over seeds 1 to 10 with a script outside the repository that repeats the bench's nominal die (pump sweep, band-0 ring at 10 %, vmid and 90 %, stand-ins, the regulator at vmid for the nodeset) and then calls `blocks.regulator` on each die's netlist from `bench_mismatch.die_netlist`, as `measure_die` does. reg_pm and reg_bw are each die's least figure at 10 and 90 % of the span. The old regulator, run the same way, gives back the bench's worst-of-ten figures at ss and ff (73.2 deg and 104.8 MHz at ss, 54.7 deg and 245.7 MHz at ff).

| Corner | reg_pm worst (deg) | mean | sample sd | mean - 3 sd | reg_bw worst (MHz) | mean | sample sd | mean - 3 sd |
|---|---|---|---|---|---|---|---|---|
| tt | 65.8 (seed 5) | 69.35 | 2.09 | 63.1 | 212.3 (seed 8) | 283.80 | 44.01 | 151.8 |
| ss | 73.6 (seed 5) | 75.68 | 1.20 | 72.1 | 132.0 (seed 8) | 166.96 | 20.53 | 105.4 |
| ff | 55.4 (seed 5) | 60.75 | 3.31 | 50.8 | 383.1 (seed 8) | 530.08 | 85.25 | 274.3 |
| ff_hot_low | 62.7 (seed 5) | 66.00 | 1.85 | 60.5 | 267.7 (seed 8) | 365.23 | 58.93 | 188.4 |
| ss_rc_low | 69.2 (seed 5) | 71.52 | 1.33 | 67.5 | 320.0 (seed 2) | 353.53 | 24.75 | 279.3 |
| ss, old regulator | 73.2 (seed 3) | 75.27 | 1.27 | 71.5 | 104.8 (seed 8) | 151.97 | 29.72 | 62.8 |
| ff, old regulator | 54.7 (seed 3) | 60.16 | 3.77 | 48.8 | 245.7 (seed 8) | 411.04 | 114.01 | 69.0 |

Every die meets both rows, and so does the mean less three deviations, but with little to spare at ff (50.8 deg) and at ss (105.4 MHz). The spread comes from the current chain's gain: the tail and bleed against their reference (32 units each), the n1 diode against stage 2 (15 and 45 instances) and the pass device against its diode (24 gate units), and it sets the crossover of each die. The n1 diode cannot take more units, since a lower current density drops n1 (a 4-stack of 10 units a position left the n1-side stack 25 mV short at ff_hot_low), so a further gain in these rows needs more units in the tail, bleed and reference, or in the pass device and its diode.

## Earlier trials

These six trials were run before the change, in the same way, on the circuits at 94e18a3 (supply figures at band 0 and 90 % of the span, except ff at 10 % and 100 MHz). Trial 6 then ran through the whole blocks bench at eight points and met every row with at most 0.2352 %/%, but it left the n1-side input stack in triode at ff_hot_low and 0.015 %/% of margin at the bottom of the span at ff.

| Trial | Change | ff, 105 °C, 0.665 V | ss, passives at 0.8 | ss | ff | ff phase margin (deg) | ss bandwidth (MHz) |
|---|---|---|---|---|---|---|---|
| 1 | pass device 64 units instead of 48 | 0.2908 | 0.2744 | 0.2480 | 0.1997 | 43.7 | 119 |
| 2 | input pair as 2-stacks | 0.3243 | 0.3526 | 0.2941 | 0.2243 | 58.7 | 126 |
| 3 | n1 diode and stage 2 as 3-stacks of 6 and 18 units | 0.2266 | 0.3030 | 0.2253 | 0.2020 | 58.5 | 204 |
| 4 | load bottoms 12 fins instead of 3 | 0.1798 | 0.1564 | 0.1701 | 0.2718 | 61.5 | 142 |
| 5 | load bottoms 6 fins | 0.1915 | 0.1775 | 0.1806 | 0.2363 | 60.7 | 144 |
| 6 | trials 3 and 5 together | 0.1637 | 0.1854 | 0.1674 | 0.2351 | 59.6 | 203 |
