v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -30 40 -30 {}
L 4 -40 30 40 30 {}
L 4 -40 -30 -40 30 {}
L 4 40 -30 40 30 {}
L 4 -60 -20 -40 -20 {}
L 4 -60 20 -40 20 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=vctrl dir=inout}
B 5 -62.5 17.5 -57.5 22.5 {name=vss dir=inout}
T {vctrl} -35 -26 0 0 0.2 0.2 {}
T {vss} -35 14 0 0 0.2 0.2 {}
T {@symname} -30 -5 0 0 0.25 0.25 {}
T {@name} 40 -45 0 0 0.2 0.2 {}
