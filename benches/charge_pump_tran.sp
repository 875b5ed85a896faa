* charge pump drift transient
.include header.spice
.include cells.spice

.param period=2.5n width=20p edge=20p start=1n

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

* drift case: enabled, hold low, vctrl preset to the middle of the span
ven enable 0 {vdd}
vhold_off hold_off 0 0
xbias enable ireg ibuf vref_cp vmid vlow vhigh vdd 0 bias
nreg ireg ireg 0 0 nmos_lvt l=20n nfin=4
nbuf ibuf ibuf 0 0 nmos_lvt l=20n nfin=4
xdrift pulse_n pulse_p hold_off enable vref_cp vmid vd vdd vddp pump_case
.ic v(vd)=0.4 v(xdrift.xfilter.vzero)=0.4

* static pump with up on at the drift preset, whose current scales the drift charge into a time
xref vdd 0 0 vdd hold_off enable vref_cp vmid ref_out vdd 0 charge_pump
vref ref_out 0 0.4

.option method=trap
* A 1 Gohm shunt on every node lets the disabled cells converge at ff, where off devices leave nodes floating.
.option rshunt=1e9
.csparam supply={vdd}

.control

* Cap the step at 1 ps. The charge left per cycle is the small difference of two 2 fC pulses,
* and it moves with the step (doc/pump_transient.md).
echo "drift: 14 ns, 1 ps step, charge over 4 cycles"
tran 1p 14n 0 1p

* Cycles run from halfway between pulses, after the first.
meas tran charge integ i(v.xdrift.vout) from=3.75n to=13.75n
let charge_per_cycle_fc = charge / 4 * 1e15
meas tran icp_preset find i(vref) at=13.9n
let offset_ps = charge / 4 / abs(icp_preset) * 1e12
print charge_per_cycle_fc offset_ps
meas tran vctrl_start find v(vd) at=3.75n
meas tran vctrl_end find v(vd) at=13.75n
meas tran vctrl_ripple_max max v(vd) from=3.75n to=13.75n
meas tran vctrl_ripple_min min v(vd) from=3.75n to=13.75n
meas tran pump_supply avg i(v.xdrift.vsupply) from=3.75n to=13.75n
let pump_power_uw = pump_supply * supply * 1e6
print pump_power_uw
.endc
.end
