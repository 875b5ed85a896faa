v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -100 100 100 {}
L 4 -120 -80 -100 -80 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 0 -100 0 {}
L 4 100 0 120 0 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=vreg dir=inout}
B 5 -122.5 -42.5 -117.5 -37.5 {name=band0 dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=band1 dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=band2 dir=in}
B 5 117.5 -2.5 122.5 2.5 {name=out dir=out}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
T {vreg} -95 -87 0 0 0.2 0.2 {}
T {band0} -95 -47 0 0 0.2 0.2 {}
T {band1} -95 -27 0 0 0.2 0.2 {}
T {band2} -95 -7 0 0 0.2 0.2 {}
T {out} 95 -7 0 1 0.2 0.2 {}
T {vdd} 5 -97 0 0 0.2 0.2 {}
T {vss} 5 85 0 0 0.2 0.2 {}
T {ring} -20 30 0 0 0.3 0.3 {}
T {@name} -20 60 0 0 0.2 0.2 {}
