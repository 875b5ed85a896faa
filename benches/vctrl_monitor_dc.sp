Control-voltage monitor trip points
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

* vctrl through the filter's source resistance
Vctrl vctrl_src 0 0.4
Rctrl vctrl_src vctrl 2k

* enable held high through a kit inverter
Venable enable_src 0 0
Xenable_drive 0 vdd_aux enable_src enable INVx2_ASAP7_75t_L

Xmonitor vctrl vlow vhigh enable below above vdd 0 vctrl_monitor
Xbelow_load 0 vdd_aux below below_b INVx2_ASAP7_75t_L
Xabove_load 0 vdd_aux above above_b INVx2_ASAP7_75t_L

.control

* sweep up
echo "monitor: vctrl up from 0.25 to 0.55 V in 0.25 mV steps"
dc vctrl 0.25 0.55 0.25m
let full = v(vdd)[0]
let half = full / 2
meas dc vlow_level find v(vlow) at=0.4
meas dc vhigh_level find v(vhigh) at=0.4
meas dc above_on find v(vctrl) when v(above)=$&half rise=1
meas dc below_off find v(vctrl) when v(below)=$&half fall=1

* supply and vctrl currents
meas dc supply_at_mid find i(vdd) at=0.4
let supply_draw = -i(vdd)
meas dc supply_peak max supply_draw
let input_current = abs(i(vctrl))
meas dc input_peak max input_current
let monitor_ua = -supply_at_mid * 1e6
let monitor_uw = monitor_ua * full
let monitor_peak_ua = supply_peak * 1e6
let vctrl_current_pa = input_peak * 1e12
echo "monitor_ua = $&monitor_ua"
echo "monitor_uw = $&monitor_uw"
echo "monitor_peak_ua = $&monitor_peak_ua"
echo "vctrl_current_pa = $&vctrl_current_pa"
set half = "$&half"
set vlow_level = "$&vlow_level"
set vhigh_level = "$&vhigh_level"
set above_on = "$&above_on"
set below_off = "$&below_off"

* sweep down
echo "monitor: vctrl down from 0.55 to 0.25 V"
dc vctrl 0.55 0.25 -0.25m
meas dc above_off find v(vctrl) when v(above)=$half fall=1
meas dc below_on find v(vctrl) when v(below)=$half rise=1

* offsets and hysteresis
let above_offset_mv = (($above_on + above_off) / 2 - $vhigh_level) * 1000
let above_hysteresis_mv = ($above_on - above_off) * 1000
let below_offset_mv = (($below_off + below_on) / 2 - $vlow_level) * 1000
let below_hysteresis_mv = ($below_off - below_on) * 1000
echo "vlow_v = $vlow_level"
echo "vhigh_v = $vhigh_level"
echo "above_offset_mv = $&above_offset_mv"
echo "above_hysteresis_mv = $&above_hysteresis_mv"
echo "below_offset_mv = $&below_offset_mv"
echo "below_hysteresis_mv = $&below_hysteresis_mv"
.endc
.end
