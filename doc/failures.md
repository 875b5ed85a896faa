# Design failures

Each entry says what failed, why, and how it was fixed. Figures name the bench and corner that showed them.

## Regulator

**No point to break the loop.** The amplifier sensed vreg directly, so the .ac bench had nowhere to open the loop. A 10 ohm sense resistor (Rsense, vreg to vsense) was added as the break point, which the benches open with `alter`.

**Rejection stuck at 16 to 23 dB.** The diode-side input device and the PMOS load passed vdd ripple to the amplifier input (benches/regulator_psrr.sp, tt). Stacking the input pair and the load, two devices in series each, brought the rejection to about 30 dB at tt and ff.

**Amplifier saturated at vctrl = 0.48 V.** The closed-loop gain fell by 3 dB because the diode-side drain sat only 40 mV above the tail. The load was widened to 64 fins and stage 2 shrunk to 6 fins.

**Operating point failed at ff.** Gmin stepping met a singular matrix at the OSDI thermal nodes, and changing gmin or the iteration limit did not help. A `.nodeset` on the amplifier's inner nodes in the benches fixed it.

## Charge pump and bias

**Replica amplifier out of range at ss.** With a 12:1 mirror ratio the replica's diode-loaded amplifier sat off its tail midpoint, which left a 45 mV offset and up to 18 % mismatch (benches/charge_pump_dc.sp, ss). The ratio went back to 8:1, with a 2-stack nfin 32 up source and nfin 24 switches for headroom.

**Up current overshoot on a vctrl step.** A 50 mV step pushed the up current to 190 % of nominal because the replica compared against vctrl directly. A 10 ns input filter (20 kohm, 500 fF) and a 200 fF replica capacitor brought the overshoot under 10 %.

**Operating point failed at ff with the blocks disabled.** A disabled pump and bias at -40 C gave a singular matrix. The decks that hold these cells disabled use `.option rshunt=1e9`.

## Phase-frequency detector

**wide always high.** The first version sampled up and dn too early, with a 6-inverter delay, so every cycle was flagged (benches/pfd_tran.sp, tt). A 20-inverter delay moved the sample past the reset pulse.

**No DC solution.** The dynamic nodes leave the operating point undefined. The PFD benches ramp the supply and start with `uic`.

## Control monitor

**Gain stages unbalanced.** A gain-stage device sat 0.1 V off its mirror, giving a large nominal offset. Both gain stages were rebuilt as copies of the mirror's output side, which brought the nominal offset within about 1 mV.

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
