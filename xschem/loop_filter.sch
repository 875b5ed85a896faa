v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Second-order passive loop filter} 0 -200 0 0 0.4 0.4 {}
T {R sets the zero with C1 and the crossover with Icp (fc = Icp R fref Sv / 2pi)} 0 -170 0 0 0.25 0.25 {}
T {C1/C2 = 100 keeps 78 deg of filter phase at the centre of the window} 0 -145 0 0 0.25 0.25 {}
C {iopin.sym} 0 -100 0 1 {name=p1 lab=vctrl}
C {iopin.sym} 0 100 0 1 {name=p2 lab=vss}
C {asap7/res_ideal.sym} 100 -60 0 0 {name=R1 value=2k}
C {lab_pin.sym} 100 -90 0 0 {name=l1 lab=vctrl}
C {lab_pin.sym} 100 -30 0 0 {name=l2 lab=vzero}
C {asap7/cap_ideal.sym} 100 30 0 0 {name=C1 value=16p}
C {lab_pin.sym} 100 0 0 0 {name=l3 lab=vzero}
C {lab_pin.sym} 100 60 0 0 {name=l4 lab=vss}
C {asap7/cap_ideal.sym} 250 0 0 0 {name=C2 value=160f}
C {lab_pin.sym} 250 -30 0 0 {name=l5 lab=vctrl}
C {lab_pin.sym} 250 30 0 0 {name=l6 lab=vss}
