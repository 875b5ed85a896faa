* charge pump hold from cold and release
.include header.spice
.include cells.spice

.param period=2.5n width=20p edge=20p start=1n release=40n

* supplies
vdd vdd 0 {vdd}
vddp vddp 0 {vdd}

* pulse sources, inverted by the kit drivers into 40 ps pulses
vpulse pulse_n 0 pulse({vdd} 0 {start} {edge} {edge} {width} {period})
vpulse_b pulse_p 0 pulse(0 {vdd} {start} {edge} {edge} {width} {period})

* one pump with its drivers and the loop filter cell
.subckt pump_case pulse_n pulse_p hold enable vref_cp vmid vctrl vdd vddp
xup 0 vdd pulse_n up INVx2_ASAP7_75t_L
xup_b 0 vdd pulse_p up_b INVx2_ASAP7_75t_L
xdn 0 vdd pulse_n dn INVx2_ASAP7_75t_L
xdn_b 0 vdd pulse_p dn_b INVx2_ASAP7_75t_L
vsupply vddp vdd_pump 0
xpump up up_b dn dn_b hold enable vref_cp vmid out vdd_pump 0 charge_pump
vout out vctrl 0
xfilter vctrl 0 loop_filter
.ends

* cold case: enable rises at 1 ns with hold high and the filter at 0 V
ven_cold enable_cold 0 pwl(0 0 {start} 0 {start + edge} {vdd})
vhold_on hold_on 0 {vdd}
xbias_cold enable_cold ireg_c ibuf_c vref_c vmid_c vlow_c vhigh_c vdd 0 bias
nreg_c ireg_c ireg_c 0 0 nmos_lvt l=20n nfin=4
nbuf_c ibuf_c ibuf_c 0 0 nmos_lvt l=20n nfin=4
xcold pulse_n pulse_p hold_on enable_cold vref_c vmid_c vc vdd vddp pump_case
.ic v(vc)=0 v(xcold.xfilter.vzero)=0

* release case: enabled and held from a filter preset to vmid, hold released at 40 ns
ven enable 0 {vdd}
vhold hold 0 pwl(0 {vdd} {release} {vdd} {release + edge} 0)
xbias_release enable ireg_r ibuf_r vref_r vmid_r vlow_r vhigh_r vdd 0 bias
nreg_r ireg_r ireg_r 0 0 nmos_lvt l=20n nfin=4
nbuf_r ibuf_r ibuf_r 0 0 nmos_lvt l=20n nfin=4
xrelease pulse_n pulse_p hold enable vref_r vmid_r vr vdd vddp pump_case
.ic v(vr)={4 / 7 * vdd} v(xrelease.xfilter.vzero)={4 / 7 * vdd}

.option method=trap
* A 1 Gohm shunt on every node lets the disabled cells converge at ff, where off devices leave nodes floating.
.option rshunt=1e9
.csparam supply={vdd}

.control

* Cap the step at 10 ps. At 20 ps the run stopped at a pulse edge (doc/pump_transient.md).
echo "hold: 150 ns, 10 ps step"
tran 10p 150n 0 10p

* cold case settles to vmid
let error = v(vc) - v(vmid_c)
let error_abs = abs(error)
meas tran vmid_hold find v(vmid_c) at=140n
meas tran settle_at when error_abs=5m fall=last from=2n to=149n
let settle_time = settle_at - 1n
print settle_time
meas tran error_100ns find error at=100n
meas tran error_149ns find error at=149n
meas tran vctrl_peak max v(vc) from=2n to=149n

* release case holds, then moves off vmid
meas tran hold_supply avg i(v.xrelease.vsupply) from=10n to=38n
let hold_power_uw = hold_supply * supply * 1e6
print hold_power_uw
let release_error = v(vr) - v(vmid_r)
meas tran held_error find release_error at=39n
meas tran release_step find release_error at=69n
meas tran release_worst max release_error from=40n to=69n
meas tran release_least min release_error from=40n to=69n
.endc
.end
