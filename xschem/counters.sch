v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Program and swallow counters} 0 -260 0 0 0.4 0.4 {}
T {The program counter is one static toggle flop on the prescaler output (P = 2), and out is its buffered output.} 0 -225 0 0 0.25 0.25 {}
T {mode = swallow1 or (swallow0 and q) asks for divide by 4 in S of every 2 prescaler cycles, so N = 6, 7 or 8.} 0 -200 0 0 0.25 0.25 {}
T {swallow = 3 is never applied and would divide by 8.} 0 -175 0 0 0.25 0.25 {}
C {ipin.sym} -200 -80 0 0 {name=p1 lab=clk}
C {ipin.sym} -200 -40 0 0 {name=p2 lab=swallow0}
C {ipin.sym} -200 0 0 0 {name=p3 lab=swallow1}
C {opin.sym} -200 40 0 1 {name=p4 lab=mode}
C {opin.sym} -200 80 0 1 {name=p5 lab=out}
C {iopin.sym} -200 120 0 1 {name=p6 lab=vdd}
C {iopin.sym} -200 160 0 1 {name=p7 lab=vss}
T {Clock buffer and master latch} 60 -60 0 0 0.3 0.3 {}
C {asap7/pmos_lvt.sym} 100 40 0 0 {name=N1 nfin=2}
C {lab_pin.sym} 80 40 0 0 {name=l1 lab=clk}
C {lab_pin.sym} 120 10 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 120 70 0 1 {name=l3 lab=clkb}
C {lab_pin.sym} 120 40 0 1 {name=l4 lab=vdd}
T {nfin 2: drives four transmission gates} 230 30 0 0 0.18 0.18 {}
C {asap7/nmos_lvt.sym} 100 140 0 0 {name=N2 nfin=2}
C {lab_pin.sym} 80 140 0 0 {name=l5 lab=clk}
C {lab_pin.sym} 120 110 0 1 {name=l6 lab=clkb}
C {lab_pin.sym} 120 170 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 120 140 0 1 {name=l8 lab=vss}
T {nfin 2: drives four transmission gates} 230 130 0 0 0.18 0.18 {}
C {asap7/pmos_lvt.sym} 100 240 0 0 {name=N3 nfin=2}
C {lab_pin.sym} 80 240 0 0 {name=l9 lab=clkb}
C {lab_pin.sym} 120 210 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 120 270 0 1 {name=l11 lab=clkd}
C {lab_pin.sym} 120 240 0 1 {name=l12 lab=vdd}
T {nfin 2: as N1} 230 230 0 0 0.18 0.18 {}
C {asap7/nmos_lvt.sym} 100 340 0 0 {name=N4 nfin=2}
C {lab_pin.sym} 80 340 0 0 {name=l13 lab=clkb}
C {lab_pin.sym} 120 310 0 1 {name=l14 lab=clkd}
C {lab_pin.sym} 120 370 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 120 340 0 1 {name=l16 lab=vss}
T {nfin 2: as N1} 230 330 0 0 0.18 0.18 {}
C {asap7/pmos_lvt.sym} 100 440 0 0 {name=N5 nfin=2}
C {lab_pin.sym} 80 440 0 0 {name=l17 lab=clkd}
C {lab_pin.sym} 120 410 0 1 {name=l18 lab=qb}
C {lab_pin.sym} 120 470 0 1 {name=l19 lab=m}
C {lab_pin.sym} 120 440 0 1 {name=l20 lab=vdd}
T {nfin 2: input gate, open while clk is low} 230 430 0 0 0.18 0.18 {}
C {asap7/nmos_lvt.sym} 100 540 0 0 {name=N6 nfin=2}
C {lab_pin.sym} 80 540 0 0 {name=l21 lab=clkb}
C {lab_pin.sym} 120 510 0 1 {name=l22 lab=m}
C {lab_pin.sym} 120 570 0 1 {name=l23 lab=qb}
C {lab_pin.sym} 120 540 0 1 {name=l24 lab=vss}
T {nfin 2: as N5} 230 530 0 0 0.18 0.18 {}
C {asap7/pmos_lvt.sym} 100 640 0 0 {name=N7 nfin=2}
C {lab_pin.sym} 80 640 0 0 {name=l25 lab=m}
C {lab_pin.sym} 120 610 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 120 670 0 1 {name=l27 lab=mb}
C {lab_pin.sym} 120 640 0 1 {name=l28 lab=vdd}
T {nfin 2: drives the slave gate} 230 630 0 0 0.18 0.18 {}
C {asap7/nmos_lvt.sym} 100 740 0 0 {name=N8 nfin=2}
C {lab_pin.sym} 80 740 0 0 {name=l29 lab=m}
C {lab_pin.sym} 120 710 0 1 {name=l30 lab=mb}
C {lab_pin.sym} 120 770 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 120 740 0 1 {name=l32 lab=vss}
T {nfin 2: drives the slave gate} 230 730 0 0 0.18 0.18 {}
C {asap7/pmos_lvt.sym} 100 840 0 0 {name=N9 nfin=1}
C {lab_pin.sym} 80 840 0 0 {name=l33 lab=mb}
C {lab_pin.sym} 120 810 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 120 870 0 1 {name=l35 lab=mf}
C {lab_pin.sym} 120 840 0 1 {name=l36 lab=vdd}
T {nfin 1: keeper only} 230 830 0 0 0.18 0.18 {}
C {asap7/nmos_lvt.sym} 100 940 0 0 {name=N10 nfin=1}
C {lab_pin.sym} 80 940 0 0 {name=l37 lab=mb}
C {lab_pin.sym} 120 910 0 1 {name=l38 lab=mf}
C {lab_pin.sym} 120 970 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 120 940 0 1 {name=l40 lab=vss}
T {nfin 1: keeper only} 230 930 0 0 0.18 0.18 {}
C {asap7/pmos_lvt.sym} 100 1040 0 0 {name=N11 nfin=1}
C {lab_pin.sym} 80 1040 0 0 {name=l41 lab=clkb}
C {lab_pin.sym} 120 1010 0 1 {name=l42 lab=mf}
C {lab_pin.sym} 120 1070 0 1 {name=l43 lab=m}
C {lab_pin.sym} 120 1040 0 1 {name=l44 lab=vdd}
T {nfin 1: keeper gate, open while clk is high} 230 1030 0 0 0.18 0.18 {}
C {asap7/nmos_lvt.sym} 100 1140 0 0 {name=N12 nfin=1}
C {lab_pin.sym} 80 1140 0 0 {name=l45 lab=clkd}
C {lab_pin.sym} 120 1110 0 1 {name=l46 lab=m}
C {lab_pin.sym} 120 1170 0 1 {name=l47 lab=mf}
C {lab_pin.sym} 120 1140 0 1 {name=l48 lab=vss}
T {nfin 1: as N11} 230 1130 0 0 0.18 0.18 {}
T {Slave latch} 540 -60 0 0 0.3 0.3 {}
C {asap7/pmos_lvt.sym} 580 40 0 0 {name=N13 nfin=2}
C {lab_pin.sym} 560 40 0 0 {name=l49 lab=clkb}
C {lab_pin.sym} 600 10 0 1 {name=l50 lab=mb}
C {lab_pin.sym} 600 70 0 1 {name=l51 lab=s}
C {lab_pin.sym} 600 40 0 1 {name=l52 lab=vdd}
T {nfin 2: slave gate, open while clk is high} 710 30 0 0 0.18 0.18 {}
C {asap7/nmos_lvt.sym} 580 140 0 0 {name=N14 nfin=2}
C {lab_pin.sym} 560 140 0 0 {name=l53 lab=clkd}
C {lab_pin.sym} 600 110 0 1 {name=l54 lab=s}
C {lab_pin.sym} 600 170 0 1 {name=l55 lab=mb}
C {lab_pin.sym} 600 140 0 1 {name=l56 lab=vss}
T {nfin 2: as N13} 710 130 0 0 0.18 0.18 {}
C {asap7/pmos_lvt.sym} 580 240 0 0 {name=N15 nfin=2}
C {lab_pin.sym} 560 240 0 0 {name=l57 lab=s}
C {lab_pin.sym} 600 210 0 1 {name=l58 lab=vdd}
C {lab_pin.sym} 600 270 0 1 {name=l59 lab=q}
C {lab_pin.sym} 600 240 0 1 {name=l60 lab=vdd}
T {nfin 2: drives the output buffer and mode gate} 710 230 0 0 0.18 0.18 {}
C {asap7/nmos_lvt.sym} 580 340 0 0 {name=N16 nfin=2}
C {lab_pin.sym} 560 340 0 0 {name=l61 lab=s}
C {lab_pin.sym} 600 310 0 1 {name=l62 lab=q}
C {lab_pin.sym} 600 370 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 600 340 0 1 {name=l64 lab=vss}
T {nfin 2: drives the output buffer and mode gate} 710 330 0 0 0.18 0.18 {}
C {asap7/pmos_lvt.sym} 580 440 0 0 {name=N17 nfin=1}
C {lab_pin.sym} 560 440 0 0 {name=l65 lab=q}
C {lab_pin.sym} 600 410 0 1 {name=l66 lab=vdd}
C {lab_pin.sym} 600 470 0 1 {name=l67 lab=qb}
C {lab_pin.sym} 600 440 0 1 {name=l68 lab=vdd}
T {nfin 1: keeper, also the toggle feedback} 710 430 0 0 0.18 0.18 {}
C {asap7/nmos_lvt.sym} 580 540 0 0 {name=N18 nfin=1}
C {lab_pin.sym} 560 540 0 0 {name=l69 lab=q}
C {lab_pin.sym} 600 510 0 1 {name=l70 lab=qb}
C {lab_pin.sym} 600 570 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 600 540 0 1 {name=l72 lab=vss}
T {nfin 1: keeper, also the toggle feedback} 710 530 0 0 0.18 0.18 {}
C {asap7/pmos_lvt.sym} 580 640 0 0 {name=N19 nfin=1}
C {lab_pin.sym} 560 640 0 0 {name=l73 lab=clkd}
C {lab_pin.sym} 600 610 0 1 {name=l74 lab=qb}
C {lab_pin.sym} 600 670 0 1 {name=l75 lab=s}
C {lab_pin.sym} 600 640 0 1 {name=l76 lab=vdd}
T {nfin 1: keeper gate, open while clk is low} 710 630 0 0 0.18 0.18 {}
C {asap7/nmos_lvt.sym} 580 740 0 0 {name=N20 nfin=1}
C {lab_pin.sym} 560 740 0 0 {name=l77 lab=clkb}
C {lab_pin.sym} 600 710 0 1 {name=l78 lab=s}
C {lab_pin.sym} 600 770 0 1 {name=l79 lab=qb}
C {lab_pin.sym} 600 740 0 1 {name=l80 lab=vss}
T {nfin 1: as N19} 710 730 0 0 0.18 0.18 {}
T {Mode gate} 1020 -60 0 0 0.3 0.3 {}
C {asap7/pmos_lvt.sym} 1060 40 0 0 {name=N21 nfin=2}
C {lab_pin.sym} 1040 40 0 0 {name=l81 lab=swallow1}
C {lab_pin.sym} 1080 10 0 1 {name=l82 lab=vdd}
C {lab_pin.sym} 1080 70 0 1 {name=l83 lab=w}
C {lab_pin.sym} 1080 40 0 1 {name=l84 lab=vdd}
T {nfin 2: two-high stack, more than 2 clk periods of slack} 1190 30 0 0 0.18 0.18 {}
C {asap7/pmos_lvt.sym} 1060 140 0 0 {name=N22 nfin=2}
C {lab_pin.sym} 1040 140 0 0 {name=l85 lab=swallow0}
C {lab_pin.sym} 1080 110 0 1 {name=l86 lab=w}
C {lab_pin.sym} 1080 170 0 1 {name=l87 lab=modeb}
C {lab_pin.sym} 1080 140 0 1 {name=l88 lab=vdd}
T {nfin 2: as N21} 1190 130 0 0 0.18 0.18 {}
C {asap7/pmos_lvt.sym} 1060 240 0 0 {name=N23 nfin=2}
C {lab_pin.sym} 1040 240 0 0 {name=l89 lab=q}
C {lab_pin.sym} 1080 210 0 1 {name=l90 lab=w}
C {lab_pin.sym} 1080 270 0 1 {name=l91 lab=modeb}
C {lab_pin.sym} 1080 240 0 1 {name=l92 lab=vdd}
T {nfin 2: as N21} 1190 230 0 0 0.18 0.18 {}
C {asap7/nmos_lvt.sym} 1060 340 0 0 {name=N24 nfin=1}
C {lab_pin.sym} 1040 340 0 0 {name=l93 lab=swallow1}
C {lab_pin.sym} 1080 310 0 1 {name=l94 lab=modeb}
C {lab_pin.sym} 1080 370 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1080 340 0 1 {name=l96 lab=vss}
T {nfin 1: single device} 1190 330 0 0 0.18 0.18 {}
C {asap7/nmos_lvt.sym} 1060 440 0 0 {name=N25 nfin=1}
C {lab_pin.sym} 1040 440 0 0 {name=l97 lab=swallow0}
C {lab_pin.sym} 1080 410 0 1 {name=l98 lab=modeb}
C {lab_pin.sym} 1080 470 0 1 {name=l99 lab=v}
C {lab_pin.sym} 1080 440 0 1 {name=l100 lab=vss}
T {nfin 1: two-high stack, slack as N21} 1190 430 0 0 0.18 0.18 {}
C {asap7/nmos_lvt.sym} 1060 540 0 0 {name=N26 nfin=1}
C {lab_pin.sym} 1040 540 0 0 {name=l101 lab=q}
C {lab_pin.sym} 1080 510 0 1 {name=l102 lab=v}
C {lab_pin.sym} 1080 570 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 1080 540 0 1 {name=l104 lab=vss}
T {nfin 1: as N25} 1190 530 0 0 0.18 0.18 {}
C {asap7/pmos_lvt.sym} 1060 640 0 0 {name=N27 nfin=1}
C {lab_pin.sym} 1040 640 0 0 {name=l105 lab=modeb}
C {lab_pin.sym} 1080 610 0 1 {name=l106 lab=vdd}
C {lab_pin.sym} 1080 670 0 1 {name=l107 lab=mode}
C {lab_pin.sym} 1080 640 0 1 {name=l108 lab=vdd}
T {nfin 1: drives one nfin-1 inverter} 1190 630 0 0 0.18 0.18 {}
C {asap7/nmos_lvt.sym} 1060 740 0 0 {name=N28 nfin=1}
C {lab_pin.sym} 1040 740 0 0 {name=l109 lab=modeb}
C {lab_pin.sym} 1080 710 0 1 {name=l110 lab=mode}
C {lab_pin.sym} 1080 770 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1080 740 0 1 {name=l112 lab=vss}
T {nfin 1: drives one nfin-1 inverter} 1190 730 0 0 0.18 0.18 {}
T {Output buffer} 1500 -60 0 0 0.3 0.3 {}
C {asap7/pmos_lvt.sym} 1540 40 0 0 {name=N29 nfin=2}
C {lab_pin.sym} 1520 40 0 0 {name=l113 lab=q}
C {lab_pin.sym} 1560 10 0 1 {name=l114 lab=vdd}
C {lab_pin.sym} 1560 70 0 1 {name=l115 lab=outb}
C {lab_pin.sym} 1560 40 0 1 {name=l116 lab=vdd}
T {nfin 2: fan-out 2 into N31 N32} 1670 30 0 0 0.18 0.18 {}
C {asap7/nmos_lvt.sym} 1540 140 0 0 {name=N30 nfin=2}
C {lab_pin.sym} 1520 140 0 0 {name=l117 lab=q}
C {lab_pin.sym} 1560 110 0 1 {name=l118 lab=outb}
C {lab_pin.sym} 1560 170 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 1560 140 0 1 {name=l120 lab=vss}
T {nfin 2: fan-out 2 into N31 N32} 1670 130 0 0 0.18 0.18 {}
C {asap7/pmos_lvt.sym} 1540 240 0 0 {name=N31 nfin=4}
C {lab_pin.sym} 1520 240 0 0 {name=l121 lab=outb}
C {lab_pin.sym} 1560 210 0 1 {name=l122 lab=vdd}
C {lab_pin.sym} 1560 270 0 1 {name=l123 lab=out}
C {lab_pin.sym} 1560 240 0 1 {name=l124 lab=vdd}
T {nfin 4: PFD input plus 1 fF with 15 ps edges} 1670 230 0 0 0.18 0.18 {}
C {asap7/nmos_lvt.sym} 1540 340 0 0 {name=N32 nfin=4}
C {lab_pin.sym} 1520 340 0 0 {name=l125 lab=outb}
C {lab_pin.sym} 1560 310 0 1 {name=l126 lab=out}
C {lab_pin.sym} 1560 370 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 1560 340 0 1 {name=l128 lab=vss}
T {nfin 4: PFD input plus 1 fF with 15 ps edges} 1670 330 0 0 0.18 0.18 {}
