Ring tuning curves with the level shifter load
.include header.spice
.include cells.spice
.option method=trap
.param vreg=0.40 code=0 ramp=100p

* supplies
Vdd vdd 0 {vdd}
Vreg vreg 0 pwl(0 0 {ramp} {vreg})
Vshift vreg_shift 0 pwl(0 0 {ramp} {vreg})

* band code through kit inverters
Vb0 band0_b 0 {vdd * (1 - (floor(code / 1) - 2 * floor(code / 2)))}
Vb1 band1_b 0 {vdd * (1 - (floor(code / 2) - 2 * floor(code / 4)))}
Vb2 band2_b 0 {vdd * (1 - floor(code / 4))}
Xb0 0 vdd band0_b band0 INVx2_ASAP7_75t_L
Xb1 0 vdd band1_b band1 INVx2_ASAP7_75t_L
Xb2 0 vdd band2_b band2 INVx2_ASAP7_75t_L

* ring, shifter and the prescaler input
Xring vreg band0 band1 band2 ring_out vdd 0 ring
Xshift ring_out vreg_shift clk vdd 0 level_shifter
Cload clk 0 5f
Xnext 0 vdd clk clk_next INVx2_ASAP7_75t_L

.control
set noaskquit
let half = 0
let mid = 0
let tstop = 0
let vnow = 0
let i_low = 0
let g_ms = 0
let t_ns = 0
let swing = 0

* Keep each run to six periods after a 2.5 ns settle. The stop time follows a floor
* on the band 0 frequency at ss, so the slowest points still hold seven rising edges.

* tuning table
echo RES code vreg f_ghz i_ma i_shift_ma f_clk_ghz
foreach code 0 1 2 3 4 5 6 7
  foreach v 0.30 0.32 0.36 0.40 0.44 0.48 0.52 0.55
    alterparam code = $code
    alterparam vreg = $v
    reset
    let half = $v / 2
    let tstop = 2.5e-9 + 6.5 / (9e9 * ($v - 0.24))
    tran 1p $&tstop 0 1p
    let mid = v(vdd)[0] / 2
    meas tran t_first when v(ring_out)=$&half rise=1 td=2.5n
    meas tran t_last when v(ring_out)=$&half rise=7 td=2.5n
    meas tran c_first when v(clk)=$&mid rise=1 td=2.5n
    meas tran c_last when v(clk)=$&mid rise=7 td=2.5n
    meas tran i_ring avg i(Vreg) from=t_first to=t_last
    meas tran i_shift avg i(Vshift) from=t_first to=t_last
    let f_ghz = 6 / (t_last - t_first) / 1e9
    let f_clk = 6 / (c_last - c_first) / 1e9
    let i_ma = -i_ring * 1e3
    let i_shift_ma = -i_shift * 1e3
    echo RES $code $v $&f_ghz $&i_ma $&i_shift_ma $&f_clk
  end
end

* running current and conductance from two runs 10 mV apart
echo RES_G code vreg i_ma g_ms
foreach code 0 3 7
  foreach v 0.32 0.40 0.48
    foreach dv -0.005 0.005
      let vnow = $v + $dv
      alterparam code = $code
      alterparam vreg = $&vnow
      reset
      let half = vnow / 2
      let tstop = 2.5e-9 + 6.5 / (9e9 * (vnow - 0.24))
      tran 1p $&tstop 0 1p
      meas tran t_first when v(ring_out)=$&half rise=1 td=2.5n
      meas tran t_last when v(ring_out)=$&half rise=7 td=2.5n
      meas tran i_ring avg i(Vreg) from=t_first to=t_last
      let i_ma = -i_ring * 1e3
      if $dv < 0
        let i_low = i_ma
      else
        let g_ms = (i_ma - i_low) / 0.01
        let i_ma = (i_ma + i_low) / 2
        echo RES_G $code $v $&i_ma $&g_ms
      end
    end
  end
end

* start-up from a 20 ns vreg ramp, no initial conditions
echo RES_START code vreg t_third_rise_ns swing_v
alterparam ramp = 20n
foreach code 0 7
  foreach v 0.30 0.55
    alterparam code = $code
    alterparam vreg = $v
    reset
    let half = $v / 2
    tran 1p 30n 0 1p
    meas tran t_start when v(ring_out)=$&half rise=3
    meas tran v_high max v(ring_out) from=25n to=30n
    meas tran v_low min v(ring_out) from=25n to=30n
    let t_ns = t_start * 1e9
    let swing = v_high - v_low
    echo RES_START $code $v $&t_ns $&swing
  end
end
.endc
.end
