Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, again after the first closed loop and again before the model and logic were built. Each finding below is a failing case worked through the plan or a run, with the fix taken and the test or run that covers it. The last column says plainly whether that test or run exists and what it gave. A second reading of the plan added the cases S1 to S5. Runs of the blocks with the specification's mismatch added R27 to R31, and a review of their repair plan R32 to R36. A review of the landed design over the stated ranges added R37 to R42, and a review of the population margins and of the noise, power and area plan R47 to R61. Figures name the bench that made them in the signoff run of the commit that carries this table. The rows R47 to R61 name their own runs: the CI run at 9cba6b2, the runs over thirty dies (doc/population.md), the regulator population (doc/attempts/regulator_population.md) and the step comparison (doc/step_size.md), the last three on a shared machine.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - R1
     - With C1/C2 = 30 the filter gives at most 70 deg, so the loop margin falls to 48 deg at 28 MHz once the sampling delay and the regulator pole are counted.
     - Serious
     - C1/C2 of 100 (32 pF and 320 fF with R = 1 kohm), design window 14 to 28 MHz, regulator bandwidth of 200 MHz or more.
     - pll_phase_margin in the blocks bench, over every band at 10, 50 and 90 % of the span (N cancels at lock). Met: least margin 61.1, 62.7 and 54.2 deg at tt, ss and ff (model fitted to the corner's block runs, signoff sim at abfa985). The regulator's bandwidth is 182 MHz at ss, under the 200 MHz design target but above the 100 MHz row.
   * - R2
     - fc is proportional to Icp R Sv, and Sv moves about 2x over the span and 1.6x over corners, so fc spans more than 12 to 35 MHz.
     - Serious
     - Pump current set from vctrl through a replica of the ring's NMOS stack, across a resistor that scales with r_scale, so Icp R does not move with r_scale.
     - Built in xschem/charge_pump.sch. pll_bw_low and pll_bw_high in the blocks bench: 16.56 to 23.08, 16.10 to 19.92 and 16.03 to 27.81 MHz at tt, ss and ff (signoff sim at abfa985). Met.
   * - R3
     - One count at vmid can leave the chosen band a whole step from the target, so vctrl rails.
     - Serious
     - After the search, release hold, settle, and step the band toward the window while vctrl is outside it (vctrl_monitor). Design overlap 40 %.
     - Logic bench case with the target 0.9 of a band step above a band: the search stops one band low and the check steps once (passes, stated parameters). make monitor-offset at 20 seeds of 15 mV sigma on every device: every comparator trips at tt, ss and ff, worst offset 7.8 mV (ss), sigma 2.7 to 3.1 mV (doc/monitor.md).
   * - R4
     - End bands misjudged from counts at vmid, either failing legal targets or handing a railed loop to the lock detector.
     - Serious
     - Search failure only after settling, at band 0 below vlow or band 7 above vhigh.
     - Logic bench cases for targets reachable only in band 0 and only in band 7, and for a target outside every band, which ends in search failed with lock low. All pass.
   * - R5
     - A loop railed 0.25 % off counts 32 in most windows and is declared locked, and a wrapping counter reads 96 as 32.
     - Serious
     - Lock needs 128 cycles with no wide pulse, vctrl in the window and a running count within one. Counters saturate.
     - Logic bench case with the loop held 0.25 % slow: never locks in 8 us. Passes.
   * - R6
     - The regulator .ac at the ring's DC point sees 0.35 of the running current and the wrong conductance.
     - Serious
     - Load the .ac with kit devices biased to the running ring's current and conductance, taken by transient at two vreg values, and check against a step on the running ring.
     - Blocks bench: regulator .ac at 10, 50 and 90 % of the span in bands 0, 3 and 7 on stand-ins fitted to the running ring, and the step on the running ring at the least-margin point. reg_phase_margin and reg_bandwidth met at every corner.
   * - R7
     - The ring's current changes 4 to 10x over the span and bands, so the regulator cannot hold both bandwidth and margin.
     - Serious
     - Constant bleed current on vreg holds the pass current within 3:1.
     - The running ring's current changes 3.3 to 4.5 times over the span and hardly with the band. With the 1 mA bleed the regulator holds 60.9 to 76.4 deg and 182 to 557 MHz over the nine points (blocks bench).
   * - R8
     - Detector offset of 28 mV sigma gives 4 % duty per sigma against vdd/2.
     - Serious
     - Compare the averages of out and its complement after the last stage, with each detector device built from 16 unit instances.
     - Buffer bench, ten seeds at 2.4 and 3.2 GHz at every corner. With 16 units one die kept a 31 mV offset and 52.0 % duty at tt, so each detector device is now 32 unit instances, and the bias mirrors are 16 units each after one die hung at ff. Worst duty 49.24, 50.75 and 49.06 % at tt, ss and ff (signoff sim at 236c180).
   * - R9
     - A divide-select write while locked moves the target by a third and passes through the refused S = 3.
     - Minor
     - Shadow register applied only while hold is high, and a write starts a search.
     - Logic bench cases for a write while locked and a write of S = 3. Both pass.
   * - R10
     - The divide-by-four runs on the reference, so reset from clk_ctl never releases it.
     - Minor
     - A reset synchroniser of its own on the reference.
     - Icarus reset test: no unknown output after reset. tests/test_logic.py shows that a copy without that reset fails it.
   * - R11
     - The plan's benches need about 190 CPU minutes, and a 30-minute loop run sits at signoff's default limit.
     - Minor
     - Each bench prints its CPU time, and the loop bench has its own limit.
     - Each bench prints cpu_s, and CI prints the CPU of the whole signoff run. The loop bench takes 1386, 1672 and 1378 s of CPU at tt, ss and ff (signoff sim at abfa985, limit minutes = 90), so ss is over the 25 CPU-minutes planned (pending loop_cpu).
   * - R12
     - Pump and resistor noise is 1.9 ps at 20 uA, not 1.0 ps.
     - Minor
     - Icp of 40 uA or more, ring and regulator each budgeted at 2.0 ps.
     - The tracking pump gives 50.6, 38.2 and 68.6 uA at the middle of the span at tt, ss and ff. Blocks bench jitter estimate (signoff sim at 236c180): 3.06, 2.91 and 3.23 ps at tt, ss and ff, worst at N = 6 in band 7. Pump 0.70 to 0.74 ps and resistor 1.74 to 2.01 ps, so pump and resistor together take 1.9 to 2.1 ps against their 1.5 ps share. The regulator takes 1.95 to 2.31 ps and the ring 0.74 to 1.03 ps.
   * - R13
     - The regulator's step on the running ring settles with a 20 ns tail from a pole-zero pair near 10 MHz, inside the loop bandwidth.
     - Serious
     - The 8 kohm and 2 pF lag network at n1 is removed. n1 ends in an NMOS diode that stage 2 mirrors, so the decap pole is the only slow one.
     - Blocks bench: a 10 mV step on the running ring at band 0, 10 % of the span, watched 100 ns. Under 0.01 % of the step is unsettled 10 ns after it at every corner. Tuning is read on an ideal vreg and mapped through the regulator's static tracking, and the whole regulated ring agrees within 0.07 % after 100 ns (tune_check_pct).
   * - R14
     - The lock figures were read in the tail of a run that had not settled.
     - Serious
     - Each segment runs at least five time constants of the slowest closed-loop pole, and its last eight errors must lie within 2 ps of their mean with a drift under 0.5 ps. A run that has not settled prints its figures and exits non-zero.
     - Loop bench at every corner (signoff sim at abfa985). Every segment settled at tt, ss and ff. lock_phase 10.40, 8.56 and 9.08 ps and lock_freq 13.5, 12.6 and 16.2 ppm at tt, ss and ff. Met.
   * - R15
     - The phase step was also a frequency step, worst at ss, because the run started away from lock.
     - Serious
     - The loop starts from the state of a settled open-loop run, with vctrl corrected so that the open loop runs at 3.2 GHz. The reference then holds the lock point for two windows before the phase step.
     - Loop bench: the first cycle moves vctrl by 0.005, 0.012 and -0.008 mV at tt, ss and ff (signoff sim at abfa985). The shift of the old run was the pump's answer to a start 200 ps away from lock, and the slow drift after it was the regulator tail of R13. A probe run of two cycles now places the first reference edge at the static error that the PFD run gives, since the divider's delay into the PFD moves with the corner.
   * - R16
     - The 1 ps loop deck costs 33 CPU-minutes for 100 ns.
     - Serious
     - Each deck's maximum step is chosen from a comparison with a 1 ps run, recorded in doc/step_size.md and doc/step_size_loop.md.
     - The ring decks run at T/200 between 1 and 3 ps, the loop deck at 3 ps (phase trajectory within 0.70 ps and period within 0.0181 % of the 1 ps run, tt, loop deck of commit efaa198). Any deck that the kit stops at its step runs again at half the step.
   * - R17
     - Figures in the docs came from runs that no bench makes.
     - Minor
     - Every figure names a run that the repository makes.
     - README figures come from the blocks, loop and logic benches and from make targets, each naming its run. The monitor's offset comes from make monitor-offset at 20 fixed seeds.
   * - R18
     - The blocks bench's first run list cost about twenty times its budget.
     - Serious
     - Supply rejection from the regulator's .ac on the running ring's load and the ring's measured sensitivities, checked by a 1 % supply step. The sine sweep becomes a make target.
     - supply_sensitivity met at every corner (0.171, 0.192 and 0.209 %/%). The blocks bench takes 419, 484 and 591 s of CPU at tt, ss and ff against 480 (signoff sim at abfa985, pending blocks_cpu). make ripple at tt (doc/ripple.md): worst 0.1629 %/% at band 0, 10 % of the span, 100 MHz, every point under its .ac prediction. 1 MHz at bands 3 and 7 and the ss and ff corners are not run (pending ripple_sweep).
   * - R19
     - Three settled segments do not fit the loop's budget, and the two-run form would void the agreement rows.
     - Serious
     - Both steps stay on transistors in one run that starts settled from the open-loop state.
     - Both steps on transistors in one 3 ps run per corner (phase within 0.70 ps of a 1 ps run at tt). The loop deck holds the loop's blocks only, and the model's parameters come from runs of the lock band alone. The whole bench takes 23.1, 27.9 and 23.0 CPU-minutes at tt, ss and ff against 25 planned (pending loop_cpu for ss, whose 35 ns slowest pole sets 177.5 ns segments).
   * - R20
     - The CPU total with the faults exceeds the budget.
     - Serious
     - A CPU table in the plan, and each bench prints its CPU time.
     - CI prints the CPU of the whole signoff run. Under signoff sim at abfa985 the blocks and loop benches take 1494 and 4436 s over three corners, about 100 CPU-minutes with the logic bench, within the 160 planned. ss and ff are over the per-bench figures (pending loop_cpu, blocks_cpu).
   * - R21
     - A settling-time agreement figure jumps where the overshoot is near 10 %.
     - Serious
     - Whole trajectories are compared edge by edge: the largest of the greatest difference as a share of the step, the overshoot error and the first zero-crossing error.
     - riolock.model.trajectory_error with tests of known answers, each step taken from the settled window before it. model_phase_step 13.11, 12.96 and 9.33 % and model_freq_step 6.41, 4.33 and 10.57 % at tt, ss and ff (signoff sim at abfa985). Met. It took three changes: a tuning curve that keeps each close pair's secant as its slope (the model's Sv at lock had been 13 % high), each step compared from its own settled window, and the regulator's measured fall rate in the model (doc/failures.md).
   * - R22
     - A mismatched pump empties a span defined by matching, and the loop gain is that of the weaker side.
     - Serious
     - The span is set by each current's compliance to its own law and by the regulator's tracking. Matching is printed as pump_mismatch_pct, and the model's gain is the smaller current at the lock point.
     - Blocks bench: span 0.266 to 0.550, 0.236 to 0.500 and 0.284 to 0.596 V at tt, ss and ff, mismatch at most 4.9, 5.6 and 4.4 % over it (largest at the span's ends). The model's gain is the DC current of each side at vctrl; the PFD run's charge per unit of phase (55.4 and 52.6 uA at tt) is printed beside it.
   * - R23
     - The spur cannot come from the bench that prints it.
     - Minor
     - A short PFD, pump, filter and regulator deck inside the blocks bench.
     - Built. ref_spur (stretch) reads -75.7, -66.6 and -77.5 dBc at tt, ss and ff at the 3.2 GHz lock point (signoff sim at 236c180).
   * - R24
     - clk_div is faster than 400 MHz during the search.
     - Minor
     - Constrain clk_div at the fastest search frequency over 6, and add clk_ref.
     - Waits for the logic flow (pending flow_bench).
   * - R25
     - A committed fit for the logic bench would go stale.
     - Minor
     - The logic bench uses stated parameter sets in tests/cases, and the fitted model drives the cold starts of the blocks bench.
     - Built. lock_time from the fitted model: 1.579, 1.589 and 1.579 us at tt, ss and ff.
   * - R26
     - With a fixed 40 uA the crossover runs from about 29 MHz at the bottom of the span to near 10 MHz at ff at the top.
     - Serious
     - The pump current that tracks Sv (R2).
     - Built. See R2.
   * - R27
     - Up against down at 0.400 V spans -72 to +65 % of their mean over 16 seeds at tt, because the pump's sources and replica are single instances at low overdrive. Seed 4 locks near +46 ps, past the wide flag and lock_phase.
     - Serious
     - Every device in the up and down current paths, a full-scale replica and the replica amplifier's pair built from repeated unit instances: sources, replica and sink in 3-stacks of 64 one-fin units, switches of 24 and 8 units, the amplifier pair of 16 (xschem/charge_pump.sch).
     - lock_phase_mismatch in the mismatch bench: 18.28, 18.49 and 16.98 ps at tt, ss and ff, seed 4 at each (CI run at 80f8446). The pump alone over seeds 1 to 10 at vmid (blocks.pump_sweep with mismatch on the pump, design at b6245b9): worst up-down mismatch 8.7, 7.4 and 10.1 % at tt, ss and ff, against 71.7, 60.2 and 82.0 % before. Met.
   * - R28
     - The regulator's .ac with mismatch gives 46.9 deg (ff, 10 % of the span, seed 5) and 86 to 96 MHz at ss, and vreg - vctrl spans -33 to +23 mV, because its pair and every mirror of its loop gain are single instances.
     - Serious
     - The input pair, load, n1 diode and stage 2, pass device and its diode, tail, bleed and their reference built from unit instances, Ndiode and Nref grown with them, and the bias mirrors that feed ibias_reg in 2-stacks of 8 units (xschem/regulator.sch, xschem/bias.sch). The bleed was not cut, because 0.75 mA left ff's worst seed at 49.6 deg.
     - reg_phase_margin_mismatch and reg_bandwidth_mismatch in the mismatch bench: worst phase margin 65.2, 73.2 and 54.7 deg at tt, ss and ff (seed 3); worst bandwidth 154.2, 104.8 and 245.7 MHz (seed 8), CI run at 80f8446. Worst vreg - vctrl at the span's ends is 12.4, 12.3 and 12.3 mV (seed 6). Met.
   * - R29
     - The wide flag's window is a 20-inverter delay less the reset delay, so at ss with the wire load doubled a 70 ps lag is not flagged and the blocks and loop benches stop.
     - Serious
     - Each side samples whether its pulse still runs alone (up and not dn, dn and not up) after a delay of its own, two inverters into 13-fin gate loads, so the reset delay drops out. The two delay lines are gone (PFD from 162 to 112 transistors), and the reset path is shorter.
     - Blocks bench: window 41.3, 53.2 and 33.8 ps on the up side at tt, ss and ff (python3 -m riolock.pfd_window at 6e7eaf2), 57.0 ps at ss with the load doubled, so it spreads 1.7 times. The blocks bench at ss with c_wire = 3e-16 runs through with every row (signoff sim at 4f6a867): reset delay 59.3 ps, window 54.4 ps, 70 ps case flagged. The wire-load study on these circuits (doc/wire_loads.md) gives every blocks and loop row at ss with the load doubled, and the loop there reads 13.39 ps of residual phase error and agrees with the model within 8.86 and 7.62 %. Met.
   * - R30
     - The model's pump gain is the smaller DC current, while the PFD run's charge per lag at tt is 53.2 uA for the moving side against 48.5 uA DC, so the model reads the bandwidth about 9 % low.
     - Minor
     - model.pump_gain takes the moving side's DC current scaled by the PFD run's gain over that current (Params pump_gain_side and pump_gain_scale). With the moving side's gain the bandwidth sat above its 20 MHz target, so the filter moved to R = 850 ohm, C1 = 44 pF and C2 = 440 fF, which keeps the zero and pole ratios.
     - pll_bw_low and pll_bw_high in the blocks bench: 16.60 to 23.74, 16.23 to 20.52 and 15.92 to 28.53 MHz at tt, ss and ff, phase margin 62.4, 63.6 and 57.4 deg (CI run at 80f8446). Met. The mismatch bench takes each die's own gain from its PFD run.
   * - R31
     - The PFD's flag cases carry 1 fF on up and dn and nothing on up_b and dn_b, so the threshold is set on an unloaded detector.
     - Minor
     - Every case of blocks.pfd_pump carries the pump, as in the IP.
     - Blocks bench and mismatch bench PFD decks. Built.
   * - R32
     - Unit instances on the sources alone cannot bring up and down within 15 %: the quarter-scale replica holds at most 8 units, and the replica amplifier's 21 mV of sigma alone gives about 15 %.
     - Serious
     - A full-scale replica in 64 units a device, the amplifier pair in 16 units, and 64 units in the current path, since 32 units left seed 3 at 18.6 % at tt.
     - As R27: worst 10.1 % at vmid at ff (pump alone). Met.
   * - R33
     - The tracking chain (follower, NTD and NTM mirror, NTK stack) spreads the current of both sides together by about 13 % sigma, so pll_bw_low_mismatch fails near 11.2 MHz even with the pump matched.
     - Serious
     - The follower in 64 units of 2 fins, the mirror and the stack in 64 units, every mirror 1:1 at the pump current. The budget for the common spread is 25 % at ff, and the worst common fall at vmid is 8.6, 7.1 and 11.7 % at tt, ss and ff (pump alone, b6245b9).
     - pll_bw_low_mismatch and pll_bw_high_mismatch in the mismatch bench: least 16.63, 16.15 and 15.93 MHz, greatest 24.83, 20.97 and 30.33 MHz at tt, ss and ff, least phase margin 58.9, 58.0 and 55.2 deg (CI run at 80f8446). Met.
   * - R34
     - A mismatch bench without the ring cannot build the running-ring stand-in or Sv over the span, and ten seeds of a 1570-transistor PFD deck exceed its budget.
     - Serious
     - The mismatch bench measures the nominal die itself (pump sweep, three band-0 ring runs, stand-ins, filter), starts each die's decks from the merged nominal die's operating points, reads each pump at three points and runs two PFD cases a die at a 3 ps step (doc/mismatch_bench.md).
     - The bench's printed CPU: 1192, 1309 and 1196 CPU-s at tt, ss and ff in the CI run at 80f8446. Over the 8 CPU-minutes planned, listed in signoff/pending.
   * - R35
     - The CPU of the whole run with the faults is over the plan, and a two-core machine would not fit.
     - Serious
     - Nominal benches merge identical parallel units (doc/merged_units.md), the PFD lost its delay lines, and the loop bench runs its two steps as two decks at once.
     - CI prints the whole signoff run's CPU and wall time: 147 CPU-minutes and 24.5 minutes of wall time for the whole signoff run at 80f8446, against 245 and 62 at 3c76f4e. The faults are not built yet, so the run with them is not measured.
   * - R36
     - A die 1 ps inside the window passes a noiseless flag check, yet with about 3 ps of rms jitter it would flag in a third of cycles and never see 128 clean ones.
     - Serious
     - lock_flag_mismatch counts dies flagged at their static error plus 10 ps.
     - lock_flag_mismatch in the mismatch bench: 0 dies flagged at tt, ss and ff (CI run at 80f8446). Met.
   * - R37
     - At zero lag the up pulse was 37.4 ps and the dn pulse 45.9 ps at tt, -0.759 fC of charge, because alike drivers drove the 24-fin up switch and its dummy and the 8-fin down switch and its dummy. That put about +13 ps of static error on the nominal die, half of lock_phase's limit before mismatch.
     - Serious
     - Each side's drive is sized for its own load: the up side's inverter, q_b pull-up and pull-down about three times the dn side's, its pass gates 3 fins. The reset delay is re-centred with a 108-fin nmos gate load on rst_1 (doc/pfd_reset.md). The blocks bench prints the zero-lag charge over a whole reference cycle, and the model takes its static offset from it.
     - Blocks bench in the CI run at dd5e44c: zero-lag charge -0.052, +0.043, -0.052, +0.089 and +0.047 fC at tt, ss, ff, ff_hot_low and ss_rc_low, static error from the PFD run within 1.38 ps, reset delay 32.1 to 45.1 ps. The transistor loop's residual phase error after its frequency step reads 0.26, 1.40, 0.18, 2.60 and 2.44 ps (loop bench, same run), where it read 11.7 to 13.9 ps before. lock_phase_mismatch worst of ten 3.62 to 4.90 ps and lock_phase_3sigma 5.71 to 7.59 ps. Met.
   * - R38
     - On the 0.665 V supply the tail follows vctrl up and leaves 0.10 to 0.14 V across the input 3-stack at the top of the span, so the DC loop gain falls to 9.7 and supply_sensitivity reads 0.2563, 0.2882 and 0.2541 %/% at three crossings.
     - Serious
     - The n1 diode and stage 2 as 3-stacks of 5 and 15 units, which lift n1, the mirror load at 24, 24 and 6 fins, which lifts d1, and a 180 pF decap for the margin that the wider load's pole at d1 takes (doc/attempts/crossing_supply.md). The supply row is read at the top of the lock window as well.
     - Blocks bench in the CI run at dd5e44c: supply_sensitivity 0.1723, 0.1403, 0.2133, 0.1576 and 0.1499 %/% at the five corners, reg_bandwidth 163.2 MHz or more. At the crossings of doc/crossings.md (blocks bench at 1ce543a, same circuits) at most 0.2165 %/%, 0.1473 %/% at tt, 105 °C, 0.665 V. Met. The 0.20 %/% aim is missed at ff (0.2133) and at ff with the passives at 1.2 (0.2165).
   * - R39
     - The worst of ten seeds sits about 1.5 sigma from the mean, and a die outside the bench's seeds read 98 MHz of regulator bandwidth at ss against the ten's 104.8 MHz.
     - Serious
     - The mismatch and buffer benches print the mean, the sample deviation and the figure three deviations from the mean on the side that faces the limit, which seven locked rows judge at five corners beside the worst-of-ten rows.
     - Mismatch and buffer benches in the CI run at dd5e44c: least three-sigma figures reg_phase_margin_3sigma 50.8 deg (ff), reg_bandwidth_3sigma 102.4 MHz (ss), pll_bw_low_3sigma 12.58 MHz (ff), pll_bw_high_3sigma at most 28.62 MHz, pll_phase_margin_3sigma 53.4 deg (ff), lock_phase_3sigma at most 7.59 ps, duty_cycle_3sigma 48.063 % (ff, 2.4 GHz) and at most 51.430 %. Met on seeds 1 to 10. Seeds 11 to 30 have not been run on these circuits here. R47 and R48 report the regulator's bandwidth at ss and its margin at ff below their limits at three sigma over thirty dies, and their repair is a bias that sets the regulator's gm.
   * - R40
     - An enable with vctrl still at its lock value turns the pass device fully on, 19.1 mA at 2.6 ns at tt, and the cold start through the hold buffer peaks about as high.
     - Serious
     - A follower clamp on stage 2's gate, released by a start latch, with the bleed held off and vctrl drained while enable is low, was built and withdrawn, because its switched bleed gate cost regulator bandwidth, supply rejection and jitter and its latch stopped the DC sweep at ff (doc/attempts/soft_start.md). The start settles at 3.20 mA at ff_hot_low, above the plan's 3 mA aim, so no start limit meets that aim while the bleed draws what it does there.
     - Blocks bench in the CI run at dd5e44c: cold start 13.69, 9.00, 20.41, 14.38 and 8.22 mA, restart 13.80, 9.32, 20.47, 14.52 and 9.56 mA at the five corners. Not met, listed in signoff/pending.
   * - R41
     - At tt, 105 °C, 0.665 V and at ff with the passives at 1.2 the spur deck read its fundamental moving between periods and stopped the blocks bench, so those points had no verdict.
     - Serious
     - The spur deck reads again 4 and then 12 periods later while its fundamental still moves, and past that gives the spur at its bound (doc/attempts/crossings_rebuilt.md).
     - Blocks bench in the CI run at dd5e44c and at the crossings of doc/crossings.md (1ce543a): every spur read settled at its first window, none at its bound, -61.3 dBc at worst (ff_hot_low). Met.
   * - R42
     - The model applied the wide window, read as a pulse difference, to the edge lag, and took its static offset from the DC currents, so the logic and lock_time saw a loop about 13 ps nearer the window's middle than the transistors.
     - Minor
     - The blocks bench reads the window in lag from flag cases 5 ps apart, and the model skews its dn pulse so that its static offset is the PFD run's zero-lag charge over the moving side's gain.
     - lock_time 1.579 us at every corner and the logic bench with 0 failures in the CI run at dd5e44c. Met.
   * - R47
     - At ss, 90 % of the span, the regulator's bandwidth over seeds 1 to 30 reads 97 MHz at the mean less three sigma against 100, because it follows the tail current, a weak-inversion copy of a weak-inversion copy.
     - Serious
     - The tail is built from 64 units of 8 fins (32 of 16 before), and the pass diode from 48 units. A tail at a high overdrive or a bias that sets gm has not been built: a single-level pair gave the tail 95 mV of room but raised the supply row to 0.32 %/% (doc/attempts/regulator_population.md).
     - Mismatch bench over seeds 1 to 30 at ss (doc/population.md): 100.6 MHz at the mean less three sigma, 109.6 MHz over seeds 1 to 10 in the CI run at 9cba6b2 (the regulator population alone gave 98.67, 96.59 before). Met with almost no margin; the gm-setting bias stays open in signoff/pending.
   * - R48
     - At ff, 10 % of the span, the regulator's margin over 29 dies reads 48.1 deg at the mean less three sigma against 50, from the tail current and the 24 one-fin Nmirror units.
     - Serious
     - Nmirror doubled to 48 one-fin units at twice the current (30:1 to Npass), stage 2 at 6:1 to the n1 diode in 2-fin units, and the bleed as 24 units of 128 fins.
     - Mismatch bench over seeds 1 to 30: 53.4 deg at ff (29 dies) and 62.9 deg at ff_hot_low at the mean less three sigma (48.22 before at ff, regulator population); the pass group alone costs 2.0 deg on the worst die, 7.7 before. Met.
   * - R49
     - The mismatch bench's PFD decks ran at 3 ps, misreading each charge by 0.02 to 0.07 fC and each die's gain by up to 20 %.
     - Serious
     - Both benches' PFD and pump decks compared with 0.25 ps at tt and ff: the blocks bench runs at 0.75 ps and the mismatch bench at 1 ps, every charge within 0.005 fC and every gain within 1 % (doc/step_size.md, PFD and pump decks). The dies' decks stop at 0.12 of the period.
     - The nominal die's gain at ff reads 1.035 and 1.020 of DC (0.815 and 1.234 at 3 ps). The least PLL bandwidth at the mean less three sigma reads 14.61 MHz at ff over seeds 1 to 10 in the CI run at 9cba6b2 (12.58 before) and 14.23 MHz over seeds 1 to 30 (doc/population.md). Met.
   * - R50
     - At ff one die's pump operating point failed from the nominal node set and the mismatch bench exited.
     - Serious
     - A failed operating point is tried again without the node set and then from the last point of a ramp with supply and enable rising together. Figures come from the operating point, and each deck prints which start it used.
     - tests/test_bench_mismatch.py shows the fallback on a deck whose first attempt fails. No die of seeds 1 to 30 needed it at the four corners of doc/population.md but seed 13 at ff, where every start failed; the ramp now starts from zero nodes and runs through there, but the bench has not been run through on that die since. Not met for seed 13, listed in signoff/pending.
   * - R51
     - At ff the duty's mean over thirty dies sits at 49.74 %, so its three-sigma figure reads 48.06 % against 48.
     - Minor
     - A capacitor on the detector's mirror node stops the two halves rectifying the averages' ripple, and a doubled output driver halves the complement inverter's skew (doc/attempts/duty_centre.md).
     - Buffer bench over seeds 1 to 30 on the final buffer: 48.224 % at ff and 51.261 % at ss (doc/population.md). The nominal die reads within 50.00 +/- 0.05 % at 5 of the 10 points. Not met at every point, listed in signoff/pending.
   * - R52
     - The rebuilt first stage raised the worst jitter from 3.14 to 3.34 ps.
     - Minor
     - No change to the noise budget in this step. The blocks bench prints the regulator's noise by device group at the worst point.
     - Blocks bench at ff on the present regulator: 3.33 ps, and 3.58 ps at ff with the passives at 1.2 (doc/attempts/regulator_population.md).
   * - R53
     - The decap takes 70 % of the area.
     - Minor
     - Kept, since R54 shows what a cut costs.
     - active_area in the blocks bench.
   * - R54
     - A smaller decap fails the margin or the supply row.
     - Serious
     - The 180 pF decap stays.
     - reg_phase_margin and supply_sensitivity in the blocks bench.
   * - R55
     - A smaller bleed fails both regulator rows.
     - Serious
     - The bleed stays, 4 % lower, which pays for stage 2's current.
     - reg_phase_margin_3sigma and reg_bandwidth_3sigma, and the regulator population (R47, R48).
   * - R56
     - The gm rule cannot reach 7 % of bandwidth sigma and 2 deg of margin sigma.
     - Serious
     - The budget is about 10 % and 2.7 deg. The bleed is fed from ibias_reg, the tail's reference.
     - Regulator population: bandwidth sigma 11.8 % at ss and margin sigma 3.70 deg at ff. Not within the budget.
   * - R57
     - The jitter budget did not close at today's power and area.
     - Serious
     - Jitter, power and area are held, and the regulator's noise by device and the supply's path to vreg by device are printed by the blocks bench at the worst point.
     - Blocks bench at ff: 3.713 nV/sqrt(Hz) at 20 MHz, of which the pair's lower two levels give 46.7 % and the load's supply-end devices 40.4 %. The trade at k = 1.5 and 2 has not been run.
   * - R58
     - Scaling the pump's current saturates its dummy follower.
     - Serious
     - No filter scaling in this step.
     - Not exercised: the pump's current is unchanged.
   * - R59
     - The fractional plan judged the DTC's INL on the nominal die alone.
     - Serious
     - The DTC bench is to read its INL on the nominal die and seeds 1 to 10.
     - Not built yet: the fractional-N mode is listed in signoff/pending.
   * - R60
     - The regulator's noise comes from the pair's triode lower devices and the load's 6-fin supply-end devices in equal parts.
     - Minor
     - Measured by device group in the blocks bench. A first stage without triode devices in its noise path has not been built.
     - Blocks bench at ff: the parts of R57's row. Not acted on.
   * - R61
     - At ff the supply row over seeds 1 to 10 reads 0.270 %/% at the mean and three sigma against 0.25.
     - Serious
     - The mismatch bench prints the supply row from each die's regulator .ac in bands 0 and 7 at the span's ends and at the top of the lock window, with its own ring runs' Sv and Svdd. A first stage whose rejection does not rest on two cancelling load halves has not been built.
     - Mismatch bench over seeds 1 to 10 in the CI run at 9cba6b2: 0.2592 %/% at ff, and over seeds 1 to 30 0.2859 at ff and 0.2578 at ss_rc_low (doc/population.md). Not met, listed in signoff/pending.
   * - R62
     - No document said that writes on the first two clk_ctl edges after reset are ignored, so an early divide write is lost silently.
     - Minor
     - Datasheet and logic guide state it.
     - Read from the RTL; no bench.
   * - S1
     - With wide sampled only at the delayed reference edge, a divider edge 200 ps ahead of the reference is never flagged, so lock can be declared on a large error.
     - Serious
     - Sample up at the delayed reference edge and dn at the equally delayed divider edge, and combine them. Count wide in the reference domain.
     - The PFD does both (xschem/pfd.sch), and the blocks bench checks that the flag is clear at 0 and 10 ps and set at 40 and 70 ps. The logic counts wide on clk_ref.
   * - S2
     - Only N = 7 switches the prescaler modulus inside an output cycle, and no transistor run covers it.
     - Serious
     - A transistor run of the divider at S = 0, 1 and 2 at the locked and highest ring frequencies, failing on any wrong count.
     - Blocks bench: divider_wrong_counts is 0 at every corner, up to 7.0, 4.7 and 10.1 GHz at tt, ss and ff.
   * - S3
     - With the window at 20 to 80 % of the span and the overlap at its 20 % limit, the band check can step between two bands for ever.
     - Serious
     - vlow and vhigh at 10 and 90 % of the span, and a fail state when the step direction reverses twice.
     - The bias ladder sets 10 and 90 %, and the logic fails on the second reversal.
   * - S4
     - A resistor ladder cannot charge the filter to vmid before the first count.
     - Serious
     - Buffer vmid onto vctrl during hold, and run from enable with C1 discharged at every corner.
     - Blocks bench cold start: vctrl and vreg settled 47.3, 86.8 and 25.4 ns after enable at tt, ss and ff. It sets the model's enable_time and hold_tau.
   * - S5
     - The supply-ripple run names no band or span point.
     - Serious
     - Rejection at 10, 50 and 90 % of the span in bands 0, 3 and 7, worst reported.
     - Blocks bench, supply_sens_pct at those nine points from DC to 100 MHz.
