Level shifter at the corners of its input range
.include header.spice
.include cells.spice
.option method=trap
.param vreg=0.40 freq=2.4g

* supplies
Vdd vdd 0 {vdd}
Vreg vreg 0 {vreg}

* input through a kit inverter on vreg, 20 ps edges
Vpulse drive 0 pulse(0 {vreg} 0 20p 20p {0.5 / freq - 20p} {1 / freq})
Xdrive 0 vreg drive in INVx2_ASAP7_75t_L

* shifter with the prescaler input as load
Xshift in vreg out vdd 0 level_shifter
Cload out 0 5f
Xnext 0 vdd out out_next INVx2_ASAP7_75t_L

.control
set noaskquit
compose vreg_list values 0.40 0.40 0.32 0.48 0.30 0.30 0.30 0.55 0.55
compose freq_list values 2.4e9 3.2e9 2.4e9 3.2e9 0.5e9 1.0e9 1.5e9 11e9 12e9
let k = 0
let vr = 0
let fr = 0
let settle = 0
let tstop = 0
let half = 0
let mid = 0

* lock frequencies at vmid and the span ends, then the slowest and fastest ring
echo RES vreg freq f_out_ghz duty_in duty_out dcd_pct delay_ps swing_pct p_uw
while k < length(vreg_list)
  let vr = vreg_list[k]
  let fr = freq_list[k]
  alterparam vreg = $&vr
  alterparam freq = $&fr
  reset

  * settle the coupling node, then measure one cycle
  let settle = 8e-9 + 4 / fr
  let tstop = settle + 6 / fr
  tran 1p $&tstop 0 1p
  let half = vr / 2
  let mid = v(vdd)[0] / 2
  meas tran in_rise when v(in)=$&half rise=1 td=$&settle
  meas tran in_fall when v(in)=$&half fall=1 td=$&settle
  meas tran in_next when v(in)=$&half rise=2 td=$&settle
  meas tran out_rise when v(out)=$&mid rise=1 td=$&in_rise
  meas tran out_fall when v(out)=$&mid fall=1 td=$&out_rise
  meas tran out_next when v(out)=$&mid rise=1 td=$&out_fall
  meas tran out_last when v(out)=$&mid rise=5 td=$&settle
  meas tran out_first when v(out)=$&mid rise=1 td=$&settle
  meas tran out_max max v(out) from=$&settle to=$&tstop
  meas tran out_min min v(out) from=$&settle to=$&tstop
  meas tran i_vdd avg i(Vdd) from=$&settle to=$&tstop

  * duty in %, delay in ps, swing in % of vdd, vdd power in uW
  let duty_in = 100 * (in_fall - in_rise) / (in_next - in_rise)
  if in_fall < in_rise
    let duty_in = 100 - 100 * (in_rise - in_fall) / (in_next - in_rise)
  end
  let duty_out = 100 * (out_fall - out_rise) / (out_next - out_rise)
  let dcd = duty_out - duty_in
  let delay_ps = (out_rise - in_rise) * 1e12
  let f_out = 4 / (out_last - out_first) / 1e9
  let swing = (out_max - out_min) / v(vdd)[0] * 100
  let p_uw = -i_vdd * v(vdd)[0] * 1e6
  echo RES $&vr $&fr $&f_out $&duty_in $&duty_out $&dcd $&delay_ps $&swing $&p_uw
  let k = k + 1
end
.endc
.end
