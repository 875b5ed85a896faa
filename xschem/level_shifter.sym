v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -60 100 60 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 20 -100 20 {}
L 4 100 0 120 0 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=in dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=vreg dir=inout}
B 5 117.5 -2.5 122.5 2.5 {name=out dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {in} -95 -27 0 0 0.2 0.2 {}
T {vreg} -95 13 0 0 0.2 0.2 {}
T {out} 95 -7 0 1 0.2 0.2 {}
T {vdd} 5 -57 0 0 0.2 0.2 {}
T {vss} 5 45 0 0 0.2 0.2 {}
T {level_shifter} -60 -10 0 0 0.25 0.25 {}
T {@name} -20 20 0 0 0.2 0.2 {}
