* charge pump drift and hold transients
.include header.spice
.include cells.spice

.param period=2.5n width=20p edge=20p start=1n

* supplies
vdd vdd 0 {vdd}
vddp vddp 0 {vdd}

* pulse sources, inverted by the kit drivers into 40 ps pulses
vpulse pulse_n 0 pulse({vdd} 0 {start} {edge} {edge} {width} {period})
vpulse_b pulse_p 0 pulse(0 {vdd} {start} {edge} {edge} {width} {period})

* one pump with its drivers and the loop filter
.subckt pump_case pulse_n pulse_p hold enable vref_cp vmid vctrl vzero vdd vddp
xup 0 vdd pulse_n up INVx2_ASAP7_75t_L
xup_b 0 vdd pulse_p up_b INVx2_ASAP7_75t_L
xdn 0 vdd pulse_n dn INVx2_ASAP7_75t_L
xdn_b 0 vdd pulse_p dn_b INVx2_ASAP7_75t_L
vsupply vddp vdd_pump 0
xpump up up_b dn dn_b hold enable vref_cp vmid out vdd_pump 0 charge_pump
vout out vctrl 0
rfilter vctrl vzero {1k * r_scale}
cfilter vzero 0 {32p * c_scale}
cshunt vctrl 0 {320f * c_scale}
.ends

* drift case: enabled, hold low, vctrl preset to the middle of the span
ven enable 0 {vdd}
vhold_off hold_off 0 0
xbias enable ireg ibuf vref_cp vmid vlow vhigh vdd 0 bias
nreg ireg ireg 0 0 nmos_lvt l=20n nfin=4
nbuf ibuf ibuf 0 0 nmos_lvt l=20n nfin=4
xdrift pulse_n pulse_p hold_off enable vref_cp vmid vd zd vdd vddp pump_case
.ic v(vd)=0.4 v(zd)=0.4

* static pump with up on at the drift preset, whose current scales the drift charge into a time
xref vdd 0 0 vdd hold_off enable vref_cp vmid ref_out vdd 0 charge_pump
vref ref_out 0 0.4

* hold case: enable rises at 1 ns with hold high, filter from 0 V, hold released at 270 ns
ven_hold enable_hold 0 pwl(0 0 {start} 0 {start + edge} {vdd})
vhold hold 0 pwl(0 {vdd} 270n {vdd} {270n + edge} 0)
xbias_hold enable_hold ireg_h ibuf_h vref_h vmid_h vlow_h vhigh_h vdd 0 bias
nreg_h ireg_h ireg_h 0 0 nmos_lvt l=20n nfin=4
nbuf_h ibuf_h ibuf_h 0 0 nmos_lvt l=20n nfin=4
xhold pulse_n pulse_p hold enable_hold vref_h vmid_h vh zh vdd vddp pump_case
.ic v(vh)=0 v(zh)=0

.option method=trap
* A 1 Gohm shunt on every node lets the disabled cells converge at ff, where off devices leave nodes floating.
.option rshunt=1e9
.csparam supply={vdd}

.control
echo "hold case: 300 ns, 10 ps step"
tran 10p 300n 0 10p
let error = v(vh) - v(vmid_h)
let error_abs = abs(error)
meas tran vmid_hold find v(vmid_h) at=260n
meas tran settle_at when error_abs=5m fall=last from=2n to=268n
let settle_time = settle_at - 1n
print settle_time
meas tran error_150ns find error at=151n
meas tran error_250ns find error at=251n
meas tran vctrl_peak max v(vh) from=2n to=268n
meas tran hold_supply avg i(v.xhold.vsupply) from=240n to=265n
let hold_power_uw = hold_supply * supply * 1e6
print hold_power_uw
meas tran release_step find error at=299n

echo "drift case: 26 ns, 1 ps step, charge over 8 cycles"
tran 1p 26n 0 1p
meas tran charge integ i(v.xdrift.vout) from=6n to=26n
let charge_per_cycle_fc = charge / 8 * 1e15
meas tran icp_preset find i(vref) at=25.9n
let offset_ps = charge / 8 / abs(icp_preset) * 1e12
print charge_per_cycle_fc offset_ps
meas tran vctrl_start find v(vd) at=6n
meas tran vctrl_end find v(vd) at=25.9n
meas tran vctrl_ripple_max max v(vd) from=6n to=26n
meas tran vctrl_ripple_min min v(vd) from=6n to=26n
meas tran pump_supply avg i(v.xdrift.vsupply) from=6n to=26n
let pump_power_uw = pump_supply * supply * 1e6
print pump_power_uw
.endc
.end
