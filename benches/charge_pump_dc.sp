* charge pump up and down currents over vctrl
.include header.spice
.include cells.spice

* supplies and bias
vdd vdd 0 {vdd}
vdd_up vdd_up 0 {vdd}
vdd_dn vdd_dn 0 {vdd}
ven enable 0 {vdd}
xbias enable ibias_reg ibias_buf vref_cp vmid vlow vhigh vdd 0 bias
nreg ibias_reg ibias_reg 0 0 nmos_lvt l=20n nfin=4
nbuf ibias_buf ibias_buf 0 0 nmos_lvt l=20n nfin=4

* static pump inputs through kit inverters
vlo lo 0 0
vhi hi 0 {vdd}
xhold 0 vdd hi hold INVx2_ASAP7_75t_L
xon 0 vdd lo on INVx2_ASAP7_75t_L
xoff 0 vdd hi off INVx2_ASAP7_75t_L

* pump with up held on, pump with dn held on, each on its own supply
xup on off off on hold enable vref_cp vmid cup vdd_up 0 charge_pump
xdn off on on off hold enable vref_cp vmid cdn vdd_dn 0 charge_pump

* both outputs on one swept vctrl source
vctrl vc 0 0.4
vmup cup vc 0
vmdn cdn vc 0

* corner identity for the ring figures below
btemp temp_node 0 v=temper
.csparam supply={vdd}
.csparam rscale={r_scale}

.control
echo "sweep vctrl 0.25 to 0.55 V with up or dn held on"
dc vctrl 0.25 0.55 0.005
let vsweep = v(vc)
let iup = i(vmup)
let idn = -i(vmdn)
let mismatch = 200 * (iup - idn) / (iup + idn)
let icp = (iup + idn) / 2
let temp_c = v(temp_node)[0]

* The control span is taken as 3.2/7 to 4.8/7 of vdd, which is 0.32 to 0.48 V at tt.
let span_low = supply * 3.2 / 7
let span_high = supply * 4.8 / 7
let vmid_op = v(vmid)[0]
let p10 = span_low + 0.1 * (span_high - span_low)
let p50 = span_low + 0.5 * (span_high - span_low)
let p90 = span_low + 0.9 * (span_high - span_low)
print vmid_op span_low span_high p10 p50 p90

* Band 3 Sv of the ring at 0.32 and 0.48 V, read 12 ns after the ring starts, at the three locked corners.
* Any other corner has no Sv figures, so the deck stops there instead of printing a bandwidth.
let sv_low = 0
let sv_high = 0
if (abs(supply - 0.7) lt 1m) and (abs(temp_c - 25) lt 0.5) and (abs(rscale - 1) lt 1m)
  let sv_low = 11.5
  let sv_high = 4.7
end
if (abs(supply - 0.665) lt 1m) and (abs(temp_c - 105) lt 0.5) and (abs(rscale - 1.2) lt 1m)
  let sv_low = 9.4
  let sv_high = 4.6
end
if (abs(supply - 0.735) lt 1m) and (abs(temp_c + 40) lt 0.5) and (abs(rscale - 0.8) lt 1m)
  let sv_low = 13.3
  let sv_high = 5.0
end
if sv_low = 0
  echo "error: no ring Sv figures for this corner"
  quit 1
end

* loop crossover estimate from the mean of up and dn
let sv = sv_low + (sv_high - sv_low) * (vsweep - 0.32) / 0.16
let fc_mhz = icp * 1k * rscale * sv * 400e6 / (2 * pi) / 1e6

* figures at 10, 50 and 90 % of the span
echo "figures at 10, 50 and 90 % of the span"
let points = vector(3)
let points[0] = p10
let points[1] = p50
let points[2] = p90
let index = 0
foreach label p10 p50 p90
  let at = points[index]
  meas dc iup_$label find iup at=$&at
  meas dc idn_$label find idn at=$&at
  meas dc mismatch_$label find mismatch at=$&at
  meas dc fc_mhz_$label find fc_mhz at=$&at
  let index = index + 1
end

* worst figures over the span
let mismatch_abs = abs(mismatch)
meas dc mismatch_worst max mismatch_abs from=$&span_low to=$&span_high
meas dc fc_mhz_min min fc_mhz from=$&p10 to=$&p90
meas dc fc_mhz_max max fc_mhz from=$&p10 to=$&p90

* tracking law of each current, Icp = g (vctrl - v0), least squares over 10 to 90 % of the span
echo "fit each current to a line over 10 to 90 % of the span"
let weight = (vsweep ge p10 - 1m) and (vsweep le p90 + 1m)
let weight_sum = mean(weight)
let v_mean = mean(weight * vsweep) / weight_sum
let up_mean = mean(weight * iup) / weight_sum
let dn_mean = mean(weight * idn) / weight_sum
let v_var = mean(weight * (vsweep - v_mean) * (vsweep - v_mean))
let up_slope = mean(weight * (vsweep - v_mean) * (iup - up_mean)) / v_var
let dn_slope = mean(weight * (vsweep - v_mean) * (idn - dn_mean)) / v_var
let up_v0 = v_mean - up_mean / up_slope
let dn_v0 = v_mean - dn_mean / dn_slope
let up_law = up_slope * (vsweep - up_v0)
let dn_law = dn_slope * (vsweep - dn_v0)
let up_ok = abs(iup / up_law - 1) lt 0.1
let dn_ok = abs(idn / dn_law - 1) lt 0.1
let up_rp_kohm = 1 / up_slope / 1k
let dn_rp_kohm = 1 / dn_slope / 1k
let up_v0_mv = up_v0 * 1k
let dn_v0_mv = dn_v0 * 1k
print up_rp_kohm up_v0_mv dn_rp_kohm dn_v0_mv

* Comparisons use lt and gt because < and > redirect output in control lines.
* compliance: widest range around vmid where each current is within 10 % of its own law
echo "walk out from vmid while each current stays within 10 % of its law"
let count = length(vsweep)
let centre = floor((vmid_op - vsweep[0]) / 0.005 + 0.5)
let low = centre
let high = centre
while low gt 0
  if up_ok[low - 1] = 0
    break
  end
  let low = low - 1
end
while high lt count - 1
  if up_ok[high + 1] = 0
    break
  end
  let high = high + 1
end
let up_compliance_low = vsweep[low]
let up_compliance_high = vsweep[high]
let low = centre
let high = centre
while low gt 0
  if dn_ok[low - 1] = 0
    break
  end
  let low = low - 1
end
while high lt count - 1
  if dn_ok[high + 1] = 0
    break
  end
  let high = high + 1
end
let dn_compliance_low = vsweep[low]
let dn_compliance_high = vsweep[high]
print up_compliance_low up_compliance_high dn_compliance_low dn_compliance_high

* supply current of each pump at vmid
meas dc supply_up find i(vdd_up) at=$&vmid_op
meas dc supply_dn find i(vdd_dn) at=$&vmid_op

* current tables for the loop model
echo "current tables over vctrl"
foreach point 0.26 0.28 0.30 0.32 0.34 0.36 0.38 0.40 0.42 0.44 0.46 0.48 0.50 0.52 0.54
  meas dc iup_at_$point find iup at=$point
  meas dc idn_at_$point find idn at=$point
end
.endc
.end
