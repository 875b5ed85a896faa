# Design failures

Each entry says what failed, why, and how it was fixed. Figures name the bench and corner that showed them.

## Regulator

**No point to break the loop.** The amplifier sensed vreg directly, so the .ac bench had nowhere to open the loop. A 10 ohm sense resistor (Rsense, vreg to vsense) was added as the break point, which the benches open with `alter`.

**Rejection stuck at 16 to 23 dB.** The diode-side input device and the PMOS load passed vdd ripple to the amplifier input (benches/regulator_psrr.sp, tt). Stacking the input pair and the load, two devices in series each, brought the rejection to about 30 dB at tt and ff.

**Amplifier saturated at vctrl = 0.48 V.** The closed-loop gain fell by 3 dB because the diode-side drain sat only 40 mV above the tail. The load was widened to 64 fins and stage 2 shrunk to 6 fins.

**Operating point failed at ff.** Gmin stepping met a singular matrix at the OSDI thermal nodes, and changing gmin or the iteration limit did not help. A `.nodeset` on the amplifier's inner nodes in the benches fixed it.

**Slow tail after a control step.** A 10 mV step on vctrl on the running band 3 ring reached 97 % in about 1 ns, and the rest followed with a time constant near 20 ns (benches/regulator_step.sp, tt). The 8 kohm and 2 pF network at n1 let the stage-1 gain fall above 10 MHz, which left a pole-zero pair near 10 MHz inside the PLL bandwidth. The network was removed, and n1 now ends in an NMOS diode that stage 2 mirrors 3:1, so the decap pole is the only slow one. The n1-side loads were widened to feed the diode. A first try, 8 kohm from n1 to d1 with no capacitor, removed the tail but dropped the rejection to 15 dB, because Czero had also tied n1 to vss at high frequency.

**Supply rejection short at the bottom of the span.** benches/regulator_psrr.sp gave 31.3 dB at the bottom of the span at ff, where the ring needs about 32 dB. The n1-side half of the mirror load sees the whole ripple across its stack while the diode side does not, and d1 follows vdd and moves the drain of the diode-side input device. Each load half is now a stack of three with a small device at vdd, and the input pair a stack of three, each as strong as before. The rejection is now 34.7 to 35.8 dB at the bottom of the span.

**Phase margin lost to the stacked load.** An input pair in a stack of four of 256 fins with a 100 pF decap reached 35 to 37 dB of rejection, but its phase margin at the bottom of the span at ff fell to 52.4 deg (benches/regulator_ac.sp). The larger devices load d1 and n1 and raise the unity-gain frequency. The input stack went back to three devices and the decap to 130 pF, which gives 61.9 deg at ff.

## Charge pump and bias

**Replica amplifier out of range at ss.** With a 12:1 mirror ratio the replica's diode-loaded amplifier sat off its tail midpoint, which left a 45 mV offset and up to 18 % mismatch (benches/charge_pump_dc.sp, ss). The ratio went back to 8:1, with a 2-stack nfin 32 up source and nfin 24 switches for headroom.

**Up current overshoot on a vctrl step.** A 50 mV step pushed the up current to 190 % of nominal because the replica compared against vctrl directly. A 10 ns input filter (20 kohm, 500 fF) and a 200 fF replica capacitor brought the overshoot under 10 %.

**Operating point failed at ff with the blocks disabled.** A disabled pump and bias at -40 C gave a singular matrix. The decks that hold these cells disabled use `.option rshunt=1e9`.

**Loop bandwidth fell across the span with a fixed pump current.** The fixed 40 uA pump gave a crossover of about 29 MHz at the bottom of the span and 12 MHz at the top, because the ring's Sv falls 2 to 2.7 times across the span. The pump current is now set by vctrl less the threshold of a ring NMOS stack, across a resistor that scales with r_scale. The crossover from the blocks bench's model now stays within 15.7 to 29.0 MHz at tt, ss and ff.

**Up and down parted at the top of the span once the current tracked.** The replica sink followed the tracking current while the replica amplifier's tail stayed at 10 uA, so the diode-loaded amplifier ran off balance. The mismatch reached 3.1 % at 0.5 V at tt and 9.4 % at ss (benches/charge_pump_dc.sp). The tail now takes its gate from the tracking line.

**Drift offset scaled by a fixed 40 uA.** benches/charge_pump_tran.sp turned the drift charge into a time using 40 uA, which no longer holds. It now divides by the up current of a static pump at the preset, measured in the same run.

## Phase-frequency detector

**wide always high.** The first version sampled up and dn too early, with a 6-inverter delay, so every cycle was flagged (benches/pfd_tran.sp, tt). A 20-inverter delay moved the sample past the reset pulse.

**No DC solution.** The dynamic nodes leave the operating point undefined. The PFD benches ramp the supply and start with `uic`.

## Control monitor

**Gain stages unbalanced.** A gain-stage device sat 0.1 V off its mirror, giving a large nominal offset. Both gain stages were rebuilt as copies of the mirror's output side, which brought the nominal offset within about 1 mV.

**Below comparator stuck under mismatch.** The seeded run (`make monitor-offset`, tt, 15 mV sigma on every device) showed the below comparator never tripping between 0.25 and 0.55 V at seeds 2, 14 and 15, offsets up to 13 mV (above) and 41 mV (below) over seeds 1 to 20, and a DC sweep that did not converge at seed 16. Each comparator had single-unit bias mirrors, whose current moves by 40 to 60 % per device in weak inversion under that mismatch. Both comparators are now a 64-unit NMOS pair with resistor loads and a resistor tail, a 16-unit mirror stage and a PMOS flag stage, so no mirror sets a level. Every seed trips at tt, ss and ff, with a worst offset of 7.8 mV (doc/monitor.md).

**No operating point while disabled.** The first redesign switched off only the tail footers, which left the tails and mirrors floating. A PMOS pull-up on each tail and each mirror holds them.

**DC sweep lost its solution at the trip.** With two inverters after each flag, the sweep turned every node to NaN at the above trip at seeds 1 and 2 (tt). It converged with the gate-tunnelling model off or with the unit arrays merged. The inverter chain is removed, so the PMOS stage drives the flag directly.

**Monitor transient stops at the first flag edge.** benches/vctrl_monitor_tran.sp stops with "timestep too small" at the first flag edge at 2 ns and 0.5 ns maximum steps, with or without mismatch, rshunt, a series resistor or a load capacitor on the flag. It runs through when each kit inverter on a flag is replaced by a two-transistor inverter or a capacitor. The cause is not found, so the transient is still open.

## Divider

**No DC solution.** The TSPC nodes float while the clock is held high. benches/divider_tran.sp ramps the supplies from zero without an operating point, which also serves as the power-up test.

**Count checks that never tripped.** ngspice `let` has no conditional expression and `if` does not compare strings, so the lowest count never updated and the tally never failed. The deck now keeps numeric tallies in `if` blocks, and a copy with a wrong expected count was seen to report the wrong runs.

## Ring and level shifter

**Ring held at its DC point.** With every node equal after the vreg ramp, the ring sat at its metastable point for about 3 ns and started only from numerical noise. Stage 1's fixed load is returned to vreg instead of vss, so the ramp kicks the ring while the small-signal load stays equal to the other stages.

**Too few cycles at low vreg.** A fixed run length held too few cycles of band 0 at 0.30 V to measure. The run length in benches/ring_tune.sp now follows a floor on the band-0 frequency.

**Level-shifter duty error of -3.6 % at ss.** Equal PMOS and NMOS fins in the vdd inverters put the trip point low because the PMOS is weaker (benches/level_shifter_tran.sp, ss, 3.2 GHz). Resizing brought the error within 0.9 % at 0.40 V.

## Output buffer

**Duty settled at 48.7 to 49.1 %.** The first integrator was a single 5-transistor stage with a gain of about 21, so the loop settled far from the amplifier's balance point. A second stage with a Miller integrator (1 pF with 10 kohm) raised the gain to 400 to 500.

**0.7 % error from the complement inverter.** An outb inverter with equal fins tripped below vdd/2 on the slow edges of the 20 fF node. It is sized 4 to 3 now, which brings the averages within 0.26 % of the measured duty.

**One-sided correction lacked range.** Control of the pull-down alone could only lengthen the high time, so a 58 % input could not reach 50 %. Both edges are controlled now.

## Closed-loop bench

**Preset 20 mV off.** The tuning runs started with every node at zero, so the regulator was still recovering while the frequency was measured, and the ring read about 15 % slow. The loop then started far from lock and swung by 1.5 ns before it settled. The tuning and loop runs now start from the operating point with vctrl preset and one ring node held, so the regulator, bias and pump begin settled.

**Reference a half period late.** The source passes through three inverters (the bench's kit driver and the two of the reference buffer), so its rising edge reached the PFD as a falling one and the first error was 1.45 ns instead of 200 ps. The source is inverted now.

**First divider edge swallowed at ss.** The PFD's dynamic nodes have no DC value, and at ss the operating point left the up flip-flop half set. The first divider edge then met a stray reset, up stayed high for 2.1 ns and the loop slipped a cycle. The loop deck holds both flip-flops reset (q_b_up and q_b_dn at vdd) at the operating point.

## Blocks bench

**Ring decks stopped with "timestep too small".** Slow rings (band 0 and 7 near vreg 0.28 V at tt) stopped at the band-switch node xring.sw0 at a 4 ps step and above. The ring decks are limited to 3 ps and run again at half the step when the kit stops them.

**Control span collapsed with the tracking pump.** The span rule compared each current with its value at vmid, so a pump whose current follows vctrl by design gave a span of 0.36 to 0.40 V at ss. Each current is now compared with its own law, a line fitted between vlow and vhigh.

**Right-half-plane zero in the regulator's fit.** The closed-loop response carries a zero of the pass device between 9.6 and 37 GHz. The model takes zeros in the left half plane only, so the zero is mirrored, which keeps the magnitude and leaves the phase at 20 MHz optimistic by 0.1 to 0.2 deg.

**Wide flag never set at ss.** A 40 ps lag gives a 91 ps pulse at ss, short of the flag, so the flag cases moved to 40 and 70 ps.

**Divider operating point failed at ss.** The divider's TSPC nodes have no DC solution at ss, so the deck falls back to ramped supplies with uic.

**Blocks bench over its CPU budget at ss and ff.** The PFD run now starts its edges 0.1 ns in instead of 1 ns, since the deck starts from its operating point, and the cold start runs through at ff (below). That took ff from 645 to 598 s in runs beside other work. A 4 ps PFD step moved the reset delay by 1.5 ps and was dropped. Retrying at two thirds of the step instead of half cost more at ff, because more decks stopped again. KLU was slower (7.5 s against 5.6 s on a short deck). Under signoff sim at abfa985 the bench takes 419, 484 and 591 s at tt, ss and ff against 480 s. At ff the 100 ns regulator step alone takes 144 s, since ngspice stops it at 3 ps and it runs again at 1.5 ps.

**Supply step read in the deck's start tail.** The sine sweep (doc/ripple.md) found the regulated deck's period creeping by about 0.1 % with a 13 ns time constant after it starts, largest in band 7. The level shifter's AC-coupled input biases itself through 2 Mohm, and the switched-off band capacitors' bottom plates float. The blocks bench's 1 % supply step compares periods 1 ns and 10 ns into that tail, so supply_step_pct reads 0.060 %/% at tt where the sine measures 0.149 %/%. supply_sensitivity comes from the .ac rejection and is not affected. The step now waits for the tail (below).

**Cold start stopped at ff.** At the default chgtol, the cold-start deck stopped at the enable edge at 20 ps and at 10 ps and finished only at 5 ps. With chgtol at a tenth of its default it finishes at 20 ps at every corner. The ring and regulated decks that stop at 3 ps at ff still run again at half the step, and the cause of those stops is not found: none of reltol, abstol, chgtol, vntol, trtol, gmin, rshunt, itl4, pivtol or pivrel removed them, and the node named in the message is only the first node of the matrix.

## Logic

**Lock lost at once after relock.** In the lost-lock case of the logic bench, the four-wide-pulse flag latched during the pull-in stayed set through detection, so the first cycle in lock counted as a loss. The burst is now latched only while locked, and the running count difference restarts at lock.

**Divide select lost at start-up.** The testbench wrote the divide select before clk_ctl's reset synchroniser had released, so the loop ran at N = 8 in the N = 6 and 7 cold starts. The vctrl and search checks caught it, and the testbench now waits for enable before writing.

## Settled loop bench

**A lone divider edge at the settled start.** The first reference edge came one cycle after the first divider edge, so the pump pulled down for a whole cycle and vctrl fell 40 mV (tt, a 1 ps stretch). The open-loop state is now taken 1 ns before a divider edge, and the first reference edge meets that edge.

**Open-loop deck ten times slower than the loop.** With only the pump and filter removed, the PFD sat with dn latched and ngspice took 17 to 32 Newton iterations a step. The open-loop deck now holds only the ring's side, with a kit inverter for the PFD's input, and takes 3.6 iterations a step.

**The TSPC prescaler stops decks at 4 ps and more.** "Timestep too small" is reported at xtop.xbias.enable_b, at 3 ps too in the ff open-loop run. The loop deck runs at 3 ps, and a deck that stops runs again at half the step.

**No operating point for the open loop at ss.** With `rshunt=1e9` on every node, gmin and source stepping both fail at ss on the repaired regulator, and the same deck converges without rshunt. A deck whose first time point fails now runs again without rshunt.

**Open-loop frequency misread on clk_out.** clk_out moved 2900 ppm in 10 ns while clk_vco moved 260 ppm, because the buffer's duty-cycle loop was still settling. The frequency is read on clk_vco.

**Segment planning accepted a flat plateau.** A flat window far from the final error passed the settling check in the bench's test. Planning now also requires the window's mean to lie within half the band of the final error.

**Model overshoots less than the transistors on a phase step.** The agreement of the phase step was 24.6 % at tt and 32.8 % at ff against 20 % (loop bench at 8e9265d). The model's ring gain at lock was 7.6 /V at tt, while the loop bench's regulated-ring reads gave 6.7 /V, and the higher gain damped the model. The cause was the model's monotone cubic in ln f: the tuning table holds pairs of points 6 mV apart at 10, 50 and 90 % of the span, and the cubic took its slope at a knot as a mean of the pair's secant (6.3 /V at the 50 % pair, tt, band 6) and the 108 mV secant on the other side (9.8 /V). The model now uses a cubic Hermite curve whose slope at each knot of a close pair is that pair's own secant.

**Loop deck over its CPU budget.** The whole IP on transistors cost about 7.7 CPU-seconds a simulated nanosecond (signoff sim at 8e9265d, tt), so the two steps took 2300 s of a 1500 s budget. Each BSIM-CMG instance is evaluated at every step, and the output buffer (switching at 3.2 GHz) and the monitor made about a third of that cost without being part of the loop. The loop deck now holds the loop's blocks only. The buffer runs in the open-loop deck on a supply of its own, and the monitor's current comes from an operating point at the lock vctrl. On the loop deck that the bench wrote at 8e9265d (tt), cut by hand to 20 ns, default abstol and chgtol in place of the tightened ones took 110 s against 111 s, and KLU took as long as Sparse 1.3, so neither was kept. On the deck of abfa985 cut the same way, a reltol of 2e-3 took 68 s against 74 s, a gain of 7 % that would not bring ss within its budget, so it was not compared with the 1 ps run or kept. With the loop's blocks alone and the model fitted to the lock band, the bench takes 1386, 1672 and 1378 s at tt, ss and ff (signoff sim at abfa985). At ss the slowest closed-loop pole is 35 ns, so five time constants for each step and the start segment need 394 ns of loop deck, which alone takes 1391 s at 3 ps. The ss corner stays over its 1500 s until a step above 3 ps runs, which the TSPC prescaler prevents.

**Stand-in inverter stopped the loop deck.** An inverter standing for the buffer's input stage, with nothing on its output, stopped the tt loop deck with "timestep too small" within 1 ns at 3 ps (the bench's loop deck before efaa198). The stand-in's gates are now tied as capacitors, and a diode stands for the buffer's bias input, so that ibias_buf does not float.

**Monitor in a transient stops the open-loop deck.** With the monitor added to the open-loop deck, ngspice stopped at 0.1 ns with "timestep too small" at every step down to 1 ps, as the monitor's own transient deck does. Its current is read from an operating point instead.

**Start segment unsettled at ss and ff.** The loop deck placed its first reference edge from the model's static phase error (about 0 ps) and an assumed 15 ps reference delay. The transistor loop settles at 8 to 14 ps, and its divider edge reaches the PFD later than in the open-loop deck, by an amount that moves with the corner, so the first errors were 11 ps (ff) and 24 ps (ss) away from lock and the 12-cycle start segment had not settled. A probe run of two reference cycles now reads the first error, and the reference moves so that the loop starts at the static error of the PFD run (its charge at zero lag over its gain). The open-loop deck at ss also ran without rshunt after its operating point failed, while the loop deck kept it. Once a deck drops rshunt, every later deck of the bench now drops it too.

**Model pulls in faster than the transistors after a phase step.** With the tuning fixed, the phase step still agreed only within 17.7 % at tt and 25.7 % at ff (`python3 -m riolock.bench_loop --corner C` at efaa198). The transistor loop corrected 41 ps in the first cycle where the model corrected 62 ps, and it overshot further. The proportional path pulls vctrl down by about 28 mV for a few hundred ps after the 200 ps step, and the regulator's pass device only sources current, so vreg falls no faster than the ring and the bleed discharge the decap (8 to 17 mV/ns in the blocks runs at abfa985), while the model's linear regulator followed the whole kick. The blocks runs now read that rate from a 40 mV fall of vctrl on the running ring, and the model holds vreg to it. The loop bench at abfa985 then gives 13.11, 12.96 and 9.33 % at tt, ss and ff (signoff sim). Scaling the model's pump currents to the PFD run's charge per unit of phase was tried first, in a recomputation of the efaa198 tt run outside the bench, and moved the model's overshoot further from the transistors', so it was dropped.

**Frequency step compared against a drifting baseline.** Both steps were taken from the error before the phase step, and the static error drifted by 0.4 ps over the phase segment. The frequency step's small swing past zero was then read as a 27 % overshoot error at tt (loop bench at efaa198). Each step is now taken from the settled window just before it, for the model and for the transistors alike.

## Reference spur deck

**Spur read in the start tail at ss.** Read five time constants of the filter's and the fitted regulator's poles after the first edge (2.28 ns), the 400 MHz component on vreg moved 0.69 µV from one period to the next. The regulator on the band-7 load and the pump's dummy branch settle with about 0.75 ns at ss, slower than the fitted band-3 pole of 0.448 ns. The read now starts no sooner than 3.75 ns, and each period's component must agree before a figure is printed.

**Spur deck stopped with "timestep too small".** At default tolerances ngspice stopped the deck at 1.40 ns with a 10 ps step, and `chgtol=1e-15` still stopped it. The deck runs with `chgtol=1e-16 abstol=1e-13`, as the loop deck does.

**Drift read over one period.** A straight line fitted with the harmonics over one period read the drift of vreg as +37.6 mV/µs where the means of whole periods gave -1.3 mV/µs, because over one period a ramp is close to a sum of harmonics. The drift is now the line through whole-period means over two periods or more.

**Ripple set by the offset error.** Each picosecond of error in the divider edge's lag puts about 20 µV of 400 MHz ripple on vreg, so a single case at the PFD run's offset read mostly its own error. Two cases 4 ps apart now run side by side, and the tones are interpolated to the lag at which vctrl holds still.

## Crossings

**Pump sweep without an operating point at ss and -40 °C.** The blocks bench stopped at its first deck, the pump sweep from vctrl = 0.05 V, with "Timestep too small" at xbias.enable_b (signoff sim at a54f7fe). Far below the control span both pump copies carry only a few nA, and gmin stepping, source stepping and the transient operating point all fail. The sweep now starts at 0.1 V, below every corner's span.

**Tuning check with too few ring edges.** At the same crossing the regulator step's tuning check read nan, because band 0 at 10 % of the span runs at 0.392 GHz and fewer than two rising edges fell in the last 2 ns. The check now reads the last 2 ns or four periods, whichever is longer, and fails with fewer than three edges.

**Stop time written twice.** At tt with the passives at 1.2 a ring tuning table ended with two rows at the same time, 3.14130000e-09 s, and the waveform reader stopped the bench. One time point had fallen within print rounding of the stop time, and ngspice still wrote the stop time as a point of its own. The reader now drops the point before a repeated last time.

## Random jitter estimate

**Kick phase taken from the kick's own crossing.** A 2.5 fC kick in the middle of a falling edge of the ring's node n3 pushed the node back over the threshold, and that crossing was taken as the kick's phase. One sample of the impulse sensitivity function read -0.38 where +0.7 was right (ss, band 6, 2.4 GHz). A kick's phase now comes from a crossing at least one kick width before it.

**ISF steps off by up to 8 % at ss.** The regulated ring's period creeps for some nanoseconds after the deck starts (the level shifter's self-biased input and the floating band-capacitor plates), and a cubic trend through the edges did not follow it. The trend is now a degree-7 polynomial, and degrees 5 to 9 agree within 1 %.

**Small kicks read the ring's noise 19 % high.** With kicks of 1 % of a stage's charge at a 3 ps step, the phase steps were only ten times the deck's 0.04 ps numerical period noise, which the fit's residual does not show. The kicks now carry 4 % (2 % and 4 % agree within 1.3 % at 1 ps), and the check for a step above the noise uses 0.04 ps.

**Kick run stopped at 3 ps at ff.** The kit stops it with "timestep too small", so the run goes again at 2 ps.

**Edge run over its CPU share.** The first reference and divider edge run took 121 CPU-s at tt: it saved every node, carried the whole pump and bias and ran 11.5 ns at 1 ps. It now saves the nodes of the traced stages only, loads the PFD with the pump's four switches, stops after the first edges (stage jitter within 0.5 % of edges three periods later) and steps at 2 ps (within 8 % of 1 ps), for 4.5 to 13 CPU-s.

**Pump noise over its CPU share.** A .noise run at each of the 24 lock points took 35 to 42 CPU-s, mostly operating points. The pump's noise now runs at four points from vlow to vhigh and is interpolated between them.

**Ring noise 3000 times too large at ff.** The first blocks bench with the jitter estimate read 56.9 ps at ff (signoff sim at 089a7c5), with the ring's thermal term 4.5e-6 rad^2/Hz at 1 MHz where tt read 2.5e-9. At one of the 40 bias points the operating point of the stage noise deck was false: ngspice accepted a solution with 6.4e8 A through the sense source, and the upper nmos of the stack then gave 3.6e-9 A^2/Hz of white noise. The same bias 0.5 mV either way solves normally. Each bias point now prints its sense current from an operating point, and a point above 0.1 A runs again 0.5 mV off, or the bench fails.

## Output buffer under mismatch

**Duty 52.0 % at tt and ss.** With every detector device built of 16 unit instances, one die of ten in the buffer bench kept a +31 mV detector offset, about 2.2 % of duty, and the complement inverter and the output edge added 0.2 to 0.3 % at ss. Each detector device is now 32 unit instances, and N19 has 64 fins to keep its current density equal to the mirror units. The worst of ten seeds is then 49.2 % at tt.

**Correction loop hung at ff.** On one die at -40 °C, N20, a single device mirrored from a single N13, sank 4.2 µA instead of 10 µA. The integrator's second stage lost to the Miller path through R3 and C3, vctl latched high and the duty sat at 8 to 28 % for over 20 ns. N13, N15 and N20 are now 16 unit instances of one fin each.

**Duty off centre at ff.** Over thirty dies at ff the duty's mean sat at 49.71 to 49.74 % at 2.4 GHz (R51), and the nominal die settled at 49.77 and 49.79 % (the buffer bench's steps run on for 20 ns at 9261f4a, transistor decks, shared machine). Two causes added up. The averages carry 27 to 103 mV of ripple, and the mirror node rippled with them while amp stayed still, so the detector's two halves rectified it unequally and held the averages' mean 0.2 to 3.0 mV apart, although their DC balance lies within 0.25 mV. The complement inverter also trips up to 2 % of vdd off vdd/2, and the 55 ps edge of out at ss turned that into +0.14 % of duty. A 20 fF capacitor now holds the mirror node, and the driver (N9, N10) has twice its fins. A larger capacitor or larger averaging capacitors centred the nominal die further but slowed the loop's fast pole at ss to 1.0 to 1.7 ns, which would have raised the bench's CPU by about half, so they were not kept. With both changes the nominal die reads 49.888 and 49.926 % at ff and 50.031 and 50.074 % at ss at rest (`python3 -m riolock.duty_centre` at e86b53d), so the aim of 50.00 ± 0.05 % is still missed at five of the ten points of the five corners, by the remaining detector offset at ff, ff_hot_low and ss_rc_low and by the complement's skew at ss.

**Mirror capacitor over the area.** The ideal 20 fF capacitor on the mirror node counted as 10 um2 of metal fingers and took the area from 17 235.9 to 17 245.9 um2. Built as a PMOS capacitor of 666 fins (Ncap[1:2]) it adds 1.65 um2, and the count reads 17 237.6 um2 at aae2acf, still above 17 236 um2. The device is near its threshold at the mirror's 0.50 V and gives 0.0301 fF a fin at tt (Duty centre of the output buffer, PMOS capacitor on the mirror node). Within 17 236 um2 there is room for one device of at most 15 fins, about 0.45 fF, so the area stays open while the mirror node keeps 20 fF.

## Regulator under mismatch

Each figure here comes from the regulator's .ac in `blocks.regulator` on stand-ins fitted to the nominal ring at that corner, with a 15 mV threshold shift (`riolock.mismatch`, by name) on every transistor of the regulator and bias cells, seeds 1 to 10.

**Margin and bandwidth lost on single-instance mirrors.** The first run gave 43.7 deg at ff, 10 % of the span (seed 5), 86 MHz at ss, 10 % (seed 8), and vreg 32 mV under vctrl at ff, 90 % (seed 9). Every current ratio of the loop gain was set by one instance a side (stage 2 against the n1 diode, the pass device against its diode, the tail and bleed against Nref, and the bias core and its copy), so at tt the stage-2 current spread from -53 to +158 % and the tail from -59 to +100 %. The input pair, the load and every one of those mirrors are now unit instances, and the n1 diode and stage 2 are 2-stacks of one-fin units, so that 12 and 36 instances set their ratio. The worst seed then gives 54.7 deg at ff and 115 MHz at ss.

**Bias current 4 % high after the split.** With the bias cell's PMOS mirrors at 8 one-fin units a stack position and its NMOS core as 2-stacks, ibias_reg rose from 10.10 to 10.55 uA at tt, because the copies' Vds moved with vpg. RCORE went from 7.8k to 8.15k, which gives 9.99, 10.36 and 10.24 uA at tt, ss and ff against 10.10, 10.35 and 10.34 uA before.

**Deeper stacks in the bias cell bought no margin.** Four-stack PMOS mirrors and core (RCORE 9.6k) and 2-stack tail and bleed mirrors narrowed the unity-gain spread at ff, 10 % from 402 to 668 MHz down to 436 to 669 MHz, but the nominal margin there fell from 59.8 to 58.9 deg, and the worst seed gave 53.9 deg, for 112 more transistors. They were not kept.

**More n1 diode current cost supply rejection.** With mismatch on the n1 diode and stage 2 alone, the margin at ff, 10 % spreads from 53.9 to 62.0 deg, because the n1 pole follows the diode's current. A 1:2 diode ratio with a 240 uA tail raised the nominal margin there from 59.8 to 67.3 deg, and 1:2.5 with 200 uA to 63.0 deg, but the lower DC loop gain let the supply sensitivity at ss, 90 % rise from 0.210 to 0.311 and 0.250 %/%. Both were dropped.

**A 0.75 mA bleed lost the margin at ff.** With Nbleed at 75 fins a unit (0.75 mA nominal), the nominal margin at ff, 10 % of the span fell from 59.8 to 56.0 deg and the worst seed to 49.6 deg (seed 3). The bleed stays at 1 mA, since the pass diode's pole at the ring's lightest load follows it.

**Three-stack n1 diode and stage 2 bought no margin.** With 6 and 18 one-fin units a position in 3-stacks (18 and 54 instances), the nominal margin at ff, 10 % fell from 59.8 to 58.5 deg and the worst seed gave 53.8 deg (seed 4) against 54.7. The 2-stacks were kept.

**Blocks bench 4.6 times slower.** The units take the regulator and bias cells from 52 to 502 transistors, and every deck that carries them slows with the count. At tt the blocks bench took 2468 CPU-s on a loaded machine against the README's 537 s, of which the 100 ns regulator step took 1132 s, the supply step 248 s and the two ISF kick runs 152 and 189 s. Parallel units share every node, so a nominal deck can merge each group into one device of summed fins and win this back. Until it does, the bench is over its budget.

**No operating point at ff, seed 1, band 3.** The regulator deck on band 3's stand-in at 10 % of the span found no operating point with seed 1 (gmin and source stepping failed, then the .ac stopped at node xbias.enable_b), while the single-instance design solved the same point. The stand-in's fins 0.1 % higher solve it and give 61.5 deg. This is a convergence failure of the larger netlist, not of the design, but a seeded bench on this deck needs a retry from a nearby point.

## Wire loads doubled

**Ring deck stopped at 1 ps at ff.** With c_wire = 3e-16 the blocks bench stopped at ff in a tuning run of band 0 at 90 % of the span, with "timestep too small" at the 1.01 supply step (2.844 ns) and the deck already at its 1 ps floor (signoff sim at 236c180). The same deck runs through at 0.8 ps and at 0.5 ps. A deck that the kit stops at 1 ps now runs once more at 0.8 ps.

## Charge pump under mismatch

**Up and down parted on one die in ten with 32 units.** With the sources, switches, a full-scale replica and the tracking chain built of 32 units of one fin, seed 3 at tt parted up and down by 18.6 % at vmid and 24.4 % at 10 % of the span (blocks.pump_sweep over seeds 1 to 10, mismatch on the pump alone). On that die the up source, the replica and the down source each moved the ratio by 5 to 7 % in the same direction. The sources, the replica and the tracking chain are now 64 units.

**Pump current rose with 64 follower units.** With the follower at 64 units of 4 fins, its current density halved and the pump current at 10, 50 and 90 % of the span rose by 24, 16 and 15 % at tt. The follower units are now 2 fins, which restores the density of the single devices, and RTRK is 3.2 kohm instead of 12.4/4 kohm to take out the last 3 %.

**Control span grew at the top.** With a 2-stack up source of 64 fins the up current held its law up to 0.584 V at tt instead of 0.550 V, so the control span ended there. The blocks bench then read the supply sensitivity at band 0, 90 % of the span (vctrl 0.552 V), as 0.262 %/% against the 0.25 limit (bench_blocks at tt on merged units, design of 55b63e6). The up source and the replica source are now 3-stacks, and the pump's span is 0.268 to 0.558 V at tt.

**Unmerged pump sweep stops near 0.1 V.** With every unit as its own instance, the nominal blocks.pump_sweep at tt stopped at vctrl = 0.104 V with the 2-stack up source, and at its first point (0.1 V) with the 3-stack of b6245b9 after 872 CPU-seconds, each time once gmin stepping, source stepping and the transient operating point had failed. Every mismatch seed ran through, and an operating point at 0.104 V on its own converges. With identical parallel units merged into one device of summed fins, the sweep runs in about 3 CPU-seconds at tt, ss and ff. The nominal benches must therefore merge the units. The cause in the unmerged netlist is not found.

## PFD wide window

**Flag stuck on the lagging side.** The first sampler took its clock from q_up and q_dn through two inverters into 12-fin gate loads. At ff the lagging pulse lasts only the reset delay, 25 ps, and the loaded stages swallowed it, so that side's flip-flop was never clocked and kept its start-up state: a 20 ps lag read wide. Each side now sets a latch with its own edge and clears it while ref (div) is low, and the delay line runs from that latch, so every pulse clocks its sampler.

**Window 10 ps short at ff.** With a static master latch, a data edge that fell 10 ps before the clock was lost, because the hold loop still drove the old value when the clock closed it, so a 20 ps lag flagged at ff. The master is now dynamic. It holds only while the clock is high, until ref (div) falls, and the slave then holds the verdict statically.

**Reset delay spread 1.66 from ff to ss.** Two light inverters in place of four brought ss to 45 ps but ff to 27 ps, since wire load set most of the delay. The reset path is now wider (NOR 2 and 4 fins, x reset 2 fins, inverters 2 and 4 fins) and a 19-fin gate load on the first inverter sets most of the delay, which gives 30.5 to 48.5 ps over ff to ss.

## Mismatch bench

**Merged pump sweeps cost more CPU.** The first bench ran the pump sweeps of all ten seeds in one DC deck, each seed with renamed copies of its bias and pump. That deck took 53.5 CPU-s at tt, and 28.8 s at a 6 mV step, where one seed alone over the same span at 2 mV takes 1.9 s. Each seed now runs its own sweep.

**PFD runs stopped at ss on six seeds.** At ss the zero-lag PFD case of seeds 1, 4, 5, 7, 8 and 10 read "0 up pulses in one cycle" (seed 1 on the down side), so the bench exited non-zero (`python3 -m riolock.bench_mismatch --corner ss` at 58a5e6b). The deck of `blocks.pfd_pump` starts from an operating point with ref and div high and only q_b_up and q_b_dn held by `.ic`. With the threshold shifts at ss the flip-flop's own operating point is the set state, so up rose 34 ps after the start, before the first source edge, and was still high when the measured cycle began. The fix belongs to `blocks.pfd_pump`, whose rebuilt deck starts with ref and div low and the detector precharged. The bench is left to fail until then.

**Median gain ratio did not save PFD runs.** Placing each die's first flag case with the median ratio of PFD gain to DC current of the dies before it took 21 PFD runs at tt against 23, but 25 at ff against 22, where the ratio spreads from 0.84 to 1.09 over the dies (`python3 -m riolock.bench_mismatch` at a41c862 and 58a5e6b). The bench places the first flag case from the DC current alone again, which also keeps each die independent of the others.

## Merged units and parallel step decks

**Synthetic lock test lost its last reference edge.** The first test of the two-deck flow built each clock from pairs of edges, so the last planned edge had no partner and `match_edges` found 72 reference edges for 73 planned. The test's clock now runs one period past the last edge.

**Monitor input current read on the shunt.** The loop bench's monitor operating point runs with `rshunt=1e9`, which puts 0.395 nA on vctrl_monitor at 0.395 V, and that is the whole of the 0.394 nA it reports at tt. The same deck without rshunt gives 1.47 pA into the monitor and 4.93 uW from its supply, where the drawn netlist with rshunt read 5.13 uW and the merged one 4.95 uW, which points to the shunts on the inner nodes of the 384 units. The power row moves by 0.2 uW of 1.42 mW. The monitor's operating point now runs without rshunt, and the CI run at 80f8446 reads 0.001, 0.000 and 0.001 nA at tt, ss and ff.

**Up and down part at the top of the span on the nominal die.** With the 3-stack up source the up current falls below the down current above about 0.5 V at tt, so the blocks bench reads the nominal mismatch over the span as 9.42 % where the single devices gave 4.86 % (bench_blocks at tt on merged units, b6245b9). At 90 % of the span the currents are 77.9 and 80.9 uA. At vmid they agree within 0.7 %. This is open.

**Mismatch runs at ff without an operating point.** On the unmerged netlist at ff, blocks.pump_sweep of seed 1 found no operating point at vctrl = 0.1 V, and a sweep of seed 3 that started at 10 % of the span (0.315 V) found none there either. Gmin stepping, source stepping and the transient operating point failed in both. Seed 3 runs through when the sweep starts at 90 % of the span, and also with the bias cell's mismatch added. A mismatch bench on this cell must expect such seeds. This is open.

**Blocks bench at ss with the doubled load stops in the edge run.** With the new wide flag the bench runs through the PFD (70 ps flagged, window read as 54.4 ps) and the model, then stops in the jitter estimate with "no rising edge of clk_div in the edge run" (`signoff sim signoff/riolock.toml blocks --corner ss --at c_wire=3e-16` at 6e7eaf2). The divider's first rising edge comes at 0.351 ns, inside the 0.4 ns that the edge run skips after its start, and the run ends before the next one. The PFD answers that edge normally (dn rises at 0.381 ns). This is open in riolock/noise.py.

## Repeated times in a ring run

**A tuning run at tt printed one time twenty times.** The loop bench's band-6 run at 90 % of the span (vreg 0.526 to 0.532 V) stopped with "time does not increase at line 3000" after the regulator and pump were rebuilt. ngspice reached the supply step's breakpoint at 2.9839 ns in steps of about 1e-22 s, and wrdata's default 8 digits printed them as one time. Every deck that writes a table now sets numdgt to 15, and the same run then gives strictly rising times.

## Mismatch bench on unit instances

**Die pump sweeps found no operating point.** On the unmerged pump, the bench's 2 mV sweep from 0.1 V stopped at tt near 0.104 V after gmin stepping, source stepping and the transient operating point had failed. A sweep from the span's top down, started from the merged nominal die's nodes there, ran but needed gmin stepping at every point below 0.471 V and took 245 CPU-s for seed 1 at tt. Each die's pump is now read at three operating points, each in its own deck from the nominal die's nodes at the same vctrl with itl1 raised to 500, where one point of seed 1 converges in 8.3 CPU-s (doc/mismatch_bench.md).

**Several operating points in one deck needed gmin stepping.** Three `op` commands at 0.40, 0.529 and 0.297 V in one deck of seed 1 at tt, with the nodeset of 0.40 V, took 156 CPU-s and needed gmin stepping at two of them. The bench runs one deck a point.

**PFD deck at 12 ps stopped.** The PFD and pump deck of seed 1 at tt with a 12 ps largest step stopped with "timestep too small" at 112 ps, on a node of the reference inverter. The bench runs the deck at 3 ps.

**Three bench processes shared one nominal folder.** Three runs of the bench at one corner, each over some of the seeds, wrote the nominal die into the same folder at once. The bench now takes `--folder`, and each process gets its own.

**Nominal gain ratio read every die's gain high.** With the nominal die's PFD gain over DC current (1.217 for up at tt) times each die's DC current, the predicted gain of the ten dies at tt was 3 to 8 % above the die's own slope (doc/mismatch_bench.md). That is too far to replace the die's second PFD case, so the ratio only places the flag case and two dies needed a third run.

**The regulator step read no level before the step at tt.** In the clean-clone CI run of 80f8446 the blocks bench printed reg_step_unsettled_pct = nan at tt. The ring's first cycle in band 0 at 10 % of the span ran 1.57 ns against 1.34 ns, so no cycle middle fell in the 1.5 ns before the step at 3 ns, and the mean of none was taken. The step now comes after three periods, the level before it is the mean of the last two whole cycles that end before it, and a run with no such cycle stops the bench.

## Loop filter after the pump gain moved

**The fastest die at ff passed 35 MHz.** With the model's pump gain taken from the moving side (1.22 of its DC current at ff with the rebuilt PFD), the nominal blocks bench at ff read 18.71 to 33.55 MHz, and the mismatch bench's seed 7 read 35.67 MHz against the 35 MHz limit (python3 -m riolock.bench_mismatch at b179d33). The filter now holds R = 850 ohm, C1 = 44 pF and C2 = 440 fF, which lowers the crossover by 15 % and keeps the zero and the pole at the same ratio to it. The same die then reads 30.33 MHz, and the nominal range at ff is 15.92 to 28.53 MHz (CI run at 80f8446). The slowest closed-loop pole grew with it, so the loop bench's step segments at ss are 220 ns against 177.5 ns before.

**The mismatch bench's nominal PFD deck found no operating point at ss with the wire load doubled.** The bench reads the nominal die's pump and bias nodes from a plain operating point of its PFD deck, which leaves the detector's dynamic nodes floating, and at ss with c_wire = 3e-16 gmin and source stepping failed on them (signoff sim of the mismatch bench at 6b699e0). The transient itself starts from the detector's initial state, so the bench now runs that deck without the plain operating point when it fails, and the dies' PFD decks then start from the bias nodes of the pump deck.

**The jitter edge run found no divider edge at ss with the wire load doubled.** The blocks bench at ss with c_wire = 3e-16 stopped with "no rising edge of clk_div in the edge run" (signoff sim at 41612d8). The divider's first edge came at 0.351 ns, inside the 0.4 ns that the edge run skips at its start, and the run of 0.75 reference periods ended before the next one. Where a path shows no edge after the skipped start, the run now goes on for 1.75 reference periods, and the same bench then runs through with every row (signoff sim at 4f6a867).

## Logic flow

**Hold repair after the clock tree ran out of buffers.** The first flow run stopped in its post-CTS repair with RSZ-0060 (max buffer count reached) after 190 hold buffers, with the worst hold slack still at -43 ps. Two causes added up. The register bus inputs were timed from the ideal clk_ctl edge, so every one of them missed hold by about the whole clk_ctl insertion delay. With both corners in one session, clk_ctl also carried the slow corner's latency up to its divider at the fast corner (276 against 112 ps of source latency), which made the clk_ref to clk_ctl paths miss hold by 247 ps where a single-corner session finds about 75 ps. The bus and control ports now count their delays from the clk_ctl port (-reference_pin), which leaves them the tree after that port to repair (59 ps at the fast corner), and the post-CTS repair may add buffers up to 60 % of the instances. The flow then closes with 262 hold buffers. Timed one corner at a time, the routed design keeps 85 ps of hold slack at the slow corner and 30 ps at the fast one, and without hold repair it misses by 182 and 96 ps (doc/flow.md).

## Output buffer at the cold crossing

**The fast pole after the nominal move did not read at ss and -40 °C.** The buffer bench stopped with "no fast pole after the nominal move: the values do not decay (ratio -0.03618 a step)" (`signoff sim signoff/riolock.toml buffer --corner ss --at temp=-40` at 9f4a388). At 2.4 GHz the fast part of the detector's input settles within one cycle, so its remainder after the first sample changes sign while it falls about 30 times, and at 3.2 GHz it overshoots once (ratio -0.25). The fit of one sample against the next now takes a negative ratio as a decay too, with the time constant of its envelope, and reads 0.126 and 0.228 ns there.

**The output buffer dropped pulses at 3.2 GHz at ss and -40 °C.** With the poles read, seed 2 at 3.2 GHz fell into a mode where out rises on every third edge of clk_vco and vctl swings from 0.25 to 0.39 V within each cycle. The bench stopped there, because its read window held one whole cycle of out. The bench at 5857ba2 on seed 2 alone (`python3 -m riolock.bench_buffer --seeds 2`, given the crossing's header and netlist through the SIGNOFF_ variables) gives the same mode and now stops with "out gives 2 rising edges for 5 of clk_vco". The vctl-gated devices N1 and N4 of 2 fins starve the duty adjust stage there, so x reached only 0.59 V of 0.665 V even on seed 1, which settled. With 4 fins each the same run of seed 2 settles at 49.151 and 49.033 % with x at full swing, but at tt the stage's gain halves, so the fast pole at 2.4 GHz grows from 0.358 to 0.745 ns and the bench takes 347 CPU-s against 203 s (`signoff sim signoff/riolock.toml buffer --corner tt` at b3e35d2, machine loaded). Neither C3 halved (0.742 ns) nor, in addition, R3 doubled (0.612 ns at tt, and seed 2 at 3.2 GHz then rang at the cold crossing without settling) brought it back. N1 and N4 now have 3 fins each. Seed 2 then settles at 49.146 and 49.026 % at the cold crossing, and at tt the fast pole is 0.558 ns and the bench takes 252 CPU-s.

**A die at ff did not pass the settling criterion in four runs.** With the 3-fin vctl devices, seed 4 at 3.2 GHz at ff moved the Miller zero's node three times and still owed 0.117 % of duty by the slow pole after the fourth run (duty 49.285 %), so the bench stopped (`signoff sim signoff/riolock.toml buffer --corner ff` at 801137a). The die's answer to a move read -0.741, then -1.654, against -0.743 on the nominal die, so each move overshot. Seven of the twenty points at ff needed four runs. With a fifth run allowed, the same die went on to owe 0.167 % (`signoff sim` at 493e755), because each move excites a mode of about 2 ns in the drive on R3, slower than the die's 0.30 ns fast pole, so each run ended before the drive had settled. A point may now take five runs, and the fourth and fifth wait two and four times five fast time constants.

## Block decks

**Monitor transient stopped at the enable edge.** benches/vctrl_monitor_tran.sp stopped with "timestep too small" at 3.5003 us at tt, 0.35 ns into the enable edge and before any flag moved, at every maximum step from 1 ns to 20 ps. The node voltages had turned to NaN. The kit's OSDI transistor model has no voltage limiting, so when the kit inverter driving enable switched its 1 fF net within one step, Newton's iterates on that net ran to 2, 6, 40 and 1e5 V and the model returned NaN, and ngspice starts every shorter retry from that NaN. The kit inverters on the flags, whose outputs drove nothing, failed the same way once enable came from an ideal source. The deck now raises enable from an ideal source in 20 ps and loads each flag with a synchronizer flop's D pin (0.59 fF), and it runs through at tt, ss and ff at a 0.2 ns step (doc/monitor.md).

**Pump transient deck slow and its release step misread.** benches/charge_pump_tran.sp held the hold case and the drift case in one netlist, so each of its two transients carried both, and it had been seen to stop at 14 ns of its 300 ns hold run after 5.5 CPU-minutes at tt. At b518880 it ran through at tt in 188 CPU-s. The cases are now two decks on the loop filter cell, 63 CPU-s together at tt. A first cut of the hold case to 180 ns, with the hold released at 150 ns, read a release step of -12.5 mV, because the filter's C1 was still 12 mV short of vctrl when the hold buffer let go. The release is now read on its own copy of the pump with the filter preset to vmid, and gives 1.12 mV (doc/pump_transient.md).

**Pump matching over the span not reached.** The mismatch at the span's top stays near the 10 % that ends the span, because the up source leaves its law first and the down source keeps its own. A mirror-loaded replica amplifier let the up source hold its law 10 mV higher, which moved the span with it and raised supply_sensitivity to 0.224 %/% at tt. Slaving the down side to the up side met 2.2 % at every corner on the DC sweep, but its replica loop ran in a limit cycle with the pulses (-18 ps of static offset), and with a 1 pF dominant pole it drifted from one reference period to the next, so the blocks bench stopped in its spur read. The pump is unchanged (doc/attempts/pump_span_matching.md).

**Supply step still read in the start tail on the rebuilt circuits.** On the rebuilt regulator the worst supply point at tt moved to band 0 at 90 % of the span, where every band capacitor is switched in and no plate floats. There the period stays within 0.0015 % from 1 to 70 ns while the level shifter's input moves by 160 mV, so that input does not reach the period and the tail comes from the floating plates alone. In band 7 at 10 % the tail is 0.14 % at 2 ns and 0.0005 % at 55 ns, and a step at 11 ns reads 0.0937 %/% against 0.1426 %/% at 70 ns (decks written from the operating points of a tt blocks run at 9f4a388, doc/step_size.md). The bench now fits a line to the periods of the 10 ns before the step and moves the step from 10 ns to 65 ns when that line would shift the period by more than 3 % of the step's own shift. In band 0 the step still reads 4.5 to 8.1 % under the .ac figure at DC (at 90 % of the span at tt and ss and at 10 % at ff, fcfb6d8). At tt and 90 % the regulator passes 0.0605 of a vdd step to vreg on the running ring (1 ps run above) where the .ac on its stand-in gives 0.0639, which accounts for most of that gap. In band 7 at 10 %, where the two agree (0.0142), the step reads 1.1 % above the .ac figure at ss and -40 °C.

## Crossings on the rebuilt circuits

**Ring deck stopped on its start tail at ff with the passives at 1.2.** The blocks bench at ff, r_scale = c_scale = 1.2 (signoff sim at 619fa1f) stopped in its first tuning runs with "band 7 at vreg 0.5848 V, level 0: ring period still moving by 0.022 % across the window". That ring runs at 111 ps, so its first level lasts 1.41 ns, and its period still crept up by 0.05 % over the first 1.3 ns against the 0.02 % that the window allows. A ring run whose window still drifts now runs once more with its first level 20 periods longer, read from after those periods, and the same crossing then runs through (signoff sim at caf638e). No run at tt, ss or ff drifts, so their decks are unchanged.

**supply_sensitivity missed at two crossings.** At ff, 105 °C, 0.665 V the row reads 0.2563 %/% and at ss with the passives at 0.8 it reads 0.2882 %/%, against 0.25 (signoff sim at 619fa1f). Both are worst at DC in band 0 at 90 % of the span, where the regulator's .ac passes 0.099 and 0.096 of a vdd change to vreg against 0.058 at ff and 0.077 at ss on the locked corners. The row adds the ring's direct path to vdd by magnitude, and with the signs kept the same .ac figures give 0.2288 and 0.2571 %/%. The supply step on transistors at the same points reads 0.2108 and 0.2392 %/%, under the limit. The regulator's first stage was rebuilt for it (next section).

**Spur deck unsettled at ff with the passives at 1.2.** With the ring tail mended, the same crossing stopped in the spur deck with "the fundamental on vreg moves by 2.559 uV from period to period against 32.430 uV, not settled" (signoff sim at caf638e), after every block figure had printed. The read starts 3.75 ns after the first edge, the floor set from the slowest ripple at ss, and the -40 °C devices with 20 % larger capacitors settle more slowly. A spur deck whose periods disagreed was made to run once more with its read two and then four times as late (signoff sim at c2cd3cd and d42f431). At 7.5 and 15 ns the periods still differed by 1.266 uV, against 0.43 uV allowed, while each lag case's own fundamental stayed within 0.3 uV of its value at 3.75 ns. The spread is steady rather than unsettled, so the re-read was taken out again, and the crossing's spur has no figure (doc/attempts/crossings_rebuilt.md).

## PFD reset delay over corners and seeds

**Reset delay under 30 ps on half the dies at ff.** The reset path had a 19-fin nmos gate load with its channel at vss and a 19-fin pmos load with its channel at vdd on rst_1, and every device of the reset loop was one instance. That gave 38.5, 48.9 and 31.0 ps at tt, ss and ff (CI run at 80f8446), 1.58 times from ff to ss, and 29.1 to 32.7 ps over seeds 1 to 10 at ff (python3 -m riolock.pfd_window at 6e7eaf2), since each single device carried its whole 15 mV. A falling node loaded by nmos gates with their channel at vss slows less at ss than one loaded by pmos gates with their channel at vdd: a 2-fin inverter into 19 fins of either load fell 1.31 and 1.71 times slower at ss than at ff (a one-stage deck on the kit's models, not kept). rst_1 now carries nmos loads alone, 16 units of 11 fins. The stages of the loop whose delay spreads most over the corners were made faster (x reset 4 units, q_b pull-up 8 units, up and dn pull-downs 8 units, rst driver 8 units), so the loaded stage sets more of the delay, and the devices that set the pulse width are now unit instances. The ratio fell to 1.24 and every seed at every corner lies within 30 to 50 ps (doc/pfd_reset.md).

**pfd_window stopped at ff.** On the unmerged netlist the deck of nine cases, each with its own 1538-transistor pump, stopped with "timestep too small" on the pump's output after four CPU-minutes at ff. pfd_window now merges the units of every cell but the PFD, whose units keep their own shifts under a seed.

**Spur deck stopped at 10 ps after the PFD change.** With the 8-unit up and dn pull-downs the blocks bench at tt stopped in the spur deck with "timestep too small" at 187 ps, on a node of the bias cell (signoff sim at 88a5010). The same deck ran at 5 ps. The spur deck now halves its step when ngspice stops it, as the ring decks do, and at tt it then reads -80.7 dBc in 17.6 CPU-s.

## Mismatch bench, whole cycle

**The stopped PFD deck left out the idle current.** Each die's PFD and pump deck stops 0.2 of a reference period after the edge, and the bench read each die's static error from the charge up to that stop. After the pulses the pump's output keeps its idle current, the difference of the off switches' leakage, for the rest of the period. It is small at tt (-3.3 nA on the nominal die) but reaches +25 nA on the nominal die and +50 nA on seed 10 at ss, where the stop left out up to a quarter of a die's zero-lag charge. Each case now adds its die's idle current over the rest of the period and the nominal die's remainder beyond it, read from a deck over the whole period, and the worst static error at ss reads 18.67 ps where the stop gave 20.47 ps (doc/mismatch_bench.md).

**Regulator supply rejection at the span's top.** At the two crossings that miss supply_sensitivity the regulator's DC loop gain at 90 % of the span is 9.7 and 25.4 against about 60 at 10 %, and the open-loop path from vdd to vreg is 1.06 and 2.54. The d1-side input stack of the error amplifier has 0.13 V across it there at both crossings, and the n1-side stack 0.10 V at ff, 105 °C, 0.665 V, because the tail follows vctrl up while d1 and n1 stay put, and at r_scale = 0.8 the larger bias current pulls d1 down to 0.31 V. tt at 105 °C and 0.665 V reads 0.2541 %/% for the same reason. The n1 diode and stage 2 are now 3-stacks of 5 and 15 one-fin units a position, which lift n1, and the mirror load's units are 24, 24 and 6 fins, which lift d1. The upper device of every input stack then keeps at least 11 mV above its vdssat at the top of the span at every corner, and the load's n1 side at least 26 mV. The wider load puts a pole at d1 that cut the phase margin at the bottom of the span at ff to 52.8 deg on 130 pF, so the decap is now 180 pF (60.9 deg). The n1 diode cannot be lifted further, because n1 sits about 40 mV higher at ss_rc_low and the load's n1 side would leave saturation there. Thirty-eight trials on the regulator's .ac are recorded in doc/attempts/crossing_supply.md, with the blocks bench's figures of the chosen circuit.

**Loop bench at ff: start not settled, then the frequency step read from the start's tail.** In the clean-clone CI run at ebb44f1 the loop bench stopped at ff because the 16 cycles before the steps drifted by 0.66 ps against the 0.5 ps allowed. The open loop had corrected vctrl by 0.91 mV for 3.2 GHz and shifted vctrl and vreg by that much, but not the regulator's inner nodes, and the log-linear correction was about 50 uV off, so the closed loop pulled vctrl down by 40 uV through the start window. The open loop now runs again at the corrected vctrl while the correction exceeds 0.1 mV (0.09 mV left at ff). In the next CI run (37c2ee2) the start settled at every corner, but at ff it still sat 1 ps above the loop's final static error, because 16 cycles are three time constants there. The frequency step's tail then crossed the start's mean and the agreement read 38.5 %. Each step is now compared less the static error that its own segment settles to after five time constants, net of the model's remainder over the same cycles. The clean-clone CI run at 82ba5c6 reads 10.80, 13.03 and 9.27 % for the phase step and 3.53, 1.90 and 5.09 % for the frequency step at tt, ss and ff, where the start's mean had given 10.77, 13.50, 7.33 and 3.81, 2.09, 38.47 % at 37c2ee2. The ff start window still drifts by 0.49 ps against the 0.5 ps that its check allows.

## Loop bench at the crossing corners

**Phase step not settled at ff_hot_low.** On the circuits of dbedc2c the loop bench at ff_hot_low stopped because the last 8 phase errors of the 200 ps step drifted by 0.56 ps against the 0.5 ps allowed (`python3 -m riolock.bench_loop --corner ff_hot_low`, run at dbedc2c). The model's slowest closed-loop pole is 15.2 ns there, and the segment ran 45 cycles, but the transistor loop's tail decayed with about 26 ns, read from its phase errors after the overshoot. A step deck whose step segment has not settled now runs once more with that segment 1.5 times as long, from the same settled start. At ff_hot_low the phase deck then ran 68 cycles and settled within 0.13 ps, drift 0.11 ps, and the phase step agreed with the model within 14.50 % (the same run). The rerun adds one deck's CPU, 461 s there on a loaded machine.

## Three-sigma figures and the spur deck at the crossings

**Regulator bandwidth's tail at ff_hot_low.** The mismatch bench at ff_hot_low (66dadad, two workers) gives a worst of ten of 162.1 MHz for the regulator's closed-loop bandwidth at the span's ends, but 255.8 MHz mean and 60.8 MHz sigma over the seeds, so the mean less three sigma is 73.4 MHz against the 100 MHz limit of reg_bandwidth_3sigma. The spread comes from 90 % of the span, where the dies read 162 to 328 MHz while 10 % of the span reads 600 to 832 MHz, because the error amplifier has least drain room at the top of the span on the low supply. It is not fixed yet. The regulator's repair at the top of the span is expected to fix it, and the bench must run again at every corner on the repaired regulator (doc/mismatch_bench.md).

**Spur deck stopped at tt, 105 °C, 0.665 V.** The spur deck read its fundamental 3.75 ns after the first edge, while vctrl's drift in each lag case was still changing (-0.74, -2.30 and -0.79 mV/us over three periods in one case). The line fitted through the window's two period means left a different ramp in each period, so the fundamental moved by 1.26 uV between periods against 0.59 uV allowed, and the blocks bench stopped with every other figure printed. The deck now reads again 4 and then 12 periods later while the fundamental still moves, and past that gives the spur at its bound. At 66dadad the read 4 periods later settles within 0.001 uV and gives -63.4 dBc (doc/attempts/crossings_rebuilt.md).

## PFD drive balance and start current

**13 ps of static phase error on the nominal die.** At zero lag the up pulse was 37.4 ps and the dn pulse 45.9 ps at tt, and the cycle's charge -0.759 fC (-0.586 fC at ss, -0.914 fC at ff, blocks bench in the CI run at d600820), about +13 ps at every corner, while the pump's DC currents agreed within 1 %. The PFD's up and dn drivers were alike, but up and up_b drive the pump's 24-fin up switch and its dummy and dn and dn_b drive 8-fin switches, so the up switch turned on late and its dummy off late. The up side's inverter and q_b pull-up are now three times the dn side's, its q_b pull-down 18 units against 8, and its pass gates 3 fins. The zero-lag charge over the whole cycle reads CHARGE_RANGE at the five corners (doc/pfd_reset.md).

**The up side three times the down side moved the charge with temperature.** With every up-side device three times its dn twin and the q_b pull-downs at 6 and 2 units, the charge moved from -0.073 fC at ff to +0.226 fC at ss, and the hot corners read more up charge than the cold ones by about 0.24 fC whatever the centre. Larger q_b pull-downs on both sides (18 and 8 units) and a sharper dn rise (3 units) halved that spread, and the pass gates stayed small, since at 6 or 9 fins they widened it. About 0.05 fC of what is left is the pump's idle current at 105 °C.

**Reset delay past 50 ps with the new drivers.** The heavier loads on q_b lengthened the reset loop, and with the 176-fin load on rst_1 the dn pulse reached 58.7 ps at ss. The load is now 108 fins (12 units of 9), which puts the reset delay at 32.4 to 45.1 ps from ff to ss.

**The blocks bench read the PFD charge to its stop.** blocks.pfd_pump integrated the pump's current only up to 0.4 of a period, so the blocks, loop and spur benches left out the idle current over the rest of the cycle, which the mismatch bench alone added. blocks.pfd_pump now adds it to every case and blocks.pfd_tail reads the remainder, and the mismatch bench calls them.

**The model's lock flag in the wrong units and its offset from DC currents.** The model compared the edge lag with the wide window read as a pulse difference (37.5 ps at tt), while the transistor PFD set wide between 40 and 50 ps of lag, and it took its static offset from the pump's DC currents alone, which missed the 13 ps of R37. The blocks bench now reads the window in lag from its flag cases 5 ps apart, and the model gives the dn pulse a skew (pfd_skew) that puts its static offset where the PFD run's zero-lag charge puts it. lock_time stays at 1.579 us and the logic bench passes.

**An enable draws 11 to 19 mA, and a cold start as much as a restart.** An enable after a stop, with vctrl still at its lock value, peaks at 19.24 mA at tt and 12.86 mA at ss against about 2.1 mA settled (blocks bench, restart_peak_ma). The blocks bench's cold start, with vctrl ramping from 0 V through the hold buffer, peaks at 18.10 and 11.07 mA. The regulator's first stage does nothing while vctrl is below about 0.2 V, because its tail follows vctrl, so vreg stays at 0 V while the hold buffer lifts vctrl, and once the stage wakes it turns the pass device fully on and charges the 130 pF decap to about 0.3 V within 4 ns. A start limit was built and withdrawn (ef44efe, reverted in the next commit). A follower held the gate of stage 2 at a one-unit replica of the n1 diode and the bleed was held off until a latch saw vreg up and n1 below the clamp, and a stacked NMOS drained vctrl while enable was low (doc/attempts/soft_start.md). On the schematic with `python3 -m riolock.bench_blocks --corner C`, the cold and restart peaks fell from 13.69 and 13.80 mA at 1ce543a to 2.44 and 2.24 mA at tt, and read 2.26 and 2.03 mA at ss. The switched bleed gate cost the regulator's rows, though: at tt reg_bw_mhz fell from 272.7 to 254.0, supply_sens_pct rose from 0.1723 to 0.1827, reg_step_unsettled_pct from 0.00 to 0.09 and rj_ps from 3.07 to 3.26. At ff the latch, which is bistable wherever the amplifier is asleep, stopped the regulator's DC sweep at vctrl = 0.058 V. The schematic is therefore still that of 1ce543a. C1 drains through the 850 ohm filter resistor with a time constant of at least 37 ns, so no discharge device empties it within one 10 ns clk_ctl cycle, the shortest stop that the sequencer allows, and the restart case stays the worst short stop. Note that ff_hot_low settles at 3.20 mA after a start and ss_rc_low at 2.96 mA (1ce543a), and at ff_hot_low the bleed takes 1.85 mA, so no start can peak under 3 mA there without a smaller steady current.

## Lock copy

**Datasheet tests failed on a new locked row.** When the locked limits gained supply_sensitivity_3sigma, three tests of tests/test_datasheet.py failed, because riolock.datasheet requires every row of the limits to name its source and the new row had none. The row now has its source (schematic with mismatch, .ac and ring runs), and the datasheet prints it as not measured until the mismatch bench gives its figure. The tests pass at dd5e44c.

## PFD decks and operating points on the dies

**Pump gain misread at 3 ps.** At a 3 ps largest step the PFD and pump decks did not resolve the switches' turn-off at the reset edge, and each case's charge was off by 0.02 to 0.07 fC. The mismatch bench reads each die's gain as the chord of two cases 10 to 13 ps apart, so its dies' gains were off by up to 20 %, and the nominal die at ff read 0.815 and 1.234 of DC for up and down where 1 ps gives 1.035 and 1.020 (design review finding R49). The decks now run at a step chosen against 0.25 ps runs (1 ps for the mismatch bench, 0.75 ps for the blocks bench), and the dies' decks stop at 0.12 of the period instead of 0.2 to pay for it.

**Operating point lost on a sound die.** At ff, on a die outside the bench's seeds, the pump deck's operating point from the nominal die's node set ended with "trouble with node xbias.enable_b" and every node NaN, and the bench stopped without a figure (R50). The same die converges without the node set, or from the last point of a ramp of supply and enable together. Each operating point of a die now tries those two starts in turn after the node set, and the die prints the start that each deck used.

## Regulator over dies

**A single-level input pair passed the supply into the tail.** With each side of the pair as one level of 24 units of 16 fins, the tail had 95 mV of room at ff, 10 % of the span (49 mV with the 3-stacks), and the pair lost its triode devices, but the supply row on the nominal die rose from 0.2133 to 0.3214 %/% and the bandwidth at 90 % of the span spread 37 % over seeds 1 to 30 (`python3 -m riolock.regulator_population --corner ff`, schematic edit on c079fff). A single device's drain conductance lets the load's supply current move the tail. The 3-stacks stay until the first stage is rebuilt (Regulator margin, bandwidth and supply row over dies, Candidates).

**Stage 2 at twice the current over a 3:1 n1 diode halved the crossover.** Doubling Nmirror to 48 units doubles stage 2's current, and with the n1 diode still a third of stage 2 the n1 current and gm doubled with it, so the regulator's bandwidth at ff, 10 % of the span, fell from 656 to 283 MHz. Stage 2 is now 6 times the n1 diode. The same candidate built the n1 diode and stage 2 as 6-stacks for more instances, which cost 4.6 deg of margin from their gate capacitance on n1 and found no operating point on two dies at ff, so they stay 3-stacks.

**The regulator's bandwidth and supply rows on the population.** After the pass-mirror change (5de7a93) the bandwidth at ss, 90 % of the span, reads 93.72 MHz at mean less three sigma over seeds 1 to 30 (96.59 before, 100 MHz limit), lower because the bleed's 4 % cut lowers the pass device's gm, and the supply row at ff, 10 % of the span, 0.2856 %/% at mean plus three sigma (0.2893 before, 0.25 limit), and 0.2658 %/% at ss_rc_low, 90 % of the span. Both are open. A tail of twice the units held the bandwidth at 96.56 MHz but added 0.92 um2 of area, so it was left out. The tail and the bias cell set the first, and the pair, bias and load the second (Regulator margin, bandwidth and supply row over dies, Rows that stay open).
