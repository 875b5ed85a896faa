regulator supply rejection
.include header.spice
.include cells.spice
.option method=trap rshunt=1e12
.param vset=0.40 nload=10 vload=0
.nodeset v(vreg)={vset} v(ibias)=0.3 v(xreg.tail)={vset-0.27} v(xreg.ina)={vset-0.25} v(xreg.inb)={vset-0.25}
+ v(xreg.d1)={vdd-0.3} v(xreg.n1)=0.33 v(xreg.nz)=0.33 v(xreg.lda)={vdd-0.03} v(xreg.ldb)={vdd-0.03} v(xreg.pg)={vdd-0.3} v(xreg.enable_b)=0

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

    * ripple from vdd to vreg
    op
    set vreg_dc = $&v(vreg)
    ac dec 40 1e3 1e9
    let ripple = db(v(vreg))
    meas ac dc find ripple at=1e3
    meas ac at10 find ripple at=1e7
    meas ac at30 find ripple at=3e7
    meas ac at100 find ripple at=1e8
    meas ac worst max ripple from=1e3 to=1e8
    echo "RES vctrl $v iload $i vreg $vreg_dc psr_db dc $&dc 10M $&at10 30M $&at30 100M $&at100 worst $&worst"
  end
end
.endc
.end
