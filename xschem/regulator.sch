v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Supply regulator for the ring} 0 -300 0 0 0.4 0.4 {}
T {Two-stage error amplifier and PMOS pass device, unity gain from vctrl to vreg.} 0 -260 0 0 0.25 0.25 {}
T {Stage 1 ends in an NMOS diode that stage 2 mirrors, and stage 2 drives a PMOS diode that the pass device mirrors.} 0 -235 0 0 0.25 0.25 {}
T {Every node but vreg is low impedance, so the decap pole is the only slow one and the pass gate follows vdd.} 0 -222 0 0 0.25 0.25 {}
T {The 1 mA bleed and the decap hold the pass current within 3:1 over the ring's load.} 0 -209 0 0 0.25 0.25 {}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=vctrl}
C {opin.sym} -300 -60 0 1 {name=p2 lab=vreg}
C {ipin.sym} -300 -20 0 0 {name=p3 lab=enable}
C {ipin.sym} -300 20 0 0 {name=p4 lab=ibias_reg}
C {iopin.sym} -300 60 0 1 {name=p5 lab=vdd}
C {iopin.sym} -300 100 0 1 {name=p6 lab=vss}
T {Enable} 0 -170 0 0 0.3 0.3 {}
C {asap7/nmos_lvt.sym} 0 -100 0 0 {name=Nenn nfin=1}
C {lab_pin.sym} 20 -130 0 1 {name=l1 lab=enable_b}
C {lab_pin.sym} 20 -70 0 1 {name=l2 lab=vss}
C {lab_pin.sym} -20 -100 0 0 {name=l3 lab=enable}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=vss}
T {nfin 1: drives two small gates} 60 -110 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 420 -100 0 0 {name=Nenp nfin=1}
C {lab_pin.sym} 440 -130 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 440 -70 0 1 {name=l6 lab=enable_b}
C {lab_pin.sym} 400 -100 0 0 {name=l7 lab=enable}
C {lab_pin.sym} 440 -100 0 1 {name=l8 lab=vdd}
T {nfin 1: drives two small gates} 480 -110 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 840 -100 0 0 {name=Npoff nfin=4}
C {lab_pin.sym} 860 -130 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 860 -70 0 1 {name=l10 lab=pg}
C {lab_pin.sym} 820 -100 0 0 {name=l11 lab=enable}
C {lab_pin.sym} 860 -100 0 1 {name=l12 lab=vdd}
T {nfin 4: holds the pass gate at vdd when off} 900 -110 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1260 -100 0 0 {name=Noffb nfin=2}
C {lab_pin.sym} 1280 -130 0 1 {name=l13 lab=ibias_reg}
C {lab_pin.sym} 1280 -70 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 1240 -100 0 0 {name=l15 lab=enable_b}
C {lab_pin.sym} 1280 -100 0 1 {name=l16 lab=vss}
T {nfin 2: sinks the 10 uA when off} 1320 -110 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1680 -100 0 0 {name=Noff1 nfin=2}
C {lab_pin.sym} 1700 -130 0 1 {name=l17 lab=n1}
C {lab_pin.sym} 1700 -70 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 1660 -100 0 0 {name=l19 lab=enable_b}
C {lab_pin.sym} 1700 -100 0 1 {name=l20 lab=vss}
T {nfin 2: keeps stage 2 off when off} 1740 -110 0 0 0.15 0.15 {}
T {Bias and tail} 0 10 0 0 0.3 0.3 {}
C {asap7/nmos_lvt.sym} 0 80 0 0 {name=Nref nfin=4}
C {lab_pin.sym} 20 50 0 1 {name=l21 lab=ibias_reg}
C {lab_pin.sym} 20 110 0 1 {name=l22 lab=vss}
C {lab_pin.sym} -20 80 0 0 {name=l23 lab=ibias_reg}
C {lab_pin.sym} 20 80 0 1 {name=l24 lab=vss}
T {nfin 4: 10 uA at 2.5 uA per fin} 60 70 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 420 80 0 0 {name=Ntail nfin=64}
C {lab_pin.sym} 440 50 0 1 {name=l25 lab=tail}
C {lab_pin.sym} 440 110 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 400 80 0 0 {name=l27 lab=ibias_reg}
C {lab_pin.sym} 440 80 0 1 {name=l28 lab=vss}
T {nfin 64: 160 uA, 16x the reference} 480 70 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 840 80 0 0 {name=Nbleed nfin=400}
C {lab_pin.sym} 860 50 0 1 {name=l29 lab=vreg}
C {lab_pin.sym} 860 110 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 820 80 0 0 {name=l31 lab=ibias_reg}
C {lab_pin.sym} 860 80 0 1 {name=l32 lab=vss}
T {nfin 400: 1 mA bleed, 100x the reference} 900 70 0 0 0.15 0.15 {}
T {Input pair} 0 190 0 0 0.3 0.3 {}
C {asap7/nmos_lvt.sym} 0 260 0 0 {name=Nina nfin=128}
C {lab_pin.sym} 20 230 0 1 {name=l33 lab=d1}
C {lab_pin.sym} 20 290 0 1 {name=l34 lab=ina}
C {lab_pin.sym} -20 260 0 0 {name=l35 lab=vctrl}
C {lab_pin.sym} 20 260 0 1 {name=l36 lab=vss}
T {nfin 128: 0.6 uA per fin keeps the tail up at 0.30 V in} 60 250 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 420 260 0 0 {name=Nina2 nfin=128}
C {lab_pin.sym} 440 230 0 1 {name=l37 lab=ina}
C {lab_pin.sym} 440 290 0 1 {name=l38 lab=tail}
C {lab_pin.sym} 400 260 0 0 {name=l39 lab=vctrl}
C {lab_pin.sym} 440 260 0 1 {name=l40 lab=vss}
T {stack of 2: low gds, sets supply rejection} 480 250 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 840 260 0 0 {name=Ninb nfin=128}
C {lab_pin.sym} 860 230 0 1 {name=l41 lab=n1}
C {lab_pin.sym} 860 290 0 1 {name=l42 lab=inb}
C {lab_pin.sym} 820 260 0 0 {name=l43 lab=vsense}
C {lab_pin.sym} 860 260 0 1 {name=l44 lab=vss}
T {matches Nina} 900 250 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1260 260 0 0 {name=Ninb2 nfin=128}
C {lab_pin.sym} 1280 230 0 1 {name=l45 lab=inb}
C {lab_pin.sym} 1280 290 0 1 {name=l46 lab=tail}
C {lab_pin.sym} 1240 260 0 0 {name=l47 lab=vsense}
C {lab_pin.sym} 1280 260 0 1 {name=l48 lab=vss}
T {matches Nina2} 1320 250 0 0 0.15 0.15 {}
T {Mirror load} 0 370 0 0 0.3 0.3 {}
C {asap7/pmos_lvt.sym} 0 440 0 0 {name=Nlda nfin=64}
C {lab_pin.sym} 20 410 0 1 {name=l49 lab=lda}
C {lab_pin.sym} 20 470 0 1 {name=l50 lab=d1}
C {lab_pin.sym} -20 440 0 0 {name=l51 lab=d1}
C {lab_pin.sym} 20 440 0 1 {name=l52 lab=vdd}
T {nfin 64: low Vsg leaves the pair its drain room at 0.50 V in} 60 430 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 420 440 0 0 {name=Nlda2 nfin=64}
C {lab_pin.sym} 440 410 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 440 470 0 1 {name=l54 lab=lda}
C {lab_pin.sym} 400 440 0 0 {name=l55 lab=d1}
C {lab_pin.sym} 440 440 0 1 {name=l56 lab=vdd}
T {stack of 2: low gds, sets supply rejection} 480 430 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 840 440 0 0 {name=Nldb nfin=76}
C {lab_pin.sym} 860 410 0 1 {name=l57 lab=ldb}
C {lab_pin.sym} 860 470 0 1 {name=l58 lab=n1}
C {lab_pin.sym} 820 440 0 0 {name=l59 lab=d1}
C {lab_pin.sym} 860 440 0 1 {name=l60 lab=vdd}
T {nfin 76: 1.19x Nlda, so about 15 uA is left for the n1 diode at balance} 900 430 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 1260 440 0 0 {name=Nldb2 nfin=76}
C {lab_pin.sym} 1280 410 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 1280 470 0 1 {name=l62 lab=ldb}
C {lab_pin.sym} 1240 440 0 0 {name=l63 lab=d1}
C {lab_pin.sym} 1280 440 0 1 {name=l64 lab=vdd}
T {matches Nldb} 1320 430 0 0 0.15 0.15 {}
T {Stage 2 and pass device} 0 550 0 0 0.3 0.3 {}
C {asap7/nmos_lvt.sym} 0 620 0 0 {name=Nstage2 nfin=6}
C {lab_pin.sym} 20 590 0 1 {name=l65 lab=pg}
C {lab_pin.sym} 20 650 0 1 {name=l66 lab=vss}
C {lab_pin.sym} -20 620 0 0 {name=l67 lab=n1}
C {lab_pin.sym} 20 620 0 1 {name=l68 lab=vss}
T {nfin 6: 3x Ndiode, 20 to 55 uA over the pass range} 60 610 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 420 620 0 0 {name=Nmirror nfin=24}
C {lab_pin.sym} 440 590 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 440 650 0 1 {name=l70 lab=pg}
C {lab_pin.sym} 400 620 0 0 {name=l71 lab=pg}
C {lab_pin.sym} 440 620 0 1 {name=l72 lab=vdd}
T {nfin 24: diode ties the pass gate to vdd} 480 610 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 840 620 0 0 {name=Npass nfin=1440}
C {lab_pin.sym} 860 590 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 860 650 0 1 {name=l74 lab=vreg}
C {lab_pin.sym} 820 620 0 0 {name=l75 lab=pg}
C {lab_pin.sym} 860 620 0 1 {name=l76 lab=vdd}
T {nfin 1440: 60x the diode, low Vsg leaves drain room at the top of the span at ss} 900 610 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1260 620 0 0 {name=Ndiode nfin=2}
C {lab_pin.sym} 1280 590 0 1 {name=l85 lab=n1}
C {lab_pin.sym} 1280 650 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 1240 620 0 0 {name=l87 lab=n1}
C {lab_pin.sym} 1280 620 0 1 {name=l88 lab=vss}
T {nfin 2: low-impedance stage-1 load, so n1 has no slow pole} 1320 610 0 0 0.15 0.15 {}
T {Sense and decap} 0 730 0 0 0.3 0.3 {}
C {asap7/res_ideal.sym} 840 800 0 0 {name=Rsense value=10}
C {lab_pin.sym} 840 770 0 0 {name=l81 lab=vreg}
C {lab_pin.sym} 840 830 0 0 {name=l82 lab=vsense}
T {10 ohm: loop break point for the ac testbench} 880 790 0 0 0.15 0.15 {}
C {asap7/cap_ideal.sym} 1260 800 0 0 {name=Cdec value=100p}
C {lab_pin.sym} 1260 770 0 0 {name=l83 lab=vreg}
C {lab_pin.sym} 1260 830 0 0 {name=l84 lab=vss}
T {100p: decap pole dominant, rejection at 100 MHz} 1300 790 0 0 0.15 0.15 {}
