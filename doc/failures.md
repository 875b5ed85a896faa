# Design failures

Each entry says what failed, why, and how it was fixed. Figures name the bench and corner that showed them.

## Regulator

**No point to break the loop.** The amplifier sensed vreg directly, so the .ac bench had nowhere to open the loop. A 10 ohm sense resistor (Rsense, vreg to vsense) was added as the break point, which the benches open with `alter`.

**Rejection stuck at 16 to 23 dB.** The diode-side input device and the PMOS load passed vdd ripple to the amplifier input (benches/regulator_psrr.sp, tt). Stacking the input pair and the load, two devices in series each, brought the rejection to about 30 dB at tt and ff.

**Amplifier saturated at vctrl = 0.48 V.** The closed-loop gain fell by 3 dB because the diode-side drain sat only 40 mV above the tail. The load was widened to 64 fins and stage 2 shrunk to 6 fins.

**Operating point failed at ff.** Gmin stepping met a singular matrix at the OSDI thermal nodes, and changing gmin or the iteration limit did not help. A `.nodeset` on the amplifier's inner nodes in the benches fixed it.
