v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Level shifter from the vreg ring to a 0..vdd clock} 0 -400 0 0 0.4 0.4 {}
T {The coupling cap moves the vreg swing onto a vdd inverter self-biased at its trip point,} 0 -360 0 0 0.25 0.25 {}
T {so the shifter needs no input above threshold and adds little duty-cycle distortion} 0 -335 0 0 0.25 0.25 {}
C {ipin.sym} -300 -250 0 0 {name=p1 lab=in}
C {iopin.sym} -300 -200 0 0 {name=p2 lab=vreg}
C {opin.sym} -300 -150 0 0 {name=p3 lab=out}
C {iopin.sym} -300 -100 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 -50 0 0 {name=p5 lab=vss}
C {asap7/pmos_lvt.sym} 0 -120 0 0 {name=Nip nfin=5}
C {lab_pin.sym} 20 -150 0 1 {name=l1 lab=vreg}
C {lab_pin.sym} -20 -120 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 -90 0 1 {name=l3 lab=a}
C {lab_pin.sym} 20 -120 0 1 {name=l4 lab=vreg}
T {nfin 5: p/n set for least duty error over corners} -60 -190 0 0 0.2 0.2 {}
C {asap7/nmos_lvt.sym} 0 60 0 0 {name=Nin nfin=4}
C {lab_pin.sym} 20 30 0 1 {name=l5 lab=a}
C {lab_pin.sym} -20 60 0 0 {name=l6 lab=in}
C {lab_pin.sym} 20 90 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 60 0 1 {name=l8 lab=vss}
T {nfin 4: under 1 % of a ring stage load} -60 120 0 0 0.2 0.2 {}
C {asap7/cap_ideal.sym} 250 -30 0 0 {name=Cc value=4f}
C {lab_pin.sym} 250 -60 0 1 {name=l9 lab=a}
C {lab_pin.sym} 250 0 0 1 {name=l10 lab=x}
T {passes 0.85 of the swing to x} 190 30 0 0 0.2 0.2 {}
C {asap7/pmos_lvt.sym} 500 -120 0 0 {name=Nbp nfin=4}
C {lab_pin.sym} 520 -150 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 480 -120 0 0 {name=l12 lab=x}
C {lab_pin.sym} 520 -90 0 1 {name=l13 lab=y}
C {lab_pin.sym} 520 -120 0 1 {name=l14 lab=vdd}
T {nfin 4: small gate load on x, p/n 2 for duty} 440 -190 0 0 0.2 0.2 {}
C {asap7/nmos_lvt.sym} 500 60 0 0 {name=Nbn nfin=2}
C {lab_pin.sym} 520 30 0 1 {name=l15 lab=y}
C {lab_pin.sym} 480 60 0 0 {name=l16 lab=x}
C {lab_pin.sym} 520 90 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 520 60 0 1 {name=l18 lab=vss}
T {nfin 2} 440 120 0 0 0.2 0.2 {}
C {asap7/res_ideal.sym} 700 -30 0 0 {name=Rf value=2meg}
C {lab_pin.sym} 700 -60 0 1 {name=l19 lab=x}
C {lab_pin.sym} 700 0 0 1 {name=l20 lab=y}
T {holds x at the trip point, corner well under 0.5 GHz} 640 30 0 0 0.2 0.2 {}
C {asap7/pmos_lvt.sym} 950 -120 0 0 {name=Nsp nfin=6}
C {lab_pin.sym} 970 -150 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 930 -120 0 0 {name=l22 lab=y}
C {lab_pin.sym} 970 -90 0 1 {name=l23 lab=z}
C {lab_pin.sym} 970 -120 0 1 {name=l24 lab=vdd}
T {nfin 6: tapers up to the output stage} 890 -190 0 0 0.2 0.2 {}
C {asap7/nmos_lvt.sym} 950 60 0 0 {name=Nsn nfin=4}
C {lab_pin.sym} 970 30 0 1 {name=l25 lab=z}
C {lab_pin.sym} 930 60 0 0 {name=l26 lab=y}
C {lab_pin.sym} 970 90 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 970 60 0 1 {name=l28 lab=vss}
T {nfin 4} 890 120 0 0 0.2 0.2 {}
C {asap7/pmos_lvt.sym} 1200 -120 0 0 {name=Nop nfin=14}
C {lab_pin.sym} 1220 -150 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 1180 -120 0 0 {name=l30 lab=z}
C {lab_pin.sym} 1220 -90 0 1 {name=l31 lab=out}
C {lab_pin.sym} 1220 -120 0 1 {name=l32 lab=vdd}
T {nfin 14: 5 fF plus INVx2 at 11 GHz, ff} 1140 -190 0 0 0.2 0.2 {}
C {asap7/nmos_lvt.sym} 1200 60 0 0 {name=Non nfin=8}
C {lab_pin.sym} 1220 30 0 1 {name=l33 lab=out}
C {lab_pin.sym} 1180 60 0 0 {name=l34 lab=z}
C {lab_pin.sym} 1220 90 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1220 60 0 1 {name=l36 lab=vss}
T {nfin 8} 1140 120 0 0 0.2 0.2 {}
