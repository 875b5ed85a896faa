Control-voltage monitor slow ramps, enable and settling
.include header.spice
.include cells.spice
.option method=trap

* monitor alone on vdd, the rest on vdd_aux
Vdd vdd 0 {vdd}
Vdd_aux vdd_aux 0 {vdd}

* bias ladder at 3.2/7 and 4.8/7 of vdd
Rlow_bottom vlow 0 {32k * r_scale}
Rlow_high vhigh vlow {16k * r_scale}
Rhigh_top vdd_aux vhigh {22k * r_scale}

* vctrl ramps at 0.1 V/us, disabled up to 3 us and enabled after
.param bottom = 0.26
.param top = 0.54
.param mid = {4 / 7 * vdd}
.param over = {4.8 / 7 * vdd + 0.02}
.param under = {3.2 / 7 * vdd - 0.02}
Vctrl vctrl_src 0 pwl(0 {bottom} 0.2u {bottom} 3u {top} 3.1u {top} 3.3u {bottom}
+ 4u {bottom} 6.8u {top} 7u {top} 9.8u {bottom} 10u {bottom} 10.005u {mid} 10.4u {mid}
+ 10.405u {over} 10.8u {over} 10.805u {mid} 11.2u {mid} 11.205u {under} 11.6u {under}
+ 11.605u {mid} 12u {mid})
Rctrl vctrl_src vctrl 2k

* enable rises at 3.5 us in 20 ps, as from the sequencer's flop
Venable enable 0 pwl(0 0 3.5u 0 3.50002u {vdd})

Xmonitor vctrl vlow vhigh enable below above vdd 0 vctrl_monitor

* Each flag drives the D pin of its first synchronizer flop, 0.59 fF in the kit's LVT
* liberty at TT. A kit inverter here left its output unloaded, and its edge then broke
* the transient (doc/failures.md).
Cbelow_load below 0 0.59f
Cabove_load above 0 0.59f

.control

* Cap the step at 0.2 ns. Longer steps across a flag edge failed (doc/monitor.md).
echo "monitor: 12 us transient, trap, maximum step 0.2 ns"
tran 1n 12u 0 0.2n
let full = v(vdd)[0]
let half = full / 2
meas tran vlow_level find v(vlow) at=5u
meas tran vhigh_level find v(vhigh) at=5u

* flags and supply while disabled
meas tran above_disabled max v(above) from=0 to=3.5u
meas tran below_disabled max v(below) from=0 to=3.5u
meas tran supply_disabled avg i(vdd) from=0.2u to=3.4u
let above_disabled_v = above_disabled
let below_disabled_v = below_disabled
let disabled_na = -supply_disabled * 1e9
echo "above_disabled_v = $&above_disabled_v"
echo "below_disabled_v = $&below_disabled_v"
echo "disabled_na = $&disabled_na"

* below asserts after enable with vctrl at the bottom
meas tran enable_delay trig v(enable) val=$&half rise=1 targ v(below) val=$&half rise=1
let enable_ns = enable_delay * 1e9
echo "enable_ns = $&enable_ns"

* trip points on the slow ramps
meas tran above_on_time when v(above)=$&half rise=1 from=4u
meas tran above_off_time when v(above)=$&half fall=1 from=4u
meas tran below_off_time when v(below)=$&half fall=1 from=4u
meas tran below_on_time when v(below)=$&half rise=1 from=4u
meas tran above_on find v(vctrl) at=$&above_on_time
meas tran above_off find v(vctrl) at=$&above_off_time
meas tran below_off find v(vctrl) at=$&below_off_time
meas tran below_on find v(vctrl) at=$&below_on_time
let above_offset_mv = ((above_on + above_off) / 2 - vhigh_level) * 1000
let above_hysteresis_mv = (above_on - above_off) * 1000
let below_offset_mv = ((below_off + below_on) / 2 - vlow_level) * 1000
let below_hysteresis_mv = (below_off - below_on) * 1000
echo "above_offset_mv = $&above_offset_mv"
echo "above_hysteresis_mv = $&above_hysteresis_mv"
echo "below_offset_mv = $&below_offset_mv"
echo "below_hysteresis_mv = $&below_hysteresis_mv"

* settling after 20 mV steps past each threshold
meas tran above_rise trig v(vctrl) val=$&vhigh_level rise=1 from=10.2u targ v(above) val=$&half rise=1 from=10.2u
meas tran above_fall trig v(vctrl) val=$&vhigh_level fall=1 from=10.6u targ v(above) val=$&half fall=1 from=10.6u
meas tran below_rise trig v(vctrl) val=$&vlow_level fall=1 from=11u targ v(below) val=$&half rise=1 from=11u
meas tran below_fall trig v(vctrl) val=$&vlow_level rise=1 from=11.4u targ v(below) val=$&half fall=1 from=11.4u
let above_rise_ns = above_rise * 1e9
let above_fall_ns = above_fall * 1e9
let below_rise_ns = below_rise * 1e9
let below_fall_ns = below_fall * 1e9
echo "above_rise_ns = $&above_rise_ns"
echo "above_fall_ns = $&above_fall_ns"
echo "below_rise_ns = $&below_rise_ns"
echo "below_fall_ns = $&below_fall_ns"

* flags settled between the steps
meas tran above_over min v(above) from=10.6u to=10.8u
meas tran above_mid max v(above) from=11u to=11.2u
meas tran below_under min v(below) from=11.4u to=11.6u
meas tran below_mid max v(below) from=11.8u to=12u
echo "above_over_v = $&above_over"
echo "above_mid_v = $&above_mid"
echo "below_under_v = $&below_under"
echo "below_mid_v = $&below_mid"
.endc
.end
