v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -70 100 70 {}
L 4 -120 -50 -100 -50 {}
T {enable} -95 -56 0 0 0.2 0.2 {}
L 4 100 -50 120 -50 {}
T {ibias_reg} 95 -56 0 1 0.2 0.2 {}
L 4 100 -30 120 -30 {}
T {ibias_buf} 95 -36 0 1 0.2 0.2 {}
L 4 100 -10 120 -10 {}
T {vref_cp} 95 -16 0 1 0.2 0.2 {}
L 4 100 10 120 10 {}
T {vmid} 95 4 0 1 0.2 0.2 {}
L 4 100 30 120 30 {}
T {vlow} 95 24 0 1 0.2 0.2 {}
L 4 100 50 120 50 {}
T {vhigh} 95 44 0 1 0.2 0.2 {}
L 4 0 -90 0 -70 {}
T {vdd} 5 -68 0 0 0.2 0.2 {}
L 4 0 70 0 90 {}
T {vss} 5 54 0 0 0.2 0.2 {}
B 5 -122.5 -52.5 -117.5 -47.5 {name=enable dir=in}
B 5 117.5 -52.5 122.5 -47.5 {name=ibias_reg dir=out}
B 5 117.5 -32.5 122.5 -27.5 {name=ibias_buf dir=out}
B 5 117.5 -12.5 122.5 -7.5 {name=vref_cp dir=out}
B 5 117.5 7.5 122.5 12.5 {name=vmid dir=out}
B 5 117.5 27.5 122.5 32.5 {name=vlow dir=out}
B 5 117.5 47.5 122.5 52.5 {name=vhigh dir=out}
B 5 -2.5 -92.5 2.5 -87.5 {name=vdd dir=inout}
B 5 -2.5 87.5 2.5 92.5 {name=vss dir=inout}
T {@symname} -40 -6 0 0 0.25 0.25 {}
T {@name} 60 -90 0 0 0.2 0.2 {}
