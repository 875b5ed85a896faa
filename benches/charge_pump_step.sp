* charge pump currents on a vctrl step
.include header.spice
.include cells.spice

.param low=0.4 high=0.45 rise=5n fall=105n edge=20p

* supplies and bias
vdd vdd 0 {vdd}
ven enable 0 {vdd}
xbias enable ibias_reg ibias_buf vref_cp vmid vlow vhigh vdd 0 bias
nreg ibias_reg ibias_reg 0 0 nmos_lvt l=20n nfin=4
nbuf ibias_buf ibias_buf 0 0 nmos_lvt l=20n nfin=4

* static pump inputs through kit inverters
vlo lo 0 0
vhi hi 0 {vdd}
xhold 0 vdd hi hold INVx2_ASAP7_75t_L
xon 0 vdd lo on INVx2_ASAP7_75t_L
xoff 0 vdd hi off INVx2_ASAP7_75t_L

* pump with up held on, pump with dn held on
xup on off off on hold enable vref_cp vmid cup vdd 0 charge_pump
xdn off on on off hold enable vref_cp vmid cdn vdd 0 charge_pump

* vctrl steps up by 50 mV and back
vctrl vc 0 pwl(0 {low} {rise} {low} {rise + edge} {high} {fall} {high} {fall + edge} {low})
vmup cup vc 0
vmdn cdn vc 0

.option method=trap
.csparam rise_time={rise}
.csparam fall_time={fall}

.control
echo "vctrl 0.40 to 0.45 V at 5 ns and back at 105 ns, 205 ns at 10 ps"
tran 10p 205n 0 10p
let iup = i(vmup)
let idn = -i(vmdn)
let mismatch = 200 * (iup - idn) / (iup + idn)

* settled currents before and after each step
let before = rise_time - 0.1n
let after = fall_time - 0.1n
let check = fall_time - 10.1n
let end_time = 204.9n
let end_check = 194.9n

* Skip 1 ns after each edge, because the source edge charges the output capacitance of each pump and reads as opposite currents in the two.
let rise_skip = rise_time + 1n
let fall_skip = fall_time + 1n

meas tran up_low find iup at=$&before
meas tran up_high find iup at=$&after
meas tran up_high_10ns find iup at=$&check
meas tran up_back find iup at=$&end_time
meas tran up_back_10ns find iup at=$&end_check
meas tran dn_low find idn at=$&before
meas tran dn_high find idn at=$&after
meas tran dn_high_10ns find idn at=$&check
meas tran dn_back find idn at=$&end_time
meas tran dn_back_10ns find idn at=$&end_check

* drift over the last 10 ns of each step, which must stay under 1 % of the step
let up_step = up_high - up_low
let dn_step = dn_high - dn_low
let up_drift_high_pct = 100 * abs(up_high - up_high_10ns) / abs(up_step)
let up_drift_back_pct = 100 * abs(up_back - up_back_10ns) / abs(up_step)
let dn_drift_high_pct = 100 * abs(dn_high - dn_high_10ns) / abs(dn_step)
let dn_drift_back_pct = 100 * abs(dn_back - dn_back_10ns) / abs(dn_step)
print up_drift_high_pct up_drift_back_pct dn_drift_high_pct dn_drift_back_pct

* overshoot beyond the settled change, rising and falling steps
meas tran up_peak max iup from=$&rise_skip to=$&fall_time
meas tran dn_peak max idn from=$&rise_skip to=$&fall_time
meas tran up_dip min iup from=$&fall_skip to=205n
meas tran dn_dip min idn from=$&fall_skip to=205n
let up_overshoot_pct = 100 * (up_peak - up_high) / up_step
let dn_overshoot_pct = 100 * (dn_peak - dn_high) / dn_step
let up_undershoot_pct = 100 * (up_back - up_dip) / up_step
let dn_undershoot_pct = 100 * (dn_back - dn_dip) / dn_step
print up_overshoot_pct dn_overshoot_pct up_undershoot_pct dn_undershoot_pct

* worst mismatch while the currents move, and once settled
let mismatch_abs = abs(mismatch)
meas tran mismatch_rise_worst max mismatch_abs from=$&rise_skip to=$&fall_time
meas tran mismatch_fall_worst max mismatch_abs from=$&fall_skip to=205n
meas tran mismatch_high find mismatch at=$&after
meas tran mismatch_back find mismatch at=$&end_time

* time for each current to come within 2 % of its settled step
let up_error = abs(iup - up_high) / abs(up_step)
let dn_error = abs(idn - dn_high) / abs(dn_step)
meas tran up_2pct_at when up_error=0.02 fall=last from=$&rise_time to=$&fall_time
meas tran dn_2pct_at when dn_error=0.02 fall=last from=$&rise_time to=$&fall_time
let up_settle_ns = (up_2pct_at - rise_time) * 1e9
let dn_settle_ns = (dn_2pct_at - rise_time) * 1e9
print up_settle_ns dn_settle_ns
.endc
.end
