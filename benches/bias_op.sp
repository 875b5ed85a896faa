* bias start-up and operating point
.include header.spice
.include cells.spice

.param start=5n edge=20p

* supplies: the bias has its own source for its current
vdd vdd 0 {vdd}
vdd_bias vdd_bias 0 {vdd}

* enable through a kit inverter pair
venable enable_n 0 pwl(0 {vdd} {start} {vdd} {start + edge} 0)
xenable 0 vdd enable_n enable INVx2_ASAP7_75t_L

* bias with its loads: the receiving diodes and the charge pump
xbias enable ireg ibuf vref_cp vmid vlow vhigh vdd_bias 0 bias
vreg_sense ireg ireg_d 0
vbuf_sense ibuf ibuf_d 0
nreg ireg_d ireg_d 0 0 nmos_lvt l=20n nfin=4
nbuf ibuf_d ibuf_d 0 0 nmos_lvt l=20n nfin=4
vlo lo 0 0
vvctrl vctrl 0 0.4
xpump lo vdd lo vdd lo enable vref_cp vmid vctrl vdd 0 charge_pump
cmonitor_low vlow 0 {2f * c_scale}
cmonitor_high vhigh 0 {2f * c_scale}

* second bias started by a 100 ns supply ramp with enable tied high
vramp vramp 0 pwl(0 0 {start} 0 {start + 100n} {vdd})
xbias_ramp vramp ireg_r ibuf_r vref_r vmid_r vlow_r vhigh_r vramp 0 bias
vramp_sense ireg_r ireg_rd 0
nreg_r ireg_rd ireg_rd 0 0 nmos_lvt l=20n nfin=4
nbuf_r ibuf_r ibuf_r 0 0 nmos_lvt l=20n nfin=4

.option method=trap
* A 1 Gohm shunt on every node lets the disabled cells converge at ff, where off devices leave nodes floating.
.option rshunt=1e9
.csparam supply={vdd}
.csparam enable_time={start}

.control
echo "enable rises at 5 ns, supply ramp from 5 to 105 ns"
tran 2p 150n 0 2p

* disabled and running supply current
meas tran supply_off avg i(vdd_bias) from=2n to=4.5n
meas tran supply_on avg i(vdd_bias) from=140n to=150n
let power_uw = -supply_on * supply * 1e6
print power_uw

* operating point
meas tran ibias_reg_op find i(vreg_sense) at=149n
meas tran ibias_buf_op find i(vbuf_sense) at=149n
meas tran vref_cp_op find v(vref_cp) at=149n
meas tran vmid_op find v(vmid) at=149n
meas tran vlow_op find v(vlow) at=149n
meas tran vhigh_op find v(vhigh) at=149n
let vmid_ratio = vmid_op * 7 / supply
let vlow_ratio = vlow_op * 7 / supply
let vhigh_ratio = vhigh_op * 7 / supply
print vmid_ratio vlow_ratio vhigh_ratio

* start-up times from enable, to 1 % of the final value
let reg_norm = i(vreg_sense) / ibias_reg_op
let vref_norm = v(vref_cp) / vref_cp_op
let vmid_norm = v(vmid) / vmid_op
meas tran reg_99 when reg_norm=0.99 rise=1
meas tran vref_99 when vref_norm=0.99 rise=1
meas tran vmid_99 when vmid_norm=0.99 rise=1
let reg_start_ns = (reg_99 - enable_time) * 1e9
let vref_start_ns = (vref_99 - enable_time) * 1e9
let vmid_start_ns = (vmid_99 - enable_time) * 1e9
print reg_start_ns vref_start_ns vmid_start_ns

* supply ramp start
meas tran ramp_ibias find i(vramp_sense) at=149n
let ramp_norm = i(vramp_sense) / ibias_reg_op
meas tran ramp_99 when ramp_norm=0.99 rise=1
let ramp_start_ns = (ramp_99 - enable_time) * 1e9
print ramp_start_ns
.endc
.end
