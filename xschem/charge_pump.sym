v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -90 100 90 {}
L 4 -120 -70 -100 -70 {}
T {up} -95 -76 0 0 0.2 0.2 {}
L 4 -120 -50 -100 -50 {}
T {up_b} -95 -56 0 0 0.2 0.2 {}
L 4 -120 -30 -100 -30 {}
T {dn} -95 -36 0 0 0.2 0.2 {}
L 4 -120 -10 -100 -10 {}
T {dn_b} -95 -16 0 0 0.2 0.2 {}
L 4 -120 10 -100 10 {}
T {hold} -95 4 0 0 0.2 0.2 {}
L 4 -120 30 -100 30 {}
T {enable} -95 24 0 0 0.2 0.2 {}
L 4 -120 50 -100 50 {}
T {vref_cp} -95 44 0 0 0.2 0.2 {}
L 4 -120 70 -100 70 {}
T {vmid} -95 64 0 0 0.2 0.2 {}
L 4 100 -70 120 -70 {}
T {vctrl} 95 -76 0 1 0.2 0.2 {}
L 4 0 -110 0 -90 {}
T {vdd} 5 -88 0 0 0.2 0.2 {}
L 4 0 90 0 110 {}
T {vss} 5 74 0 0 0.2 0.2 {}
B 5 -122.5 -72.5 -117.5 -67.5 {name=up dir=in}
B 5 -122.5 -52.5 -117.5 -47.5 {name=up_b dir=in}
B 5 -122.5 -32.5 -117.5 -27.5 {name=dn dir=in}
B 5 -122.5 -12.5 -117.5 -7.5 {name=dn_b dir=in}
B 5 -122.5 7.5 -117.5 12.5 {name=hold dir=in}
B 5 -122.5 27.5 -117.5 32.5 {name=enable dir=in}
B 5 -122.5 47.5 -117.5 52.5 {name=vref_cp dir=in}
B 5 -122.5 67.5 -117.5 72.5 {name=vmid dir=in}
B 5 117.5 -72.5 122.5 -67.5 {name=vctrl dir=inout}
B 5 -2.5 -112.5 2.5 -107.5 {name=vdd dir=inout}
B 5 -2.5 107.5 2.5 112.5 {name=vss dir=inout}
T {@symname} -40 -6 0 0 0.25 0.25 {}
T {@name} 60 -110 0 0 0.2 0.2 {}
