Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. Each finding below is a failing case worked through the plan by hand, with the fix that the plan now carries and the test or run that covers it. The status column says plainly whether that test or run exists yet. A second reading of the plan added the cases S1 to S5.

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
     - pll_phase_margin in the blocks bench over the span, bands and N. Not built yet (pending). The filter ratio is in xschem/loop_filter.sch.
   * - R2
     - fc is proportional to Icp R Sv, and Sv moves about 2x over the span and 1.6x over corners, so fc spans more than 12 to 35 MHz.
     - Serious
     - Pump current set from vctrl through a ring replica and from a reference across a resistor of the filter's kind. Fallback is a pump-current code from two counts.
     - pll_bw_low and pll_bw_high in the blocks bench. Not built yet. The first-cut pump has a fixed 40 uA (pending row icp_tracking).
   * - R3
     - One count at vmid can leave the chosen band a whole step from the target, so vctrl rails.
     - Serious
     - After the search, release hold, settle, and step the band toward the window while vctrl is outside it (vctrl_monitor). Design overlap 40 %.
     - Logic bench cases near a band edge. Logic not built yet. The monitor cell exists.
   * - R4
     - End bands misjudged from counts at vmid, either failing legal targets or handing a railed loop to the lock detector.
     - Serious
     - Search failure only after settling, at band 0 below vlow or band 7 above vhigh.
     - Logic bench end-band cases and the unreachable target. Logic not built yet.
   * - R5
     - A loop railed 0.25 % off counts 32 in most windows and is declared locked, and a wrapping counter reads 96 as 32.
     - Serious
     - Lock needs 128 cycles with no wide pulse, vctrl in the window and a running count within one. Counters saturate.
     - Logic bench case with the loop 0.25 % off. Logic not built yet.
   * - R6
     - The regulator .ac at the ring's DC point sees 0.35 of the running current and the wrong conductance.
     - Serious
     - Load the .ac with kit devices biased to the running ring's current and conductance, taken by transient, and check against a step on the running ring.
     - benches/regulator_ac.sp and benches/regulator_step.sp (design benches). The signoff row waits for the blocks bench.
   * - R7
     - The ring's current changes 4 to 10x over the span and bands, so the regulator cannot hold both bandwidth and margin.
     - Serious
     - Constant bleed current on vreg holds the pass current within 3:1.
     - The regulator .ac at both span ends on bands 0 and 7 (design bench). The signoff row waits for the blocks bench.
   * - R8
     - Detector offset of 28 mV sigma gives 4 % duty per sigma against vdd/2.
     - Serious
     - Compare the averages of out and its complement after the last stage, with each detector device built from 16 unit instances.
     - Buffer bench with ten seeds. Not built yet. The structure is in xschem/output_buffer.sch.
   * - R9
     - A divide-select write while locked moves the target by a third and passes through the refused S = 3.
     - Minor
     - Shadow register applied only while hold is high, and a write starts a search.
     - Logic bench case. Logic not built yet.
   * - R10
     - The divide-by-four runs on the reference, so reset from clk_ctl never releases it.
     - Minor
     - A reset synchroniser of its own on the reference.
     - Icarus reset test. Logic not built yet.
   * - R11
     - The plan's benches need about 190 CPU minutes, and a 30-minute loop run sits at signoff's default limit.
     - Minor
     - minutes = 45 on the loop bench, time the tt loop first, two-run form at any corner over 20 minutes.
     - The loop bench CPU time is printed as loop_cpu_s and recorded in the README.
   * - R12
     - Pump and resistor noise is 1.9 ps at 20 uA, not 1.0 ps.
     - Minor
     - Icp of 40 uA or more, ring and regulator each budgeted at 2.0 ps.
     - Phase noise by source in the blocks bench. Not built yet. The pump runs at 40 uA.
   * - S1
     - With wide sampled only at the delayed reference edge, a divider edge 200 ps ahead of the reference is never flagged, so lock can be declared on a large error.
     - Serious
     - Sample up at the delayed reference edge and dn at the equally delayed divider edge, and combine them. Count wide in the reference domain or capture every cycle.
     - The PFD samples up at the delayed reference edge and dn at the delayed divider edge (xschem/pfd.sch). benches/pfd_tran.sp covers leading and lagging edges, but on the final PFD only the cases up to 35 ps were run. The logic side is not built yet.
   * - S2
     - Only N = 7 switches the prescaler modulus inside an output cycle, and no transistor run covers it, so a late mode could settle the loop on the wrong frequency with lock asserted.
     - Serious
     - A transistor run of the divider at S = 0, 1 and 2 at the locked and highest ring frequencies, failing on any wrong count.
     - benches/divider_tran.sp (design bench at every corner). Not yet a signoff row (pending divider_all_n).
   * - S3
     - With the window at 20 to 80 % of the span and the overlap at its 20 % limit, the band check can step between two bands for ever.
     - Serious
     - vlow and vhigh at 10 and 90 % of the span, the same points as the tuning rows, and a fail state when the step direction reverses twice.
     - The bias ladder sets 10 and 90 % (xschem/bias.sch). The reversal rule waits for the logic.
   * - S4
     - A resistor ladder cannot charge 16 pF to vmid before the first count, so the search starts with vctrl far below vmid.
     - Serious
     - Buffer vmid onto vctrl during hold, and run from enable with C1 discharged at every corner.
     - benches/charge_pump_tran.sp hold case from 0 V into the 32 pF filter reaches vmid within 5 mV in 38 ns at tt and 70 ns at ss (ff not run with this filter). The cold-start run from enable is pending (vctrl_settle_run).
   * - S5
     - The supply-ripple run names no band or span point, so it can miss the worst point near the ends of the span.
     - Serious
     - Run the ripple at 10, 50 and 90 % of the span in bands 0, 3 and 7 at every listed frequency, and report the worst.
     - Blocks bench, not built yet. The rule is in the pending row for supply_sensitivity.
