regulator step on the running ring
.include header.spice
.include cells.spice
.option method=trap
.param vstart=0.40 vstep=10m tstep=30n

* supplies, bias and enable
vdd vdd 0 {vdd}
vddreg vddreg 0 {vdd}
ibias vddreg ibias 10u
ven enable 0 pwl(0 0 0.2n 0 0.22n {vdd})

* 10 mV step on vctrl, 20 ps edge
vctrl vctrl 0 pwl(0 {vstart} {tstep} {vstart} {tstep+20p} {vstart+vstep})
xreg vctrl vreg enable ibias vddreg 0 regulator

* ring in band 3, level shifter as its load
vload vreg vring 0
xring vring vdd vdd 0 out vdd 0 ring
xshift out vring clk vdd 0 level_shifter
cclk clk 0 5f

* ripple filter for the averages, 400 MHz corner
rfilter vreg vavg 1k
cfilter vavg 0 400f

.control
let share = 0
let drift = 0
let start = 0
let overshoot = 0
let rise = 0
let power = 0
let iring = 0

* watch 100 ns after the step
tran 3p 130n 0 3p

* averages before, 10 ns after and at the end
meas tran early avg v(vavg) from=24n to=26n
meas tran before avg v(vavg) from=28n to=30n
meas tran at10 avg v(vavg) from=39.5n to=40.5n
meas tran late avg v(vavg) from=120n to=125n
meas tran final avg v(vavg) from=125n to=130n
meas tran top max v(vavg) from=30n to=40n
meas tran t90 when v(vavg)='before+0.9*(final-before)' rise=1 from=30n
meas tran ireg avg i(vddreg) from=125n to=130n
meas tran iload avg i(vload) from=125n to=130n

* shares of the step, in percent
let share = 100 * abs(at10 - final) / abs(final - before)
let drift = 100 * abs(late - final) / abs(final - before)
let start = 100 * abs(before - early) / abs(final - before)
let overshoot = 100 * (top - final) / (final - before)
let rise = (t90 - 30n) * 1e9
let power = 1e3 * v(vdd)[0] * (-ireg - iload)

* A start or a tail still moving voids the reading, so report the whole step as unsettled.
if start > 0.1
  echo "the start still moves by $&start % of the step in the 4 ns before it"
  let share = 100
end
if drift > 0.1
  echo "the average still moves by $&drift % of the step in the last 10 ns"
  let share = 100
end

echo "vreg_before_v = $&before"
echo "vreg_final_v = $&final"
echo "unsettled_10ns_pct = $&share"
echo "drift_before_step_pct = $&start"
echo "drift_last_10ns_pct = $&drift"
echo "overshoot_pct = $&overshoot"
echo "rise90_ns = $&rise"
let iring = 1e3 * iload
echo "ring_current_ma = $&iring"
echo "amp_bleed_power_mw = $&power"
.endc
.end
