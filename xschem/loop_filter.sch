v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Second-order passive loop filter} 0 -220 0 0 0.4 0.4 {}
T {fc = Icp R fref Sv / 2pi = 20 MHz with Icp 40 uA and Sv 7.7 /V at tt, zero at fc/4} 0 -180 0 0 0.25 0.25 {}
C {iopin.sym} 0 -100 0 1 {name=p1 lab=vctrl}
C {iopin.sym} 0 100 0 1 {name=p2 lab=vss}
C {asap7/res_ideal.sym} 100 -60 0 0 {name=R1 value=1k}
T {1k: sets fc with Icp and the ring's Sv} 120 -75 0 0 0.2 0.2 {}
C {lab_pin.sym} 100 -90 0 0 {name=l1 lab=vctrl}
C {lab_pin.sym} 100 -30 0 0 {name=l2 lab=vzero}
C {asap7/cap_ideal.sym} 100 30 0 0 {name=C1 value=32p}
T {32p: zero at 5 MHz, fc/4} 120 15 0 0 0.2 0.2 {}
C {lab_pin.sym} 100 0 0 0 {name=l3 lab=vzero}
C {lab_pin.sym} 100 60 0 0 {name=l4 lab=vss}
C {asap7/cap_ideal.sym} 350 0 0 0 {name=C2 value=320f}
T {320f: C1/C2 = 100, pole at 500 MHz} 370 -15 0 0 0.2 0.2 {}
C {lab_pin.sym} 350 -30 0 0 {name=l5 lab=vctrl}
C {lab_pin.sym} 350 30 0 0 {name=l6 lab=vss}
