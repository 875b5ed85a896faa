regulator step on the running ring
.include header.spice
.include cells.spice
.option method=trap
.param vstart=0.40 vstep=10m tstep=60n

* supplies, bias and enable
vdd vdd 0 {vdd}
ibias vdd ibias 10u
ven enable 0 pwl(0 0 0.2n 0 0.22n {vdd})

* 10 mV step on vctrl, 20 ps edge
vctrl vctrl 0 pwl(0 {vstart} {tstep} {vstart} {tstep+20p} {vstart+vstep})
xreg vctrl vreg enable ibias vdd 0 regulator

* ring in band 3, level shifter as its load
xring vreg vdd vdd 0 out vdd 0 ring
xshift out vreg clk vdd 0 level_shifter
cclk clk 0 5f

* ripple filter for the measurement, 2 GHz corner
rfilter vreg vavg 1k
cfilter vavg 0 80f

.control
tran 1p 66n 0 1p
meas tran before avg v(vavg) from=58n to=60n
meas tran after avg v(vavg) from=65n to=66n
meas tran top max v(vavg) from=60n to=64n
let overshoot = 100 * (top - after) / (after - before)
meas tran iring avg i(vdd) from=58n to=60n
meas tran t10 when v(vavg)='before+0.9*(after-before)' rise=1 from=60n
let rise = t10 - 60n
echo "RES vctrl 0.40 step_mv 10 before $&before after $&after overshoot_pct $&overshoot rise90_s $&rise ivdd $&iring"
.endc
.end
