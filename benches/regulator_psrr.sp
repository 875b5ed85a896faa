regulator supply rejection on the running ring's load
.include header.spice
.include cells.spice
.option method=trap rshunt=1e12
.param vset=0.40 nload=10 vload=0 vring=0 code=0
.nodeset v(vreg)={vset} v(ibias)=0.3 v(xreg.tail)={vset-0.27}
+ v(xreg.ina)={vset-0.24} v(xreg.ina2)={vset-0.255} v(xreg.inb)={vset-0.24} v(xreg.inb2)={vset-0.255}
+ v(xreg.d1)={vdd-0.3} v(xreg.n1)=0.3 v(xreg.lda)={vdd-0.06} v(xreg.lda2)={vdd-0.04} v(xreg.ldb)={vdd-0.06} v(xreg.ldb2)={vdd-0.04} v(xreg.pg)={vdd-0.3} v(xreg.enable_b)=0

* supplies and bias
vdd vdd 0 dc {vdd} ac 1
ibias vdd ibias 10u
ven enable 0 {vdd}
vctrl vctrl 0 {vset}
xreg vctrl vreg enable ibias vdd 0 regulator

* ring stand-in: a diode-connected device whose source voltage sets dI/dV
Nload vreg vreg sload 0 nmos_lvt l=20n nfin={nload}
vsload sload 0 {vload}

* load fit: one fin each at vset +- 2 mV
Nfit1 fit1 fit1 sfit 0 nmos_lvt l=20n nfin=1
Nfit2 fit2 fit2 sfit 0 nmos_lvt l=20n nfin=1
vfit1 fit1 0 {vset+2m}
vfit2 fit2 0 {vset-2m}
vsfit sfit 0 0

* running ring on an ideal supply, held at 0 V outside its own runs
vring rsup 0 pwl(0 0 100p {vring})
vshift ssup 0 pwl(0 0 100p {vring})
vb0 band0_b 0 {vdd * (1 - (floor(code / 1) - 2 * floor(code / 2)))}
vb1 band1_b 0 {vdd * (1 - (floor(code / 2) - 2 * floor(code / 4)))}
vb2 band2_b 0 {vdd * (1 - floor(code / 4))}
xb0 0 vdd band0_b band0 INVx2_ASAP7_75t_L
xb1 0 vdd band1_b band1 INVx2_ASAP7_75t_L
xb2 0 vdd band2_b band2 INVx2_ASAP7_75t_L
xring rsup band0 band1 band2 rout vdd 0 ring
xshift rout ssup rclk vdd 0 level_shifter
crclk rclk 0 5f

.control
set noaskquit
let vnow = 0
let half = 0
let tstop = 0
let value = 0
set rej_worst = 1000
set rej_where = none

* span points at 10, 50 and 90 % of a span that scales with vdd
op
let value = v(vdd)
set vsup = "$&value"

foreach code 0 3 7
  foreach frac 0.48 0.571429 0.662857
    let vnow = $frac * $vsup
    set vpoint = "$&vnow"
    echo "point: band $code, vctrl $vpoint V"

    * running current and conductance from two runs 10 mV apart
    * These runs are shorter than the ac deck's and at 3 ps, and still match its current and conductance within 1 %.
    foreach dv -0.005 0.005
      let vnow = $vpoint + $dv
      alterparam code = $code
      alterparam vring = $&vnow
      reset
      let half = vnow / 2
      let tstop = 1.5e-9 + 4.5 / (9e9 * (vnow - 0.24))
      tran 3p $&tstop 0 3p
      meas tran t_first when v(rout)=$&half rise=1 td=1.5n
      meas tran t_last when v(rout)=$&half rise=5 td=1.5n
      meas tran i_ring avg i(vring) from=t_first to=t_last
      let value = -i_ring
      if $dv < 0
        set i_low = "$&value"
      else
        set i_high = "$&value"
      end
    end
    let value = 0.5 * ($i_low + $i_high)
    set i_run = "$&value"
    let value = ($i_high - $i_low) / 0.01
    set g_run = "$&value"
    let value = $i_run * 1e3
    echo "ring_current_ma = $&value"
    let value = $g_run * 1e3
    echo "ring_conductance_ms = $&value"

    * fit the stand-in to the running current and conductance
    alterparam vring = 0
    alterparam vset = $vpoint
    alterparam vload = 0
    alterparam nload = 10
    reset
    dc vsfit -0.8 0.25 2m
    let ia = -i(vfit1)
    let ib = -i(vfit2)
    let ratio = (ia - ib) / 4m / (0.5 * (ia + ib))
    let target = $g_run / $i_run
    meas dc sfit when ratio=target
    meas dc ifin find ia at=sfit
    let nfit = $i_run / ifin
    alterparam vload = $&sfit
    alterparam nload = $&nfit
    reset

    * ripple from vdd to vreg
    op
    let value = v(vreg) - $vpoint
    echo "vreg_offset_v = $&value"
    ac dec 40 1e3 1e9
    let ripple = db(v(vreg))
    meas ac rej_dc find ripple at=1e3
    meas ac rej_10m find ripple at=1e7
    meas ac rej_100m find ripple at=1e8
    meas ac worst max ripple from=1e3 to=1e8
    let value = -rej_dc
    echo "rejection_dc_db = $&value"
    let value = -rej_10m
    echo "rejection_10mhz_db = $&value"
    let value = -rej_100m
    echo "rejection_100mhz_db = $&value"
    let value = -worst
    set rejection = "$&value"
    echo "rejection_worst_db = $rejection"
    if $rejection < $rej_worst
      set rej_worst = $rejection
      set rej_where = "band $code at $vpoint V"
    end
  end
end

echo "worst rejection from DC to 100 MHz: $rej_where"
echo "rejection_db_worst = $rej_worst"
.endc
.end
