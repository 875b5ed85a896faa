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
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 80 -40 100 -40 {}
L 4 0 -90 0 -70 {}
L 4 0 70 0 90 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=in dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=enable dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=ibias_buf dir=in}
B 5 97.5 -42.5 102.5 -37.5 {name=out dir=out}
B 5 -2.5 -92.5 2.5 -87.5 {name=vdd dir=inout}
B 5 -2.5 87.5 2.5 92.5 {name=vss dir=inout}
T {in} -75 -47 0 0 0.2 0.2 {}
T {enable} -75 -27 0 0 0.2 0.2 {}
T {ibias_buf} -75 -7 0 0 0.2 0.2 {}
T {out} 75 -47 0 1 0.2 0.2 {}
T {vdd} 5 -67 0 0 0.2 0.2 {}
T {vss} 5 52 0 0 0.2 0.2 {}
T {output_buffer} -60 35 0 0 0.25 0.25 {}
T {@name} -80 -90 0 0 0.2 0.2 {}
