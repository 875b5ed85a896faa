v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TSPC divide-by-3/4 prescaler} 0 -260 0 0 0.4 0.4 {}
T {mode high divides by 4, mode low by 3.} 0 -225 0 0 0.25 0.25 {}
T {Each TSPC flop returns its input inverted. With mode high, o1 o2 step 00 10 11 01, and with mode low the AOI input gate skips 11.} 0 -200 0 0 0.25 0.25 {}
T {mode is used only in state 10, over two clk periods after out rises, so the counters have that long to change it.} 0 -175 0 0 0.25 0.25 {}
T {o1 and o2 dip at each clk rise while b1 b2 discharge. N12 N13 N23 N24 are kept weaker than the second stage to limit the dip, and out is buffered twice so that it never reaches the counters.} 0 -150 0 0 0.25 0.25 {}
C {ipin.sym} -200 -80 0 0 {name=p1 lab=clk}
C {ipin.sym} -200 -40 0 0 {name=p2 lab=mode}
C {opin.sym} -200 0 0 1 {name=p3 lab=out}
C {iopin.sym} -200 40 0 1 {name=p4 lab=vdd}
C {iopin.sym} -200 80 0 1 {name=p5 lab=vss}
T {First flop, AOI21 input} 60 -60 0 0 0.3 0.3 {}
C {asap7/pmos_lvt.sym} 100 40 0 0 {name=N1 nfin=4}
C {lab_pin.sym} 80 40 0 0 {name=l1 lab=o2}
C {lab_pin.sym} 120 10 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 120 70 0 1 {name=l3 lab=x1}
C {lab_pin.sym} 120 40 0 1 {name=l4 lab=vdd}
T {nfin 4: three-high stack, a1 rises only in clk low} 230 30 0 0 0.18 0.18 {}
C {asap7/pmos_lvt.sym} 100 140 0 0 {name=N2 nfin=4}
C {lab_pin.sym} 80 140 0 0 {name=l5 lab=o1}
C {lab_pin.sym} 120 110 0 1 {name=l6 lab=x1}
C {lab_pin.sym} 120 170 0 1 {name=l7 lab=x2}
C {lab_pin.sym} 120 140 0 1 {name=l8 lab=vdd}
T {nfin 4: matches N1} 230 130 0 0 0.18 0.18 {}
C {asap7/pmos_lvt.sym} 100 240 0 0 {name=N3 nfin=4}
C {lab_pin.sym} 80 240 0 0 {name=l9 lab=m3}
C {lab_pin.sym} 120 210 0 1 {name=l10 lab=x1}
C {lab_pin.sym} 120 270 0 1 {name=l11 lab=x2}
C {lab_pin.sym} 120 240 0 1 {name=l12 lab=vdd}
T {nfin 4: matches N1} 230 230 0 0 0.18 0.18 {}
C {asap7/pmos_lvt.sym} 100 340 0 0 {name=N4 nfin=4}
C {lab_pin.sym} 80 340 0 0 {name=l13 lab=clk}
C {lab_pin.sym} 120 310 0 1 {name=l14 lab=x2}
C {lab_pin.sym} 120 370 0 1 {name=l15 lab=a1}
C {lab_pin.sym} 120 340 0 1 {name=l16 lab=vdd}
T {nfin 4: matches N1} 230 330 0 0 0.18 0.18 {}
C {asap7/nmos_lvt.sym} 100 440 0 0 {name=N5 nfin=2}
C {lab_pin.sym} 80 440 0 0 {name=l17 lab=o2}
C {lab_pin.sym} 120 410 0 1 {name=l18 lab=a1}
C {lab_pin.sym} 120 470 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 120 440 0 1 {name=l20 lab=vss}
T {nfin 2: single device, pull-down has a full cycle} 230 430 0 0 0.18 0.18 {}
C {asap7/nmos_lvt.sym} 100 540 0 0 {name=N6 nfin=2}
C {lab_pin.sym} 80 540 0 0 {name=l21 lab=o1}
C {lab_pin.sym} 120 510 0 1 {name=l22 lab=a1}
C {lab_pin.sym} 120 570 0 1 {name=l23 lab=y1}
C {lab_pin.sym} 120 540 0 1 {name=l24 lab=vss}
T {nfin 2: two-high stack} 230 530 0 0 0.18 0.18 {}
C {asap7/nmos_lvt.sym} 100 640 0 0 {name=N7 nfin=2}
C {lab_pin.sym} 80 640 0 0 {name=l25 lab=m3}
C {lab_pin.sym} 120 610 0 1 {name=l26 lab=y1}
C {lab_pin.sym} 120 670 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 120 640 0 1 {name=l28 lab=vss}
T {nfin 2: two-high stack} 230 630 0 0 0.18 0.18 {}
T {First flop, latch and output} 540 -60 0 0 0.3 0.3 {}
C {asap7/pmos_lvt.sym} 580 40 0 0 {name=N8 nfin=3}
C {lab_pin.sym} 560 40 0 0 {name=l29 lab=clk}
C {lab_pin.sym} 600 10 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 600 70 0 1 {name=l31 lab=b1}
C {lab_pin.sym} 600 40 0 1 {name=l32 lab=vdd}
T {nfin 3: precharge within half a 10 GHz period} 710 30 0 0 0.18 0.18 {}
C {asap7/nmos_lvt.sym} 580 140 0 0 {name=N9 nfin=3}
C {lab_pin.sym} 560 140 0 0 {name=l33 lab=a1}
C {lab_pin.sym} 600 110 0 1 {name=l34 lab=b1}
C {lab_pin.sym} 600 170 0 1 {name=l35 lab=z1}
C {lab_pin.sym} 600 140 0 1 {name=l36 lab=vss}
T {nfin 3: b1 must fall well before o1 can move} 710 130 0 0 0.18 0.18 {}
C {asap7/nmos_lvt.sym} 580 240 0 0 {name=N10 nfin=3}
C {lab_pin.sym} 560 240 0 0 {name=l37 lab=clk}
C {lab_pin.sym} 600 210 0 1 {name=l38 lab=z1}
C {lab_pin.sym} 600 270 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 600 240 0 1 {name=l40 lab=vss}
T {nfin 3: as N9} 710 230 0 0 0.18 0.18 {}
C {asap7/pmos_lvt.sym} 580 340 0 0 {name=N11 nfin=3}
C {lab_pin.sym} 560 340 0 0 {name=l41 lab=b1}
C {lab_pin.sym} 600 310 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 600 370 0 1 {name=l43 lab=o1}
C {lab_pin.sym} 600 340 0 1 {name=l44 lab=vdd}
T {nfin 3: drives N2 N6 and the o1 inverter} 710 330 0 0 0.18 0.18 {}
C {asap7/nmos_lvt.sym} 580 440 0 0 {name=N12 nfin=2}
C {lab_pin.sym} 560 440 0 0 {name=l45 lab=clk}
C {lab_pin.sym} 600 410 0 1 {name=l46 lab=o1}
C {lab_pin.sym} 600 470 0 1 {name=l47 lab=c1}
C {lab_pin.sym} 600 440 0 1 {name=l48 lab=vss}
T {nfin 2: weaker than N9 N10 to keep the clk-rise dip small} 710 430 0 0 0.18 0.18 {}
C {asap7/nmos_lvt.sym} 580 540 0 0 {name=N13 nfin=2}
C {lab_pin.sym} 560 540 0 0 {name=l49 lab=b1}
C {lab_pin.sym} 600 510 0 1 {name=l50 lab=c1}
C {lab_pin.sym} 600 570 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 600 540 0 1 {name=l52 lab=vss}
T {nfin 2: as N12} 710 530 0 0 0.18 0.18 {}
C {asap7/pmos_lvt.sym} 580 640 0 0 {name=N14 nfin=2}
C {lab_pin.sym} 560 640 0 0 {name=l53 lab=o1}
C {lab_pin.sym} 600 610 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} 600 670 0 1 {name=l55 lab=o1b}
C {lab_pin.sym} 600 640 0 1 {name=l56 lab=vdd}
T {nfin 2: feeds the second flop, adds the loop inversion} 710 630 0 0 0.18 0.18 {}
C {asap7/nmos_lvt.sym} 580 740 0 0 {name=N15 nfin=2}
C {lab_pin.sym} 560 740 0 0 {name=l57 lab=o1}
C {lab_pin.sym} 600 710 0 1 {name=l58 lab=o1b}
C {lab_pin.sym} 600 770 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 600 740 0 1 {name=l60 lab=vss}
T {nfin 2: feeds the second flop, adds the loop inversion} 710 730 0 0 0.18 0.18 {}
T {Second flop} 1020 -60 0 0 0.3 0.3 {}
C {asap7/pmos_lvt.sym} 1060 40 0 0 {name=N16 nfin=3}
C {lab_pin.sym} 1040 40 0 0 {name=l61 lab=o1b}
C {lab_pin.sym} 1080 10 0 1 {name=l62 lab=vdd}
C {lab_pin.sym} 1080 70 0 1 {name=l63 lab=x3}
C {lab_pin.sym} 1080 40 0 1 {name=l64 lab=vdd}
T {nfin 3: two-high stack, a2 rises only in clk low} 1190 30 0 0 0.18 0.18 {}
C {asap7/pmos_lvt.sym} 1060 140 0 0 {name=N17 nfin=3}
C {lab_pin.sym} 1040 140 0 0 {name=l65 lab=clk}
C {lab_pin.sym} 1080 110 0 1 {name=l66 lab=x3}
C {lab_pin.sym} 1080 170 0 1 {name=l67 lab=a2}
C {lab_pin.sym} 1080 140 0 1 {name=l68 lab=vdd}
T {nfin 3: as N16} 1190 130 0 0 0.18 0.18 {}
C {asap7/nmos_lvt.sym} 1060 240 0 0 {name=N18 nfin=2}
C {lab_pin.sym} 1040 240 0 0 {name=l69 lab=o1b}
C {lab_pin.sym} 1080 210 0 1 {name=l70 lab=a2}
C {lab_pin.sym} 1080 270 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1080 240 0 1 {name=l72 lab=vss}
T {nfin 2: single device} 1190 230 0 0 0.18 0.18 {}
C {asap7/pmos_lvt.sym} 1060 340 0 0 {name=N19 nfin=3}
C {lab_pin.sym} 1040 340 0 0 {name=l73 lab=clk}
C {lab_pin.sym} 1080 310 0 1 {name=l74 lab=vdd}
C {lab_pin.sym} 1080 370 0 1 {name=l75 lab=b2}
C {lab_pin.sym} 1080 340 0 1 {name=l76 lab=vdd}
T {nfin 3: as N8} 1190 330 0 0 0.18 0.18 {}
C {asap7/nmos_lvt.sym} 1060 440 0 0 {name=N20 nfin=3}
C {lab_pin.sym} 1040 440 0 0 {name=l77 lab=a2}
C {lab_pin.sym} 1080 410 0 1 {name=l78 lab=b2}
C {lab_pin.sym} 1080 470 0 1 {name=l79 lab=z2}
C {lab_pin.sym} 1080 440 0 1 {name=l80 lab=vss}
T {nfin 3: as N9} 1190 430 0 0 0.18 0.18 {}
C {asap7/nmos_lvt.sym} 1060 540 0 0 {name=N21 nfin=3}
C {lab_pin.sym} 1040 540 0 0 {name=l81 lab=clk}
C {lab_pin.sym} 1080 510 0 1 {name=l82 lab=z2}
C {lab_pin.sym} 1080 570 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1080 540 0 1 {name=l84 lab=vss}
T {nfin 3: as N9} 1190 530 0 0 0.18 0.18 {}
C {asap7/pmos_lvt.sym} 1060 640 0 0 {name=N22 nfin=3}
C {lab_pin.sym} 1040 640 0 0 {name=l85 lab=b2}
C {lab_pin.sym} 1080 610 0 1 {name=l86 lab=vdd}
C {lab_pin.sym} 1080 670 0 1 {name=l87 lab=o2}
C {lab_pin.sym} 1080 640 0 1 {name=l88 lab=vdd}
T {nfin 3: drives N1 N5 and the output buffer} 1190 630 0 0 0.18 0.18 {}
C {asap7/nmos_lvt.sym} 1060 740 0 0 {name=N23 nfin=2}
C {lab_pin.sym} 1040 740 0 0 {name=l89 lab=clk}
C {lab_pin.sym} 1080 710 0 1 {name=l90 lab=o2}
C {lab_pin.sym} 1080 770 0 1 {name=l91 lab=c2}
C {lab_pin.sym} 1080 740 0 1 {name=l92 lab=vss}
T {nfin 2: as N12} 1190 730 0 0 0.18 0.18 {}
C {asap7/nmos_lvt.sym} 1060 840 0 0 {name=N24 nfin=2}
C {lab_pin.sym} 1040 840 0 0 {name=l93 lab=b2}
C {lab_pin.sym} 1080 810 0 1 {name=l94 lab=c2}
C {lab_pin.sym} 1080 870 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1080 840 0 1 {name=l96 lab=vss}
T {nfin 2: as N12} 1190 830 0 0 0.18 0.18 {}
T {Mode and output buffer} 1500 -60 0 0 0.3 0.3 {}
C {asap7/pmos_lvt.sym} 1540 40 0 0 {name=N25 nfin=1}
C {lab_pin.sym} 1520 40 0 0 {name=l97 lab=mode}
C {lab_pin.sym} 1560 10 0 1 {name=l98 lab=vdd}
C {lab_pin.sym} 1560 70 0 1 {name=l99 lab=m3}
C {lab_pin.sym} 1560 40 0 1 {name=l100 lab=vdd}
T {nfin 1: mode path has 2 clk periods of slack} 1670 30 0 0 0.18 0.18 {}
C {asap7/nmos_lvt.sym} 1540 140 0 0 {name=N26 nfin=1}
C {lab_pin.sym} 1520 140 0 0 {name=l101 lab=mode}
C {lab_pin.sym} 1560 110 0 1 {name=l102 lab=m3}
C {lab_pin.sym} 1560 170 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 1560 140 0 1 {name=l104 lab=vss}
T {nfin 1: mode path has 2 clk periods of slack} 1670 130 0 0 0.18 0.18 {}
C {asap7/pmos_lvt.sym} 1540 240 0 0 {name=N27 nfin=2}
C {lab_pin.sym} 1520 240 0 0 {name=l105 lab=o2}
C {lab_pin.sym} 1560 210 0 1 {name=l106 lab=vdd}
C {lab_pin.sym} 1560 270 0 1 {name=l107 lab=o2b}
C {lab_pin.sym} 1560 240 0 1 {name=l108 lab=vdd}
T {nfin 2: light load on the dynamic o2 node} 1670 230 0 0 0.18 0.18 {}
C {asap7/nmos_lvt.sym} 1540 340 0 0 {name=N28 nfin=2}
C {lab_pin.sym} 1520 340 0 0 {name=l109 lab=o2}
C {lab_pin.sym} 1560 310 0 1 {name=l110 lab=o2b}
C {lab_pin.sym} 1560 370 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1560 340 0 1 {name=l112 lab=vss}
T {nfin 2: light load on the dynamic o2 node} 1670 330 0 0 0.18 0.18 {}
C {asap7/pmos_lvt.sym} 1540 440 0 0 {name=N29 nfin=3}
C {lab_pin.sym} 1520 440 0 0 {name=l113 lab=o2b}
C {lab_pin.sym} 1560 410 0 1 {name=l114 lab=vdd}
C {lab_pin.sym} 1560 470 0 1 {name=l115 lab=out}
C {lab_pin.sym} 1560 440 0 1 {name=l116 lab=vdd}
T {nfin 3: drives the counters clock buffer} 1670 430 0 0 0.18 0.18 {}
C {asap7/nmos_lvt.sym} 1540 540 0 0 {name=N30 nfin=3}
C {lab_pin.sym} 1520 540 0 0 {name=l117 lab=o2b}
C {lab_pin.sym} 1560 510 0 1 {name=l118 lab=out}
C {lab_pin.sym} 1560 570 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 1560 540 0 1 {name=l120 lab=vss}
T {nfin 3: drives the counters clock buffer} 1670 530 0 0 0.18 0.18 {}
