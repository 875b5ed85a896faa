v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Second-order passive loop filter} 0 -220 0 0 0.4 0.4 {}
T {fc = Icp R fref Sv / 2pi, about 20 MHz at tt with the moving side's pump gain, zero at fc/4} 0 -180 0 0 0.25 0.25 {}
C {iopin.sym} 0 -100 0 1 {name=p1 lab=vctrl}
C {iopin.sym} 0 100 0 1 {name=p2 lab=vss}
C {asap7/res_ideal.sym} 100 -60 0 0 {name=R1 value=850}
T {850: sets fc with Icp and the ring's Sv, low enough that the fastest die at ff stays under 35 MHz} 120 -75 0 0 0.2 0.2 {}
C {lab_pin.sym} 100 -90 0 0 {name=l1 lab=vctrl}
C {lab_pin.sym} 100 -30 0 0 {name=l2 lab=vzero}
C {asap7/cap_ideal.sym} 100 30 0 0 {name=C1 value=44p}
T {44p: zero at 4.3 MHz, fc/4} 120 15 0 0 0.2 0.2 {}
C {lab_pin.sym} 100 0 0 0 {name=l3 lab=vzero}
C {lab_pin.sym} 100 60 0 0 {name=l4 lab=vss}
C {asap7/cap_ideal.sym} 350 0 0 0 {name=C2 value=440f}
T {440f: C1/C2 = 100, pole at 430 MHz} 370 -15 0 0 0.2 0.2 {}
C {lab_pin.sym} 350 -30 0 0 {name=l5 lab=vctrl}
C {lab_pin.sym} 350 30 0 0 {name=l6 lab=vss}
