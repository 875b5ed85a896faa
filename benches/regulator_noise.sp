regulator output noise on the running ring's stand-in
.include header.spice
.include cells.spice
.option rshunt=1e12

* supplies and bias
vdd vdd 0 {vdd}
ven enable 0 {vdd}
xbias enable ibias_reg ibias_buf vref_cp vmid vlow vhigh vdd 0 bias
nbuf ibias_buf ibias_buf 0 0 nmos_lvt l=20n nfin=4
vctrl vctrl 0 dc 0.413 ac 1
xreg vctrl vreg enable ibias_reg vdd 0 regulator

* Stand-in of the band-3 ring at 50 % of the tt span, as riolock.regulator_sheet fitted it at
* 24b7c31. It holds only at tt; at another corner use that run's own fit.
nload vreg vreg sload 0 nmos_lvt l=20n nfin=59.3435
vsload sload 0 0.01872

.control
set noaskquit
op
print v(vreg)
noise v(vreg) vctrl dec 20 1e5 2e8
setplot noise2
let vreg_noise_uv = onoise_total * 1e6
print vreg_noise_uv
.endc
.end
