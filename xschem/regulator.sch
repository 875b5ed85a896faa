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
C {asap7/nmos_lvt.sym} 0 260 0 0 {name=Nina nfin=192}
C {lab_pin.sym} 20 230 0 1 {name=l100 lab=d1}
C {lab_pin.sym} 20 290 0 1 {name=l101 lab=ina}
C {lab_pin.sym} -20 260 0 0 {name=l102 lab=vctrl}
C {lab_pin.sym} 20 260 0 1 {name=l103 lab=vss}
T {nfin 192, stack of 3: as strong as 128 in a stack of 2, keeps the tail up at 0.30 V in} 60 250 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 420 260 0 0 {name=Nina2 nfin=192}
C {lab_pin.sym} 440 230 0 1 {name=l104 lab=ina}
C {lab_pin.sym} 440 290 0 1 {name=l105 lab=ina2}
C {lab_pin.sym} 400 260 0 0 {name=l106 lab=vctrl}
C {lab_pin.sym} 440 260 0 1 {name=l107 lab=vss}
T {stack of 3: d1 follows vdd, so low gds here keeps the tail split from following it} 480 250 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 840 260 0 0 {name=Nina3 nfin=192}
C {lab_pin.sym} 860 230 0 1 {name=l108 lab=ina2}
C {lab_pin.sym} 860 290 0 1 {name=l109 lab=tail}
C {lab_pin.sym} 820 260 0 0 {name=l110 lab=vctrl}
C {lab_pin.sym} 860 260 0 1 {name=l111 lab=vss}
C {asap7/nmos_lvt.sym} 1680 260 0 0 {name=Ninb nfin=192}
C {lab_pin.sym} 1700 230 0 1 {name=l116 lab=n1}
C {lab_pin.sym} 1700 290 0 1 {name=l117 lab=inb}
C {lab_pin.sym} 1660 260 0 0 {name=l118 lab=vsense}
C {lab_pin.sym} 1700 260 0 1 {name=l119 lab=vss}
T {matches Nina} 1740 250 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 2100 260 0 0 {name=Ninb2 nfin=192}
C {lab_pin.sym} 2120 230 0 1 {name=l120 lab=inb}
C {lab_pin.sym} 2120 290 0 1 {name=l121 lab=inb2}
C {lab_pin.sym} 2080 260 0 0 {name=l122 lab=vsense}
C {lab_pin.sym} 2120 260 0 1 {name=l123 lab=vss}
C {asap7/nmos_lvt.sym} 2520 260 0 0 {name=Ninb3 nfin=192}
C {lab_pin.sym} 2540 230 0 1 {name=l124 lab=inb2}
C {lab_pin.sym} 2540 290 0 1 {name=l125 lab=tail}
C {lab_pin.sym} 2500 260 0 0 {name=l126 lab=vsense}
C {lab_pin.sym} 2540 260 0 1 {name=l127 lab=vss}
T {Mirror load} 0 370 0 0 0.3 0.3 {}
C {asap7/pmos_lvt.sym} 0 440 0 0 {name=Nlda nfin=192}
C {lab_pin.sym} 20 410 0 1 {name=l132 lab=lda}
C {lab_pin.sym} 20 470 0 1 {name=l133 lab=d1}
C {lab_pin.sym} -20 440 0 0 {name=l134 lab=d1}
C {lab_pin.sym} 20 440 0 1 {name=l135 lab=vdd}
T {nfin 192, 192, 48: as strong as 64 in a stack of 2, so Vsg and the pair's drain room are unchanged} 60 430 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 420 440 0 0 {name=Nlda2 nfin=192}
C {lab_pin.sym} 440 410 0 1 {name=l136 lab=lda2}
C {lab_pin.sym} 440 470 0 1 {name=l137 lab=lda}
C {lab_pin.sym} 400 440 0 0 {name=l138 lab=d1}
C {lab_pin.sym} 440 440 0 1 {name=l139 lab=vdd}
C {asap7/pmos_lvt.sym} 840 440 0 0 {name=Nlda3 nfin=48}
C {lab_pin.sym} 860 410 0 1 {name=l140 lab=vdd}
C {lab_pin.sym} 860 470 0 1 {name=l141 lab=lda2}
C {lab_pin.sym} 820 440 0 0 {name=l142 lab=d1}
C {lab_pin.sym} 860 440 0 1 {name=l143 lab=vdd}
T {nfin 48: the small device at vdd degenerates the stack and raises its output resistance, which sets supply rejection} 900 430 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 1680 440 0 0 {name=Nldb nfin=228}
C {lab_pin.sym} 1700 410 0 1 {name=l144 lab=ldb}
C {lab_pin.sym} 1700 470 0 1 {name=l145 lab=n1}
C {lab_pin.sym} 1660 440 0 0 {name=l146 lab=d1}
C {lab_pin.sym} 1700 440 0 1 {name=l147 lab=vdd}
T {nfin 228, 228, 57: 1.19x Nlda, so about 15 uA is left for the n1 diode at balance} 1740 430 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 2100 440 0 0 {name=Nldb2 nfin=228}
C {lab_pin.sym} 2120 410 0 1 {name=l148 lab=ldb2}
C {lab_pin.sym} 2120 470 0 1 {name=l149 lab=ldb}
C {lab_pin.sym} 2080 440 0 0 {name=l150 lab=d1}
C {lab_pin.sym} 2120 440 0 1 {name=l151 lab=vdd}
C {asap7/pmos_lvt.sym} 2520 440 0 0 {name=Nldb3 nfin=57}
C {lab_pin.sym} 2540 410 0 1 {name=l152 lab=vdd}
C {lab_pin.sym} 2540 470 0 1 {name=l153 lab=ldb2}
C {lab_pin.sym} 2500 440 0 0 {name=l154 lab=d1}
C {lab_pin.sym} 2540 440 0 1 {name=l155 lab=vdd}
T {matches Nlda3} 2580 430 0 0 0.15 0.15 {}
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
C {asap7/cap_ideal.sym} 1260 800 0 0 {name=Cdec value=130p}
C {lab_pin.sym} 1260 770 0 0 {name=l83 lab=vreg}
C {lab_pin.sym} 1260 830 0 0 {name=l84 lab=vss}
T {130p: decap pole dominant, rejection at 100 MHz, and 60 deg margin at ff with the stacked load on d1} 1300 790 0 0 0.15 0.15 {}
