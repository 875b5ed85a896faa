# Start current limit in the regulator

An enable draws 8 to 21 mA for a few nanoseconds, because the error amplifier saturates while vreg is far below vctrl and the pass device then charges the 180 pF decap at full drive. The aim is a start whose supply peak stays under 3 mA at every locked corner, with the regulator unchanged in normal operation. The circuit below met the aim at tt and ss and was withdrawn, because it moved the regulator's rows and stopped the blocks bench at ff. The schematic is still the one of 1ce543a.

## The circuit tried

Commit ef44efe added 31 devices to xschem/regulator.sch, all of them off once the start has ended. A latch (run) is cleared while enable is low. Until it is set, a follower holds the gate of stage 2 (a new net, n1s) at the level of a one-unit replica of the n1 diode, which bounds stage 2 and so the pass current, and the bleed's gate is held at vss. The latch is set once vreg is up and n1 has fallen below the clamp level, that is once the amplifier has balanced. It then joins n1 to n1s through a transmission gate, joins the bleed's gate to ibias_reg through a slow switch and cuts the replica's current.

| Group | Devices (fins) | Job |
|---|---|---|
| vctrl discharge | Ndis, Ndis2 (3, 3), gates on enable_b | drains C1 through the filter resistor while enable is low |
| Start latch | Nrst (2), Npa, Na, Npb, Nb (1 each), Nset1, Nset2 (6, 6) | run is low from enable low until vreg is up (Nset1) and n1 is below the clamp (Nset2) |
| Release detector | Npdet, Ndet (1, 1), Npx (9) over a 3-stack of 1-fin devices | a copy of the follower with its source on n1, read by an inverter that switches near 0.46 V |
| Stage 2 gate | Nfol (1), Npd (1), Ntg (4), Nptg (6) | follower at start, transmission gate once running |
| Clamp replica | Nmir, Nppd, Npref, Nrf (5 each), Nmsw (2), Nrd 3-stack (1 each) | 1.6 uA through one unit a level of the n1 diode, so stage 2 carries at most 15 times that |
| Bleed gate | Nbgoff (1), Nbgsw 3-stack (1 each) | bleed off at start, joined to ibias_reg over a few ns once running |

The devices added 0.585 um2 of the area count (17235.90 to 17236.49 um2), so the printed active_area_um2 stayed at 17236.

Two earlier forms did not work. With the bleed on during the start, the pass limit had to sit at least 1.3 times the settled pass current for the latch to see the amplifier balance, because near the limit the follower stays in its soft region and leaves vreg a few mV short, and at ff that put the peak above 3 mA. A detector made of a plain inverter on n1 could not tell a balanced amplifier from a clamped one, because the follower holds n1 up to 50 mV above n1s at balance.

## Figures

All figures come from the schematic, `python3 -m riolock.bench_blocks --corner C` on the tree of each commit, on a machine shared with other simulations. The peaks are cold_start_peak_ma and restart_peak_ma, and "settled" is the restart deck's mean supply over its last 10 ns.

| Corner | Cold start peak (mA), 1ce543a | Restart peak (mA), 1ce543a | Settled (mA), 1ce543a | Cold start peak (mA), ef44efe | Restart peak (mA), ef44efe | Settled (mA), ef44efe |
|---|---|---|---|---|---|---|
| tt | 13.69 | 13.80 | 2.13 | 2.44 | 2.24 | 1.87 |
| ss | 9.00 | 9.32 | 2.01 | 2.26 | 2.03 | 1.84 |
| ff | 20.41 | 20.47 | 2.48 | stopped | stopped | |
| ff_hot_low | 14.38 | 14.52 | 3.20 | | | |
| ss_rc_low | 8.22 | 9.56 | 2.96 | | | |

At ef44efe the restart deck's 60 ns ended before the bleed had fully come on, so its settled figure reads low and a late peak as the bleed arrives would be missed. A deck that watches a limited start must run until the latch has set, about 20 to 50 ns after enable on a deck of the bias, pump, filter and regulator with a stand-in of 59 fins from 0.02 V.

The regulator's rows moved by more than the bench's noise:

| Figure | tt, 1ce543a | tt, ef44efe | ss, 1ce543a | ss, ef44efe |
|---|---|---|---|---|
| reg_pm_deg | 69.4 | 72.0 | 75.7 | 78.5 |
| reg_bw_mhz | 272.7 | 254.0 | 163.2 | 151.0 |
| reg_step_unsettled_pct | 0.00 | 0.09 | 0.00 | 0.41 |
| supply_sens_pct | 0.1723 | 0.1827 | 0.1403 | 0.1485 |
| rj_ps | 3.07 | 3.26 | 2.95 | 3.16 |
| control span (V) | 0.268 to 0.558 | 0.268 to 0.558 | 0.244 to 0.508 | 0.244 to 0.508 |
| vreg within 20 mV of vctrl (V) | 0.186 to 0.646 | 0.186 to 0.646 | 0.162 to 0.608 | 0.162 to 0.608 |
| active_area_um2 | 17236 | 17236 | 17236 | 17236 |
| cpu_s | 563 | 607 | 438 | 630 |

The bleed's gate is the cause. Through the 3-stack switch it is no longer held by the Nref diode above a few tens of MHz, so vreg couples into it through the bleed's 3200 fins of gate, which lowers the loop's bandwidth, adds a tail of several ns to the 10 mV step, moves the supply rejection's cancellation and lets the switch's own noise reach vreg. The stage 2 transmission gate costs less. `riolock.blocks.regulator` on the band 3 stand-ins of the tt blocks run gave the least phase margin and bandwidth over 10, 50 and 90 % of the span as 69.5 deg and 273 MHz on 1ce543a, 72.0 deg and 254 MHz on ef44efe, and 68.8 deg and 277 MHz on ef44efe with the bleed's gate moved back to ibias_reg, so the gate alone takes about 0.7 deg of margin.

At ff the bench stopped in its first regulator deck (cpu_s 109): the DC sweep of vctrl failed at 0.058 V with "timestep too small" after gmin and source stepping. The latch is bistable wherever its set path is off, which covers every vctrl below the amplifier's threshold, and the sweep's Newton steps flip it. Forcing run high, or removing the latch, let the same deck converge, while moving the bleed gate back to ibias_reg did not.

## What bounds any fix

The settled supply at ff_hot_low is 3.20 mA at 1ce543a, and 2.96 mA at ss_rc_low, of which the bleed is 1.85 mA at 105 °C (an operating point with 0.38 V on vctrl). A start's peak is never below its settled current, so no start can peak under 3 mA at ff_hot_low while the bleed and the ring's stand-in draw what they do there. At the other corners a limit must act only on the start, since the pass current needed at the top of the tracking span is higher than the start budget, and it must leave the bleed's gate on ibias_reg. A start state that is held by a latch must also leave a unique DC solution, for example by clearing the latch while the amplifier is asleep, so that every DC sweep of the benches finds the running state.
