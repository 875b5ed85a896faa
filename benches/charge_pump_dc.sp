* charge pump up and down currents over vctrl
.include header.spice
.include cells.spice

* supplies and bias
vdd vdd 0 {vdd}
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

* pump with up held on, pump with dn held on
xup on off off on hold enable vref_cp vmid cup vdd 0 charge_pump
xdn off on on off hold enable vref_cp vmid cdn vdd 0 charge_pump

* both outputs on one swept vctrl source
vctrl vc 0 0.4
vmup cup vc 0
vmdn cdn vc 0

.control
echo "sweep vctrl 0.25 to 0.55 V with up or dn held on"
dc vctrl 0.25 0.55 0.005
let vsweep = v(vc)
let iup = i(vmup)
let idn = -i(vmdn)
let inom = 40e-6
let mismatch = 200 * (iup - idn) / (iup + idn)
let up_error = 100 * (iup / inom - 1)
let dn_error = 100 * (idn / inom - 1)

* currents at the span points
foreach point 0.30 0.35 0.40 0.45 0.50
  meas dc iup_at_$point find iup at=$point
  meas dc idn_at_$point find idn at=$point
  meas dc mismatch_at_$point find mismatch at=$point
end

* worst figures over 0.30 to 0.50 V
let mismatch_abs = abs(mismatch)
meas dc mismatch_worst max mismatch_abs from=0.299 to=0.501
meas dc iup_min min iup from=0.299 to=0.501
meas dc iup_max max iup from=0.299 to=0.501
meas dc idn_min min idn from=0.299 to=0.501
meas dc idn_max max idn from=0.299 to=0.501

* Comparisons use lt and gt because < and > redirect output in control lines.
* widest span around vmid within 10 % of 40 uA and 5 % match
let good = (abs(up_error) lt 10) and (abs(dn_error) lt 10) and (mismatch_abs lt 5)
let count = length(vsweep)
let centre = floor((v(vmid)[0] - vsweep[0]) / 0.005 + 0.5)
let low = centre
let high = centre
while low gt 0
  if good[low - 1] = 0
    break
  end
  let low = low - 1
end
while high lt count - 1
  if good[high + 1] = 0
    break
  end
  let high = high + 1
end
let span_low = vsweep[low]
let span_high = vsweep[high]
let vmid_op = v(vmid)[0]
print vmid_op span_low span_high
echo "table: vctrl iup idn mismatch"
print vsweep iup idn mismatch
.endc
.end
