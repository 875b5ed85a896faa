PFD phase and frequency offset transient
.include header.spice
.include cells.spice
.option method=trap

* one detector with its drivers and loads
.subckt pfd_case up dn wide vdd params: lag=0 tref=2.5n tdiv=2.5n
Vref ref_src 0 pulse(0 {vdd} 1n 20p 20p {tref/2-20p} {tref})
Vdiv div_src 0 pulse(0 {vdd} {1n+lag} 20p 20p {tdiv/2-20p} {tdiv})
Xref_drive 0 vdd ref_src ref INVx2_ASAP7_75t_L
Xdiv_drive 0 vdd div_src div INVx2_ASAP7_75t_L
Xpfd ref div up up_b dn dn_b wide vdd 0 pfd
Cup up 0 1f
Cup_b up_b 0 1f
Cdn dn 0 1f
Cdn_b dn_b 0 1f
Xwide_load 0 vdd wide wide_b INVx2_ASAP7_75t_L
.ends

* Ramp the supply and start with uic: the detector's dynamic nodes have no DC solution.
Vdd vdd 0 pwl(0 0 200p {vdd})

* divider lagging (p) and leading (m)
Xz up_z dn_z wide_z vdd pfd_case lag=0
Xp10 up_p10 dn_p10 wide_p10 vdd pfd_case lag=10p
Xm10 up_m10 dn_m10 wide_m10 vdd pfd_case lag=-10p
Xp40 up_p40 dn_p40 wide_p40 vdd pfd_case lag=40p
Xm40 up_m40 dn_m40 wide_m40 vdd pfd_case lag=-40p
Xp70 up_p70 dn_p70 wide_p70 vdd pfd_case lag=70p
Xm70 up_m70 dn_m70 wide_m70 vdd pfd_case lag=-70p
Xp100 up_p100 dn_p100 wide_p100 vdd pfd_case lag=100p
Xm100 up_m100 dn_m100 wide_m100 vdd pfd_case lag=-100p
Xp200 up_p200 dn_p200 wide_p200 vdd pfd_case lag=200p
Xm200 up_m200 dn_m200 wide_m200 vdd pfd_case lag=-200p
Xp1000 up_p1000 dn_p1000 wide_p1000 vdd pfd_case lag=1000p
Xm1000 up_m1000 dn_m1000 wide_m1000 vdd pfd_case lag=-1000p

* frequency offset, 5 % either way
Xref_fast up_ref_fast dn_ref_fast wide_ref_fast vdd pfd_case tdiv=2.625n
Xdiv_fast up_div_fast dn_div_fast wide_div_fast vdd pfd_case tdiv=2.375n

.control
tran 1p 10n 0 1p uic
let full = v(vdd)[length(v(vdd)) - 1]
let half = full / 2
let ps = 1e12

* pulse widths from the third reference edge on
echo "pfd: phase offset cases, lag > 0 means the divider lags and up is wider"
foreach case z p10 m10 p40 m40 p70 m70 p100 m100 p200 m200 p1000 m1000
  meas tran up_width trig v(up_{$case}) val=$&half rise=1 td=6n targ v(up_{$case}) val=$&half fall=1 td=6n
  meas tran dn_width trig v(dn_{$case}) val=$&half rise=1 td=6n targ v(dn_{$case}) val=$&half fall=1 td=6n
  meas tran up_peak max v(up_{$case}) from=6n to=8.6n
  meas tran dn_peak max v(dn_{$case}) from=6n to=8.6n
  meas tran wide_min min v(wide_{$case}) from=7.6n to=10n
  meas tran wide_max max v(wide_{$case}) from=7.6n to=10n
  let up_ps = up_width * ps
  let dn_ps = dn_width * ps
  let net_ps = up_ps - dn_ps
  let reset_ps = up_ps
  if dn_ps < up_ps
    let reset_ps = dn_ps
  end
  let peak = up_peak / full
  if dn_peak < up_peak
    let peak = dn_peak / full
  end
  let wide_level = wide_min / full
  let wide_swing = (wide_max - wide_min) / full
  echo "case $case: up = $&up_ps ps, dn = $&dn_ps ps, net = $&net_ps ps, reset = $&reset_ps ps, lower peak = $&peak of vdd, wide = $&wide_level of vdd (ripple $&wide_swing)"
end

* average up minus dn over four reference cycles
echo "pfd: frequency offset cases, ref_fast must give net up and div_fast net dn"
foreach case ref_fast div_fast
  meas tran up_area integ v(up_{$case}) from=1n to=10n
  meas tran dn_area integ v(dn_{$case}) from=1n to=10n
  meas tran wide_avg avg v(wide_{$case}) from=4n to=10n
  let net_ps = (up_area - dn_area) / full * ps
  let wide_level = wide_avg / full
  echo "case $case: net up time = $&net_ps ps over 9 ns, wide average = $&wide_level of vdd"
end
.endc
.end
