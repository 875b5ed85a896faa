regulator loop gain and closed-loop response
.include header.spice
.include cells.spice
.option method=trap rshunt=1e12
.param vset=0.40 nload=10 vload=0
.nodeset v(vreg)={vset} v(xreg.vsense)={vset} v(ibias)=0.3 v(xreg.tail)={vset-0.27} v(xreg.ina)={vset-0.25} v(xreg.inb)={vset-0.25}
+ v(xreg.d1)={vdd-0.3} v(xreg.n1)=0.33 v(xreg.nz)=0.33 v(xreg.lda)={vdd-0.03} v(xreg.ldb)={vdd-0.03} v(xreg.pg)={vdd-0.3} v(xreg.enable_b)=0

* supplies and bias
vdd vdd 0 {vdd}
ibias vdd ibias 10u
ven enable 0 {vdd}
vctrl vctrl 0 dc {vset} ac 0
xreg vctrl vreg enable ibias vdd 0 regulator

* ring stand-in: a diode-connected device whose source voltage sets dI/dV
Nload vreg vreg sload 0 nmos_lvt l=20n nfin={nload}
vsload sload 0 {vload}

* loop break at the sense input, opened by raising xreg's Rsense
Rbreak vreg xreg.vsense 1e8
Cinject inject xreg.vsense 1
vinject inject 0 dc 0 ac 1

* load fit: one fin each at vset +- 2 mV
Nfit1 fit1 fit1 sfit 0 nmos_lvt l=20n nfin=1
Nfit2 fit2 fit2 sfit 0 nmos_lvt l=20n nfin=1
vfit1 fit1 0 {vset+2m}
vfit2 fit2 0 {vset-2m}
vsfit sfit 0 0

.control
set vlist = ( 0.32 0.40 0.48 )
set ilist = ( 0.2m 1m 2m )
foreach v $vlist
  foreach i $ilist
    echo "point: vctrl $v, load $i A at 3 I/V"
    alterparam vset = $v
    reset

    * fit the stand-in to I and dI/dV = 3 I/V
    dc vsfit -0.8 0.25 2m
    let ia = -i(vfit1)
    let ib = -i(vfit2)
    let ratio = (ia - ib) / 4m / (0.5 * (ia + ib))
    let target = 3 / $v
    meas dc sfit when ratio=target
    meas dc ifin find ia at=sfit
    let nfit = $i / ifin
    alterparam vload = $&sfit
    alterparam nload = $&nfit
    reset

    * loop gain
    alter r.xreg.rsense = 1e12
    op
    set vreg_dc = $&v(vreg)
    let ipass = -i(vdd)
    set ivdd = $&ipass
    ac dec 40 1e3 1e11
    let loop = -v(vreg) / v(xreg.vsense)
    let loopdb = db(loop)
    let loopdeg = 180 / pi * cph(loop)
    meas ac ugf when loopdb=0 fall=1
    meas ac phase find loopdeg at=ugf
    meas ac dcgain find loopdb at=1e3
    let pm = 180 + phase
    set pm_deg = $&pm
    set ugf_hz = $&ugf
    set dc_db = $&dcgain

    * closed loop
    alter r.xreg.rsense = 10
    alter cinject = 1e-18
    alter vinject ac = 0
    alter vctrl ac = 1
    ac dec 40 1e3 1e11
    let closeddb = db(v(vreg))
    meas ac bw when closeddb=-3 fall=1
    meas ac peak max closeddb
    echo "RES vctrl $v iload $i vreg $vreg_dc ivdd $ivdd pm_deg $pm_deg ugf_hz $ugf_hz loop_dc_db $dc_db bw_hz $&bw peak_db $&peak"
  end
end
.endc
.end
