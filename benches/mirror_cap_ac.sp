* output buffer mirror capacitor: gate capacitance at the mirror node's bias
.include header.spice

* supply and gate bias, vmirror from the detector's balance at the corner
vdd vdd 0 {vdd}
vfin gfin 0 dc {vmirror} ac 1
vunit gunit 0 dc {vmirror} ac 1

* one fin and one unit of Ncap, source, drain and bulk on vdd
nfin vdd gfin vdd vdd pmos_lvt l=20n nfin=1
nunit vdd gunit vdd vdd pmos_lvt l=20n nfin=333

.control
ac lin 1 1g 1g

* capacitance from the gate current's reactive part
let c_fin_ff = -imag(i(vfin)) / (2 * pi * real(frequency)) * 1e15
let c_unit_ff = -imag(i(vunit)) / (2 * pi * real(frequency)) * 1e15
let c_array_ff = 2 * c_unit_ff
print c_fin_ff
print c_unit_ff
print c_array_ff
.endc
.end
