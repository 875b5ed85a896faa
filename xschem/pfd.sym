v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -70 80 -70 {}
L 4 80 -70 80 70 {}
L 4 80 70 -80 70 {}
L 4 -80 70 -80 -70 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=ref dir=in}
L 4 -100 -40 -80 -40 {}
T {ref} -75 -46 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=div dir=in}
L 4 -100 -20 -80 -20 {}
T {div} -75 -26 0 0 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=up dir=out}
L 4 80 -40 100 -40 {}
T {up} 75 -46 0 1 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=up_b dir=out}
L 4 80 -20 100 -20 {}
T {up_b} 75 -26 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=dn dir=out}
L 4 80 0 100 0 {}
T {dn} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=dn_b dir=out}
L 4 80 20 100 20 {}
T {dn_b} 75 14 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=wide dir=out}
L 4 80 40 100 40 {}
T {wide} 75 34 0 1 0.2 0.2 {}
B 5 -2.5 -92.5 2.5 -87.5 {name=vdd dir=inout}
L 4 0 -90 0 -70 {}
T {vdd} 5 -88 0 0 0.2 0.2 {}
B 5 -2.5 87.5 2.5 92.5 {name=vss dir=inout}
L 4 0 90 0 70 {}
T {vss} 5 76 0 0 0.2 0.2 {}
T {@symname} -30 -6 0 0 0.25 0.25 {}
T {@name} -75 -88 0 0 0.2 0.2 {}
