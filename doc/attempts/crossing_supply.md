# Regulator supply rejection at the crossings

At ff, 105 °C, 0.665 V and at ss with the passives at 0.8, supply_sensitivity is worst at DC in band 0 at 90 % of the span, and there the regulator passes 0.0994 and 0.0963 of a vdd change to vreg. The ring's own figures barely differ from the locked corners (sv 3.67 and 4.26 /V against 4.13 /V at ss), so the excess comes from the regulator alone.

## Cause

The DC rejection is the open-loop path from vdd to vreg divided by one plus the DC loop gain. Both parts worsen at the top of the span, because there the error amplifier's input stacks run out of drain room. The tail follows vctrl up to 0.17 to 0.22 V, while the stacks' drains stay where the loads hold them: n1 at the NMOS diode's 0.32 to 0.36 V, and d1 at vdd less the PMOS diode's drop, which leaves 0.31 to 0.36 V on a 0.665 V supply. The stack on the d1 side then has 0.13 V across it. The pass device also runs with only 0.18 V from source to drain, and its gm/gds falls from 23 to 11.

| Point (band 0) | DC loop gain, 10 / 50 / 90 % | Open-loop vdd to vreg at 90 % | d1, n1, tail at 90 % (V) | DC vreg/vdd at 90 % |
|---|---|---|---|---|
| ff, 105 °C, 0.665 V | 61.0 / 37.1 / 9.7 | 1.06 | 0.355, 0.323, 0.225 | 0.0994 |
| ss, passives at 0.8 | 63.1 / 52.2 / 25.4 | 2.54 | 0.308, 0.355, 0.174 | 0.0963 |
| ss (locked) | 66.5 / 43.4 / 14.4 | 1.18 | 0.353, 0.332, 0.216 | 0.0765 |
| ff (locked) | 68.5 / 33.5 / 11.4 | 0.72 | 0.395, 0.358, 0.289 | 0.0576 |

At ff, 105 °C, 0.665 V the loop gain at the top is the lowest of all points. At ss with the passives at 0.8 the loop gain holds, but the open-loop supply gain doubles. The bias cell's current is set by RCORE, which scales with r_scale, so there the tail and the d1 diode carry 25 % more current, d1 falls to 0.31 V, and the d1-side stack's output conductance turns the vdd-following d1 into current that the 1.19 mirror hands on to n1. Widening the bottom device of the PMOS load, the last trial below, halves that supply gain without changing the loop gain, which confirms the path.

## How the trials were run

Each trial is a copy of xschem/regulator.sch, netlisted with riolock.netlist and merged as the blocks bench merges it. It runs in blocks.regulator at the three span points of the worst band, with the bench's own stand-ins and vctrl taken from the regulator decks of the blocks runs behind doc/crossings.md (the crossings at 619fa1f, the locked corners with the figures of fcfb6d8). The same run with xschem/regulator.sch as it is at 94e18a3 gives back every printed regulator figure of those runs. The supply figure is the row's own formula, (sv |vreg/vdd| + |svdd|) vdd up to 100 MHz, taken only at the point that was worst in the bench run. sv and svdd there were solved from that run's supply_sens_pct and supply_step_model_pct. The phase margin and bandwidth are the least over the three span points. Nothing else of the blocks bench was run on a trial, and no schematic was changed.

## Trials

| Trial | Change | ff, 105 °C, 0.665 V | ss, passives at 0.8 | ss | ff | ff phase margin (deg) | ss bandwidth (MHz) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 0 | none | 0.0994, 0.2563 | 0.0963, 0.2882 | 0.0765, 0.2390 | 0.0142, 0.2036 | 59.8 | 145 |
| 1 | pass device 64 units instead of 48 (80x the diode), for drain room | 0.1136, 0.2908 | 0.0914, 0.2744 | 0.0798, 0.2480 | 0.0136, 0.1997 | 43.7 | 119 |
| 2 | input pair as 2-stacks (middle position removed) | 0.1273, 0.3243 | 0.1190, 0.3526 | 0.0966, 0.2941 | 0.0158, 0.2243 | 58.7 | 126 |
| 3 | n1 diode and stage 2 as 3-stacks (6 and 18 one-fin units added in the middle), which lifts n1 | 0.0873, 0.2266 | 0.1015, 0.3030 | 0.0716, 0.2253 | 0.0140, 0.2020 | 58.5 | 204 |
| 4 | bottom devices of the PMOS load (Nlda3, Nldb3) 12 fins instead of 3, which lifts d1 | 0.0681, 0.1798 | 0.0498, 0.1564 | 0.0514, 0.1701 | 0.0193, 0.2718 | 61.5 | 142 |
| 5 | the same with 6 fins | 0.0729, 0.1915 | 0.0572, 0.1775 | 0.0553, 0.1806 | 0.0166, 0.2363 | 60.7 | 144 |
| 6 | trials 3 and 5 together | 0.0615, 0.1637 | 0.0600, 0.1854 | 0.0505, 0.1674 | 0.0165, 0.2351 | 59.6 | 203 |

Each point gives DC vreg/vdd at band 0 and 90 % of the span, then supply_sensitivity in %/%. At ff the worst point is band 0 at 10 % of the span and 100 MHz, so its first figure is the DC rejection there. The limits are 0.25 %/%, 50 deg and 100 MHz.

A larger pass device (trial 1) lowers its overdrive, but it also lowers the diode's current and with it n1, so the loop gain at the top falls further (9.7 to 6.6 at ff, 105 °C, 0.665 V) and the phase margin at ff drops to 43.7 deg. The 2-stack input pair (trial 2) loses more output resistance than it gains in drain room. Lifting n1 (trial 3) raises the loop gain at the top to 15.4 and 19.3 at ff, 105 °C, 0.665 V and at ss, but it leaves the d1 path open, so ss with the passives at 0.8 gets worse.

Lifting d1 (trials 4 and 5) closes the supply path at the top, but it costs rejection at the bottom of the span, where the 3-fin devices' degeneration was chosen for it. With 12 fins the locked ff corner fails at 0.2718 %/%. Trials 5 and 6 were also run at the other crossings and at tt.

| Point | Worst point in the bench run | Trial 0 | Trial 5 | Trial 6 |
|---|---|---|---|---|
| tt | band 0, 90 %, DC | 0.1880 | 0.1536 | 0.1378 |
| ss, -40 °C | band 7, 10 %, 100 MHz | 0.1902 | 0.2133 | 0.2115 |
| ff, passives at 1.2 | band 7, 10 %, 100 MHz | 0.2102 | 0.2396 | 0.2388 |
| tt, passives at 0.8 | band 0, 90 %, DC | 0.1807 | 0.1373 | 0.1304 |
| tt, passives at 1.2 | band 0, 90 %, DC | 0.2129 | 0.1822 | 0.1518 |

The least regulator bandwidth at tt with the passives at 1.2 rises from 122 to 205 MHz with trial 6 and stays at 121 MHz with trial 5. The least phase margin over these points is 64.4 deg (trial 6, tt with the passives at 0.8).

## Trial 6 on the blocks bench

Trial 6 was then run through the whole blocks bench, outside signoff, with the leaf netlists of build/spice at 9a18d7f and the trial's regulator in place of their own. Each run used the header of the signoff run folder of its crossing and was started as follows, with NAME, CORNER and VDD set for the point. The locked corners used the header of riolock.sim.header.

```
SIGNOFF_DIR=build/xsupply/bench/run_NAME SIGNOFF_HEADER=build/xsupply/bench/header_NAME.spice \
SIGNOFF_NETLIST=build/xsupply/bench/netlist_v6.spice SIGNOFF_VDD=VDD SIGNOFF_CORNER=CORNER \
python3 -m riolock.bench_blocks
```

| Row | Limit | ff, 105 °C, 0.665 V | ss, passives at 0.8 | ff, passives at 1.2 | ff | tt | ss | ss, -40 °C | tt, passives at 1.2 |
|---|---|---|---|---|---|---|---|---|---|
| supply_sensitivity (%/%) | at most 0.25 | 0.1737 | 0.1854 | 0.2335 | 0.2352 | 0.1858 | 0.1674 | 0.2115 | 0.1847 |
| worst supply point | | band 0, 10 %, 100 MHz | band 0, 90 %, DC | band 0, 10 %, 100 MHz | band 0, 10 %, 100 MHz | band 7, 10 %, 100 MHz | band 0, 90 %, DC | band 7, 10 %, 100 MHz | band 7, 10 %, 100 MHz |
| supply step (%/%) | | 0.1595 | 0.1454 | 0.2099 | 0.2162 | 0.1637 | 0.1030 | 0.1856 | 0.1619 |
| reg_phase_margin (deg) | at least 50 | 64.7 | 67.7 | 68.4 | 59.6 | 68.2 | 74.7 | 73.6 | 71.3 |
| reg_bandwidth (MHz) | at least 100 | 403.2 | 494.9 | 208.3 | 622.7 | 337.3 | 202.4 | 286.7 | 204.2 |
| pll_bw_high (MHz) | at most 35 | 20.47 | 18.82 | 31.58 | 28.44 | 23.68 | 20.42 | 25.36 | 24.93 |
| jitter (ps) | at most 5 | 2.79 | 2.70 | 3.69 | 3.44 | 2.89 | 2.74 | 2.88 | 2.97 |
| ref_spur (dBc) | at most -35 | -61.9 | -65.6 | -75.1 | -73.1 | -75.4 | -70.2 | -77.6 | -77.5 |
| CPU of the bench (s) | | 368 | 397 | 439 | 541 | 405 | 410 | 473 | 421 |

At ff, 105 °C, 0.665 V, at tt and at tt with the passives at 1.2 the worst point moved to the bottom of the span, as the regulator runs above suggested. The ff crossing with the passives at 1.2 ran through its spur deck this time, where the bench on the present regulator stopped. Every row of the specification's table in these runs is within its limit. The regulator's bandwidth rises with the 3-stacks (403 against 237 MHz at ff, 105 °C, 0.665 V, and 623 against 382 MHz at ff), and the band, PLL, jitter and spur rows stay within 6 % of the figures in doc/crossings.md.

## Proposal

Trial 6 is worth taking. On the blocks bench it meets every row at tt, ss and ff and at five of the six crossings, with supply_sensitivity at most 0.2352 %/%, and the ff crossing with the passives at 1.2 now runs through. It adds 24 one-fin NMOS units (6 in the n1 diode, 18 in stage 2) and 105 PMOS fins in the load's bottom devices (35 units from 3 to 6 fins), 13899 against 13898 um2 of active area in the bench's count. Trial 5 alone is the smaller change, but the regulator runs above give it less margin at most points (not at ss with the passives at 0.8, 0.1775 against 0.1854 %/%) and no gain in bandwidth.

Either trial moves the margin from the top of the span to the bottom, where about 0.015 %/% is left at ff and at ff with the passives at 1.2. Before the change is taken, note what has not been run. The crossing at tt with the passives at 0.8 was not run through the blocks bench on the trial, only through the regulator runs above (0.1304 %/%). The wider bottom devices weaken the degeneration that keeps the PMOS load's offset down, so the regulator offset must be read again on the mismatch bench, and the loop and buffer benches have not run on it.
