Control-voltage monitor trip points
.include header.spice
.include cells.spice
.option method=trap

* the monitor alone on vdd, the rest on vdd_aux
Vdd vdd 0 {vdd}
Vdd_aux vdd_aux 0 {vdd}

* bias ladder at 3.2/7 and 4.8/7 of vdd
Rlow_bottom vlow 0 {32k * r_scale}
Rlow_high vhigh vlow {16k * r_scale}
Rhigh_top vdd_aux vhigh {22k * r_scale}

* vctrl steps 20 mV past each threshold in 5 ns, then rises with the monitor off
.param mid = {4 / 7 * vdd}
.param over = {4.8 / 7 * vdd + 0.02}
.param under = {3.2 / 7 * vdd - 0.02}
Vctrl vctrl_src 0 pwl(0 {mid} 0.2u {mid} 0.205u {over} 0.6u {over} 0.605u {mid} 1u {mid} 1.005u {under}
+ 1.4u {under} 1.405u {mid} 1.8u {mid} 1.805u {over + 0.03} 3u {over + 0.03})
Rctrl vctrl_src vctrl 2k

* enable through a kit inverter, dropped at 2 us
Venable enable_src 0 pwl(0 0 2u 0 2.001u {vdd})
Xenable_drive 0 vdd_aux enable_src enable INVx2_ASAP7_75t_L

Xmonitor vctrl vlow vhigh enable below above vdd 0 vctrl_monitor
Xbelow_load 0 vdd_aux below below_b INVx2_ASAP7_75t_L
Xabove_load 0 vdd_aux above above_b INVx2_ASAP7_75t_L

.control

* trip points on slow ramps up and down
echo "monitor: vctrl ramps in 0.25 mV steps"
dc vctrl 0.25 0.55 0.25m
let full = v(vdd)[0]
let half = full / 2
meas dc vlow_level find v(vlow) at=0.4
meas dc vhigh_level find v(vhigh) at=0.4
meas dc above_on find v(vctrl) when v(above)=$&half rise=1
meas dc below_off find v(vctrl) when v(below)=$&half fall=1
meas dc current_on find i(vdd) at=0.4
let monitor_ua = -current_on * 1e6
let monitor_uw = monitor_ua * full
echo "supply: monitor draws $&monitor_ua uA, $&monitor_uw uW, at vctrl = 0.4 V"
set half = "$&half"
set vlow_level = "$&vlow_level"
set vhigh_level = "$&vhigh_level"
set above_on = "$&above_on"
set below_off = "$&below_off"

dc vctrl 0.55 0.25 -0.25m
meas dc above_off find v(vctrl) when v(above)=$half fall=1
meas dc below_on find v(vctrl) when v(below)=$half rise=1
let above_offset_mv = (($above_on + above_off) / 2 - $vhigh_level) * 1000
let above_hysteresis_mv = ($above_on - above_off) * 1000
let below_offset_mv = (($below_off + below_on) / 2 - $vlow_level) * 1000
let below_hysteresis_mv = ($below_off - below_on) * 1000
echo "above: vhigh = $vhigh_level V, trips up at $above_on V, down at $&above_off V, offset = $&above_offset_mv mV, hysteresis = $&above_hysteresis_mv mV"
echo "below: vlow = $vlow_level V, trips down at $below_off V, up at $&below_on V, offset = $&below_offset_mv mV, hysteresis = $&below_hysteresis_mv mV"

* settling after 20 mV steps past each threshold
tran 1n 3u 0 0.1n
meas tran above_rise trig v(vctrl) val=$vhigh_level rise=1 targ v(above) val=$half rise=1
meas tran above_fall trig v(vctrl) val=$vhigh_level fall=1 targ v(above) val=$half fall=1
meas tran below_rise trig v(vctrl) val=$vlow_level fall=1 targ v(below) val=$half rise=1
meas tran below_fall trig v(vctrl) val=$vlow_level rise=1 targ v(below) val=$half fall=1
let ns = 1e9
let above_rise_ns = above_rise * ns
let above_fall_ns = above_fall * ns
let below_rise_ns = below_rise * ns
let below_fall_ns = below_fall * ns
echo "settling: above rises in $&above_rise_ns ns, falls in $&above_fall_ns ns; below rises in $&below_rise_ns ns, falls in $&below_fall_ns ns"

* monitor off with vctrl above vhigh
meas tran supply_off avg i(vdd) from=2.5u to=3u
meas tran above_disabled max v(above) from=2.1u to=3u
meas tran below_disabled max v(below) from=2.1u to=3u
let off_na = -supply_off * 1e9
echo "disabled: monitor draws $&off_na nA, above peaks at $&above_disabled V, below at $&below_disabled V"
.endc
.end
