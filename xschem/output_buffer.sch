v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Duty-correcting output buffer} 0 -700 0 0 0.4 0.4 {}
T {A two-stage integrator drives vctl until the averages of out and outb agree. Raising vctl strengthens the pull-down of the input stage and weakens its pull-up.} 0 -660 0 0 0.22 0.22 {}
T {Every detector device is 16 unit instances, because the threshold offset per instance does not fall with size.} 0 -635 0 0 0.22 0.22 {}
C {ipin.sym} 0 -560 0 0 {name=p1 lab=in}
C {ipin.sym} 0 -530 0 0 {name=p2 lab=enable}
C {ipin.sym} 0 -500 0 0 {name=p3 lab=ibias_buf}
C {opin.sym} 150 -470 0 0 {name=p4 lab=out}
C {iopin.sym} 0 -440 0 0 {name=p5 lab=vdd}
C {iopin.sym} 0 -410 0 0 {name=p6 lab=vss}
T {Duty adjust stage} -20 -420 0 0 0.3 0.3 {}
C {asap7/pmos_lvt.sym} 0 -360 0 0 {name=N1 nfin=2}
C {lab_pin.sym} 20 -390 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -360 0 0 {name=l2 lab=vctl}
C {lab_pin.sym} 20 -330 0 1 {name=l3 lab=pup}
C {lab_pin.sym} 20 -360 0 1 {name=l4 lab=vdd}
T {nfin 2: equal to N4, so the loop settles near vctl 0.35 V} 70 -370 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 0 -280 0 0 {name=N2 nfin=2}
C {lab_pin.sym} 20 -310 0 1 {name=l5 lab=pup}
C {lab_pin.sym} -20 -280 0 0 {name=l6 lab=in}
C {lab_pin.sym} 20 -250 0 1 {name=l7 lab=x}
C {lab_pin.sym} 20 -280 0 1 {name=l8 lab=vdd}
T {nfin 2: light load on in} 70 -290 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 0 -200 0 0 {name=N3 nfin=2}
C {lab_pin.sym} 20 -230 0 1 {name=l9 lab=x}
C {lab_pin.sym} -20 -200 0 0 {name=l10 lab=in}
C {lab_pin.sym} 20 -170 0 1 {name=l11 lab=pdn}
C {lab_pin.sym} 20 -200 0 1 {name=l12 lab=vss}
T {nfin 2: light load on in} 70 -210 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 0 -120 0 0 {name=N4 nfin=2}
C {lab_pin.sym} 20 -150 0 1 {name=l13 lab=pdn}
C {lab_pin.sym} -20 -120 0 0 {name=l14 lab=vctl}
C {lab_pin.sym} 20 -90 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 -120 0 1 {name=l16 lab=vss}
T {nfin 2: pull-down strength set by vctl} 70 -130 0 0 0.15 0.15 {}
T {Enable gate and driver} 480 -420 0 0 0.3 0.3 {}
C {asap7/pmos_lvt.sym} 500 -360 0 0 {name=N5 nfin=4}
C {lab_pin.sym} 520 -390 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 480 -360 0 0 {name=l18 lab=x}
C {lab_pin.sym} 520 -330 0 1 {name=l19 lab=gated}
C {lab_pin.sym} 520 -360 0 1 {name=l20 lab=vdd}
T {nfin 4: drives the driver gates} 570 -370 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 800 -360 0 0 {name=N6 nfin=4}
C {lab_pin.sym} 820 -390 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 780 -360 0 0 {name=l22 lab=enable}
C {lab_pin.sym} 820 -330 0 1 {name=l23 lab=gated}
C {lab_pin.sym} 820 -360 0 1 {name=l24 lab=vdd}
T {nfin 4: as N5} 870 -370 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 500 -280 0 0 {name=N7 nfin=6}
C {lab_pin.sym} 520 -310 0 1 {name=l25 lab=gated}
C {lab_pin.sym} 480 -280 0 0 {name=l26 lab=x}
C {lab_pin.sym} 520 -250 0 1 {name=l27 lab=nstack}
C {lab_pin.sym} 520 -280 0 1 {name=l28 lab=vss}
T {nfin 6: stacked pull-down matches N5} 570 -290 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 500 -200 0 0 {name=N8 nfin=6}
C {lab_pin.sym} 520 -230 0 1 {name=l29 lab=nstack}
C {lab_pin.sym} 480 -200 0 0 {name=l30 lab=enable}
C {lab_pin.sym} 520 -170 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 520 -200 0 1 {name=l32 lab=vss}
T {nfin 6: as N7} 570 -210 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 800 -200 0 0 {name=N9 nfin=14}
C {lab_pin.sym} 820 -230 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 780 -200 0 0 {name=l34 lab=gated}
C {lab_pin.sym} 820 -170 0 1 {name=l35 lab=out}
C {lab_pin.sym} 820 -200 0 1 {name=l36 lab=vdd}
T {nfin 14: fast edges on 20 fF keep the outb error small} 870 -210 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 800 -120 0 0 {name=N10 nfin=10}
C {lab_pin.sym} 820 -150 0 1 {name=l37 lab=out}
C {lab_pin.sym} 780 -120 0 0 {name=l38 lab=gated}
C {lab_pin.sym} 820 -90 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 820 -120 0 1 {name=l40 lab=vss}
T {nfin 10: balanced with N9} 870 -130 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 1100 -360 0 0 {name=N11 nfin=4}
C {lab_pin.sym} 1120 -390 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1080 -360 0 0 {name=l42 lab=out}
C {lab_pin.sym} 1120 -330 0 1 {name=l43 lab=outb}
C {lab_pin.sym} 1120 -360 0 1 {name=l44 lab=vdd}
T {nfin 4: 4 to 3 puts the trip point near vdd/2 at every corner} 1170 -370 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1100 -280 0 0 {name=N12 nfin=3}
C {lab_pin.sym} 1120 -310 0 1 {name=l45 lab=outb}
C {lab_pin.sym} 1080 -280 0 0 {name=l46 lab=out}
C {lab_pin.sym} 1120 -250 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1120 -280 0 1 {name=l48 lab=vss}
T {nfin 3: see N11} 1170 -290 0 0 0.15 0.15 {}
T {Averaging filters} 1380 -420 0 0 0.3 0.3 {}
C {asap7/res_ideal.sym} 1400 -340 0 0 {name=R1 value=50k}
C {lab_pin.sym} 1400 -370 0 1 {name=l49 lab=out}
C {lab_pin.sym} 1400 -310 0 1 {name=l50 lab=avg_out}
T {50k: 160 MHz pole with C1, above the loop crossover} 1430 -350 0 0 0.15 0.15 {}
C {asap7/cap_ideal.sym} 1400 -240 0 0 {name=C1 value=20f}
C {lab_pin.sym} 1400 -270 0 1 {name=l51 lab=avg_out}
C {lab_pin.sym} 1400 -210 0 1 {name=l52 lab=vss}
T {20f: see R1} 1430 -250 0 0 0.15 0.15 {}
C {asap7/res_ideal.sym} 1650 -340 0 0 {name=R2 value=50k}
C {lab_pin.sym} 1650 -370 0 1 {name=l53 lab=outb}
C {lab_pin.sym} 1650 -310 0 1 {name=l54 lab=avg_outb}
T {as R1} 1680 -350 0 0 0.15 0.15 {}
C {asap7/cap_ideal.sym} 1650 -240 0 0 {name=C2 value=20f}
C {lab_pin.sym} 1650 -270 0 1 {name=l55 lab=avg_outb}
C {lab_pin.sym} 1650 -210 0 1 {name=l56 lab=vss}
T {as C1} 1680 -250 0 0 0.15 0.15 {}
C {asap7/res_ideal.sym} 1900 -340 0 0 {name=R3 value=10k}
C {lab_pin.sym} 1900 -370 0 1 {name=l57 lab=vctl}
C {lab_pin.sym} 1900 -310 0 1 {name=l58 lab=zero}
T {10k: moves the Miller zero into the left half-plane} 1930 -350 0 0 0.15 0.15 {}
C {asap7/cap_ideal.sym} 1900 -240 0 0 {name=C3 value=1p}
C {lab_pin.sym} 1900 -270 0 1 {name=l59 lab=zero}
C {lab_pin.sym} 1900 -210 0 1 {name=l60 lab=amp}
T {1p: integrating cap, sets the loop crossover} 1930 -250 0 0 0.15 0.15 {}
T {Bias and enable} 2080 -420 0 0 0.3 0.3 {}
C {asap7/nmos_lvt.sym} 2100 -340 0 0 {name=N13 nfin=2}
C {lab_pin.sym} 2120 -370 0 1 {name=l61 lab=ibias_buf}
C {lab_pin.sym} 2080 -340 0 0 {name=l62 lab=ibias_buf}
C {lab_pin.sym} 2120 -310 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 2120 -340 0 1 {name=l64 lab=vss}
T {nfin 2: takes the 10 uA from the bias cell} 2170 -350 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 2400 -340 0 0 {name=N14 nfin=1}
C {lab_pin.sym} 2420 -370 0 1 {name=l65 lab=ibias_buf}
C {lab_pin.sym} 2380 -340 0 0 {name=l66 lab=enable_b}
C {lab_pin.sym} 2420 -310 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 2420 -340 0 1 {name=l68 lab=vss}
T {nfin 1: turns the tail off when disabled} 2470 -350 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 2100 -240 0 0 {name=N15 nfin=2}
C {lab_pin.sym} 2120 -270 0 1 {name=l69 lab=tail}
C {lab_pin.sym} 2080 -240 0 0 {name=l70 lab=ibias_buf}
C {lab_pin.sym} 2120 -210 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 2120 -240 0 1 {name=l72 lab=vss}
T {nfin 2: tail 10 uA} 2170 -250 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 2400 -240 0 0 {name=N16 nfin=1}
C {lab_pin.sym} 2420 -270 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 2380 -240 0 0 {name=l74 lab=enable}
C {lab_pin.sym} 2420 -210 0 1 {name=l75 lab=enable_b}
C {lab_pin.sym} 2420 -240 0 1 {name=l76 lab=vdd}
T {nfin 1: logic} 2470 -250 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 2400 -160 0 0 {name=N17 nfin=1}
C {lab_pin.sym} 2420 -190 0 1 {name=l77 lab=enable_b}
C {lab_pin.sym} 2380 -160 0 0 {name=l78 lab=enable}
C {lab_pin.sym} 2420 -130 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 2420 -160 0 1 {name=l80 lab=vss}
T {nfin 1: logic} 2470 -170 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 2100 -140 0 0 {name=N18 nfin=1}
C {lab_pin.sym} 2120 -170 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 2080 -140 0 0 {name=l82 lab=enable}
C {lab_pin.sym} 2120 -110 0 1 {name=l83 lab=vctl}
C {lab_pin.sym} 2120 -140 0 1 {name=l84 lab=vdd}
T {nfin 1: parks vctl at vdd when disabled} 2170 -150 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 2700 -340 0 0 {name=N19 nfin=32}
C {lab_pin.sym} 2720 -370 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 2680 -340 0 0 {name=l86 lab=amp}
C {lab_pin.sym} 2720 -310 0 1 {name=l87 lab=vctl}
C {lab_pin.sym} 2720 -340 0 1 {name=l88 lab=vdd}
T {nfin 32: same current density as the mirror units, so no systematic offset} 2770 -350 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 2700 -240 0 0 {name=N20 nfin=2}
C {lab_pin.sym} 2720 -270 0 1 {name=l89 lab=vctl}
C {lab_pin.sym} 2680 -240 0 0 {name=l90 lab=ibias_buf}
C {lab_pin.sym} 2720 -210 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 2720 -240 0 1 {name=l92 lab=vss}
T {nfin 2: second stage 10 uA} 2770 -250 0 0 0.15 0.15 {}
T {Detector pair and mirror, 16 unit instances each} 0 40 0 0 0.3 0.3 {}
T {pair, avg_outb side: nfin 1 units} -20 90 0 0 0.2 0.2 {}
C {asap7/nmos_lvt.sym} 0 140 0 0 {name=N21 nfin=1}
C {lab_pin.sym} 20 110 0 1 {name=l93 lab=mirror}
C {lab_pin.sym} -20 140 0 0 {name=l94 lab=avg_outb}
C {lab_pin.sym} 20 170 0 1 {name=l95 lab=tail}
C {lab_pin.sym} 20 140 0 1 {name=l96 lab=vss}
T {unit 1 of 16} 70 130 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 300 140 0 0 {name=N22 nfin=1}
C {lab_pin.sym} 320 110 0 1 {name=l97 lab=mirror}
C {lab_pin.sym} 280 140 0 0 {name=l98 lab=avg_outb}
C {lab_pin.sym} 320 170 0 1 {name=l99 lab=tail}
C {lab_pin.sym} 320 140 0 1 {name=l100 lab=vss}
T {unit 2 of 16} 370 130 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 600 140 0 0 {name=N23 nfin=1}
C {lab_pin.sym} 620 110 0 1 {name=l101 lab=mirror}
C {lab_pin.sym} 580 140 0 0 {name=l102 lab=avg_outb}
C {lab_pin.sym} 620 170 0 1 {name=l103 lab=tail}
C {lab_pin.sym} 620 140 0 1 {name=l104 lab=vss}
T {unit 3 of 16} 670 130 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 900 140 0 0 {name=N24 nfin=1}
C {lab_pin.sym} 920 110 0 1 {name=l105 lab=mirror}
C {lab_pin.sym} 880 140 0 0 {name=l106 lab=avg_outb}
C {lab_pin.sym} 920 170 0 1 {name=l107 lab=tail}
C {lab_pin.sym} 920 140 0 1 {name=l108 lab=vss}
T {unit 4 of 16} 970 130 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1200 140 0 0 {name=N25 nfin=1}
C {lab_pin.sym} 1220 110 0 1 {name=l109 lab=mirror}
C {lab_pin.sym} 1180 140 0 0 {name=l110 lab=avg_outb}
C {lab_pin.sym} 1220 170 0 1 {name=l111 lab=tail}
C {lab_pin.sym} 1220 140 0 1 {name=l112 lab=vss}
T {unit 5 of 16} 1270 130 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1500 140 0 0 {name=N26 nfin=1}
C {lab_pin.sym} 1520 110 0 1 {name=l113 lab=mirror}
C {lab_pin.sym} 1480 140 0 0 {name=l114 lab=avg_outb}
C {lab_pin.sym} 1520 170 0 1 {name=l115 lab=tail}
C {lab_pin.sym} 1520 140 0 1 {name=l116 lab=vss}
T {unit 6 of 16} 1570 130 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1800 140 0 0 {name=N27 nfin=1}
C {lab_pin.sym} 1820 110 0 1 {name=l117 lab=mirror}
C {lab_pin.sym} 1780 140 0 0 {name=l118 lab=avg_outb}
C {lab_pin.sym} 1820 170 0 1 {name=l119 lab=tail}
C {lab_pin.sym} 1820 140 0 1 {name=l120 lab=vss}
T {unit 7 of 16} 1870 130 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 2100 140 0 0 {name=N28 nfin=1}
C {lab_pin.sym} 2120 110 0 1 {name=l121 lab=mirror}
C {lab_pin.sym} 2080 140 0 0 {name=l122 lab=avg_outb}
C {lab_pin.sym} 2120 170 0 1 {name=l123 lab=tail}
C {lab_pin.sym} 2120 140 0 1 {name=l124 lab=vss}
T {unit 8 of 16} 2170 130 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 2400 140 0 0 {name=N29 nfin=1}
C {lab_pin.sym} 2420 110 0 1 {name=l125 lab=mirror}
C {lab_pin.sym} 2380 140 0 0 {name=l126 lab=avg_outb}
C {lab_pin.sym} 2420 170 0 1 {name=l127 lab=tail}
C {lab_pin.sym} 2420 140 0 1 {name=l128 lab=vss}
T {unit 9 of 16} 2470 130 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 2700 140 0 0 {name=N30 nfin=1}
C {lab_pin.sym} 2720 110 0 1 {name=l129 lab=mirror}
C {lab_pin.sym} 2680 140 0 0 {name=l130 lab=avg_outb}
C {lab_pin.sym} 2720 170 0 1 {name=l131 lab=tail}
C {lab_pin.sym} 2720 140 0 1 {name=l132 lab=vss}
T {unit 10 of 16} 2770 130 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 3000 140 0 0 {name=N31 nfin=1}
C {lab_pin.sym} 3020 110 0 1 {name=l133 lab=mirror}
C {lab_pin.sym} 2980 140 0 0 {name=l134 lab=avg_outb}
C {lab_pin.sym} 3020 170 0 1 {name=l135 lab=tail}
C {lab_pin.sym} 3020 140 0 1 {name=l136 lab=vss}
T {unit 11 of 16} 3070 130 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 3300 140 0 0 {name=N32 nfin=1}
C {lab_pin.sym} 3320 110 0 1 {name=l137 lab=mirror}
C {lab_pin.sym} 3280 140 0 0 {name=l138 lab=avg_outb}
C {lab_pin.sym} 3320 170 0 1 {name=l139 lab=tail}
C {lab_pin.sym} 3320 140 0 1 {name=l140 lab=vss}
T {unit 12 of 16} 3370 130 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 3600 140 0 0 {name=N33 nfin=1}
C {lab_pin.sym} 3620 110 0 1 {name=l141 lab=mirror}
C {lab_pin.sym} 3580 140 0 0 {name=l142 lab=avg_outb}
C {lab_pin.sym} 3620 170 0 1 {name=l143 lab=tail}
C {lab_pin.sym} 3620 140 0 1 {name=l144 lab=vss}
T {unit 13 of 16} 3670 130 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 3900 140 0 0 {name=N34 nfin=1}
C {lab_pin.sym} 3920 110 0 1 {name=l145 lab=mirror}
C {lab_pin.sym} 3880 140 0 0 {name=l146 lab=avg_outb}
C {lab_pin.sym} 3920 170 0 1 {name=l147 lab=tail}
C {lab_pin.sym} 3920 140 0 1 {name=l148 lab=vss}
T {unit 14 of 16} 3970 130 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 4200 140 0 0 {name=N35 nfin=1}
C {lab_pin.sym} 4220 110 0 1 {name=l149 lab=mirror}
C {lab_pin.sym} 4180 140 0 0 {name=l150 lab=avg_outb}
C {lab_pin.sym} 4220 170 0 1 {name=l151 lab=tail}
C {lab_pin.sym} 4220 140 0 1 {name=l152 lab=vss}
T {unit 15 of 16} 4270 130 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 4500 140 0 0 {name=N36 nfin=1}
C {lab_pin.sym} 4520 110 0 1 {name=l153 lab=mirror}
C {lab_pin.sym} 4480 140 0 0 {name=l154 lab=avg_outb}
C {lab_pin.sym} 4520 170 0 1 {name=l155 lab=tail}
C {lab_pin.sym} 4520 140 0 1 {name=l156 lab=vss}
T {unit 16 of 16} 4570 130 0 0 0.15 0.15 {}
T {pair, avg_out side: nfin 1 units} -20 210 0 0 0.2 0.2 {}
C {asap7/nmos_lvt.sym} 0 260 0 0 {name=N37 nfin=1}
C {lab_pin.sym} 20 230 0 1 {name=l157 lab=amp}
C {lab_pin.sym} -20 260 0 0 {name=l158 lab=avg_out}
C {lab_pin.sym} 20 290 0 1 {name=l159 lab=tail}
C {lab_pin.sym} 20 260 0 1 {name=l160 lab=vss}
T {unit 1 of 16} 70 250 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 300 260 0 0 {name=N38 nfin=1}
C {lab_pin.sym} 320 230 0 1 {name=l161 lab=amp}
C {lab_pin.sym} 280 260 0 0 {name=l162 lab=avg_out}
C {lab_pin.sym} 320 290 0 1 {name=l163 lab=tail}
C {lab_pin.sym} 320 260 0 1 {name=l164 lab=vss}
T {unit 2 of 16} 370 250 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 600 260 0 0 {name=N39 nfin=1}
C {lab_pin.sym} 620 230 0 1 {name=l165 lab=amp}
C {lab_pin.sym} 580 260 0 0 {name=l166 lab=avg_out}
C {lab_pin.sym} 620 290 0 1 {name=l167 lab=tail}
C {lab_pin.sym} 620 260 0 1 {name=l168 lab=vss}
T {unit 3 of 16} 670 250 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 900 260 0 0 {name=N40 nfin=1}
C {lab_pin.sym} 920 230 0 1 {name=l169 lab=amp}
C {lab_pin.sym} 880 260 0 0 {name=l170 lab=avg_out}
C {lab_pin.sym} 920 290 0 1 {name=l171 lab=tail}
C {lab_pin.sym} 920 260 0 1 {name=l172 lab=vss}
T {unit 4 of 16} 970 250 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1200 260 0 0 {name=N41 nfin=1}
C {lab_pin.sym} 1220 230 0 1 {name=l173 lab=amp}
C {lab_pin.sym} 1180 260 0 0 {name=l174 lab=avg_out}
C {lab_pin.sym} 1220 290 0 1 {name=l175 lab=tail}
C {lab_pin.sym} 1220 260 0 1 {name=l176 lab=vss}
T {unit 5 of 16} 1270 250 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1500 260 0 0 {name=N42 nfin=1}
C {lab_pin.sym} 1520 230 0 1 {name=l177 lab=amp}
C {lab_pin.sym} 1480 260 0 0 {name=l178 lab=avg_out}
C {lab_pin.sym} 1520 290 0 1 {name=l179 lab=tail}
C {lab_pin.sym} 1520 260 0 1 {name=l180 lab=vss}
T {unit 6 of 16} 1570 250 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1800 260 0 0 {name=N43 nfin=1}
C {lab_pin.sym} 1820 230 0 1 {name=l181 lab=amp}
C {lab_pin.sym} 1780 260 0 0 {name=l182 lab=avg_out}
C {lab_pin.sym} 1820 290 0 1 {name=l183 lab=tail}
C {lab_pin.sym} 1820 260 0 1 {name=l184 lab=vss}
T {unit 7 of 16} 1870 250 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 2100 260 0 0 {name=N44 nfin=1}
C {lab_pin.sym} 2120 230 0 1 {name=l185 lab=amp}
C {lab_pin.sym} 2080 260 0 0 {name=l186 lab=avg_out}
C {lab_pin.sym} 2120 290 0 1 {name=l187 lab=tail}
C {lab_pin.sym} 2120 260 0 1 {name=l188 lab=vss}
T {unit 8 of 16} 2170 250 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 2400 260 0 0 {name=N45 nfin=1}
C {lab_pin.sym} 2420 230 0 1 {name=l189 lab=amp}
C {lab_pin.sym} 2380 260 0 0 {name=l190 lab=avg_out}
C {lab_pin.sym} 2420 290 0 1 {name=l191 lab=tail}
C {lab_pin.sym} 2420 260 0 1 {name=l192 lab=vss}
T {unit 9 of 16} 2470 250 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 2700 260 0 0 {name=N46 nfin=1}
C {lab_pin.sym} 2720 230 0 1 {name=l193 lab=amp}
C {lab_pin.sym} 2680 260 0 0 {name=l194 lab=avg_out}
C {lab_pin.sym} 2720 290 0 1 {name=l195 lab=tail}
C {lab_pin.sym} 2720 260 0 1 {name=l196 lab=vss}
T {unit 10 of 16} 2770 250 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 3000 260 0 0 {name=N47 nfin=1}
C {lab_pin.sym} 3020 230 0 1 {name=l197 lab=amp}
C {lab_pin.sym} 2980 260 0 0 {name=l198 lab=avg_out}
C {lab_pin.sym} 3020 290 0 1 {name=l199 lab=tail}
C {lab_pin.sym} 3020 260 0 1 {name=l200 lab=vss}
T {unit 11 of 16} 3070 250 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 3300 260 0 0 {name=N48 nfin=1}
C {lab_pin.sym} 3320 230 0 1 {name=l201 lab=amp}
C {lab_pin.sym} 3280 260 0 0 {name=l202 lab=avg_out}
C {lab_pin.sym} 3320 290 0 1 {name=l203 lab=tail}
C {lab_pin.sym} 3320 260 0 1 {name=l204 lab=vss}
T {unit 12 of 16} 3370 250 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 3600 260 0 0 {name=N49 nfin=1}
C {lab_pin.sym} 3620 230 0 1 {name=l205 lab=amp}
C {lab_pin.sym} 3580 260 0 0 {name=l206 lab=avg_out}
C {lab_pin.sym} 3620 290 0 1 {name=l207 lab=tail}
C {lab_pin.sym} 3620 260 0 1 {name=l208 lab=vss}
T {unit 13 of 16} 3670 250 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 3900 260 0 0 {name=N50 nfin=1}
C {lab_pin.sym} 3920 230 0 1 {name=l209 lab=amp}
C {lab_pin.sym} 3880 260 0 0 {name=l210 lab=avg_out}
C {lab_pin.sym} 3920 290 0 1 {name=l211 lab=tail}
C {lab_pin.sym} 3920 260 0 1 {name=l212 lab=vss}
T {unit 14 of 16} 3970 250 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 4200 260 0 0 {name=N51 nfin=1}
C {lab_pin.sym} 4220 230 0 1 {name=l213 lab=amp}
C {lab_pin.sym} 4180 260 0 0 {name=l214 lab=avg_out}
C {lab_pin.sym} 4220 290 0 1 {name=l215 lab=tail}
C {lab_pin.sym} 4220 260 0 1 {name=l216 lab=vss}
T {unit 15 of 16} 4270 250 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 4500 260 0 0 {name=N52 nfin=1}
C {lab_pin.sym} 4520 230 0 1 {name=l217 lab=amp}
C {lab_pin.sym} 4480 260 0 0 {name=l218 lab=avg_out}
C {lab_pin.sym} 4520 290 0 1 {name=l219 lab=tail}
C {lab_pin.sym} 4520 260 0 1 {name=l220 lab=vss}
T {unit 16 of 16} 4570 250 0 0 0.15 0.15 {}
T {mirror diode: nfin 1 units} -20 330 0 0 0.2 0.2 {}
C {asap7/pmos_lvt.sym} 0 380 0 0 {name=N53 nfin=1}
C {lab_pin.sym} 20 350 0 1 {name=l221 lab=vdd}
C {lab_pin.sym} -20 380 0 0 {name=l222 lab=mirror}
C {lab_pin.sym} 20 410 0 1 {name=l223 lab=mirror}
C {lab_pin.sym} 20 380 0 1 {name=l224 lab=vdd}
T {unit 1 of 16} 70 370 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 300 380 0 0 {name=N54 nfin=1}
C {lab_pin.sym} 320 350 0 1 {name=l225 lab=vdd}
C {lab_pin.sym} 280 380 0 0 {name=l226 lab=mirror}
C {lab_pin.sym} 320 410 0 1 {name=l227 lab=mirror}
C {lab_pin.sym} 320 380 0 1 {name=l228 lab=vdd}
T {unit 2 of 16} 370 370 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 600 380 0 0 {name=N55 nfin=1}
C {lab_pin.sym} 620 350 0 1 {name=l229 lab=vdd}
C {lab_pin.sym} 580 380 0 0 {name=l230 lab=mirror}
C {lab_pin.sym} 620 410 0 1 {name=l231 lab=mirror}
C {lab_pin.sym} 620 380 0 1 {name=l232 lab=vdd}
T {unit 3 of 16} 670 370 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 900 380 0 0 {name=N56 nfin=1}
C {lab_pin.sym} 920 350 0 1 {name=l233 lab=vdd}
C {lab_pin.sym} 880 380 0 0 {name=l234 lab=mirror}
C {lab_pin.sym} 920 410 0 1 {name=l235 lab=mirror}
C {lab_pin.sym} 920 380 0 1 {name=l236 lab=vdd}
T {unit 4 of 16} 970 370 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 1200 380 0 0 {name=N57 nfin=1}
C {lab_pin.sym} 1220 350 0 1 {name=l237 lab=vdd}
C {lab_pin.sym} 1180 380 0 0 {name=l238 lab=mirror}
C {lab_pin.sym} 1220 410 0 1 {name=l239 lab=mirror}
C {lab_pin.sym} 1220 380 0 1 {name=l240 lab=vdd}
T {unit 5 of 16} 1270 370 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 1500 380 0 0 {name=N58 nfin=1}
C {lab_pin.sym} 1520 350 0 1 {name=l241 lab=vdd}
C {lab_pin.sym} 1480 380 0 0 {name=l242 lab=mirror}
C {lab_pin.sym} 1520 410 0 1 {name=l243 lab=mirror}
C {lab_pin.sym} 1520 380 0 1 {name=l244 lab=vdd}
T {unit 6 of 16} 1570 370 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 1800 380 0 0 {name=N59 nfin=1}
C {lab_pin.sym} 1820 350 0 1 {name=l245 lab=vdd}
C {lab_pin.sym} 1780 380 0 0 {name=l246 lab=mirror}
C {lab_pin.sym} 1820 410 0 1 {name=l247 lab=mirror}
C {lab_pin.sym} 1820 380 0 1 {name=l248 lab=vdd}
T {unit 7 of 16} 1870 370 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 2100 380 0 0 {name=N60 nfin=1}
C {lab_pin.sym} 2120 350 0 1 {name=l249 lab=vdd}
C {lab_pin.sym} 2080 380 0 0 {name=l250 lab=mirror}
C {lab_pin.sym} 2120 410 0 1 {name=l251 lab=mirror}
C {lab_pin.sym} 2120 380 0 1 {name=l252 lab=vdd}
T {unit 8 of 16} 2170 370 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 2400 380 0 0 {name=N61 nfin=1}
C {lab_pin.sym} 2420 350 0 1 {name=l253 lab=vdd}
C {lab_pin.sym} 2380 380 0 0 {name=l254 lab=mirror}
C {lab_pin.sym} 2420 410 0 1 {name=l255 lab=mirror}
C {lab_pin.sym} 2420 380 0 1 {name=l256 lab=vdd}
T {unit 9 of 16} 2470 370 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 2700 380 0 0 {name=N62 nfin=1}
C {lab_pin.sym} 2720 350 0 1 {name=l257 lab=vdd}
C {lab_pin.sym} 2680 380 0 0 {name=l258 lab=mirror}
C {lab_pin.sym} 2720 410 0 1 {name=l259 lab=mirror}
C {lab_pin.sym} 2720 380 0 1 {name=l260 lab=vdd}
T {unit 10 of 16} 2770 370 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 3000 380 0 0 {name=N63 nfin=1}
C {lab_pin.sym} 3020 350 0 1 {name=l261 lab=vdd}
C {lab_pin.sym} 2980 380 0 0 {name=l262 lab=mirror}
C {lab_pin.sym} 3020 410 0 1 {name=l263 lab=mirror}
C {lab_pin.sym} 3020 380 0 1 {name=l264 lab=vdd}
T {unit 11 of 16} 3070 370 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 3300 380 0 0 {name=N64 nfin=1}
C {lab_pin.sym} 3320 350 0 1 {name=l265 lab=vdd}
C {lab_pin.sym} 3280 380 0 0 {name=l266 lab=mirror}
C {lab_pin.sym} 3320 410 0 1 {name=l267 lab=mirror}
C {lab_pin.sym} 3320 380 0 1 {name=l268 lab=vdd}
T {unit 12 of 16} 3370 370 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 3600 380 0 0 {name=N65 nfin=1}
C {lab_pin.sym} 3620 350 0 1 {name=l269 lab=vdd}
C {lab_pin.sym} 3580 380 0 0 {name=l270 lab=mirror}
C {lab_pin.sym} 3620 410 0 1 {name=l271 lab=mirror}
C {lab_pin.sym} 3620 380 0 1 {name=l272 lab=vdd}
T {unit 13 of 16} 3670 370 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 3900 380 0 0 {name=N66 nfin=1}
C {lab_pin.sym} 3920 350 0 1 {name=l273 lab=vdd}
C {lab_pin.sym} 3880 380 0 0 {name=l274 lab=mirror}
C {lab_pin.sym} 3920 410 0 1 {name=l275 lab=mirror}
C {lab_pin.sym} 3920 380 0 1 {name=l276 lab=vdd}
T {unit 14 of 16} 3970 370 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 4200 380 0 0 {name=N67 nfin=1}
C {lab_pin.sym} 4220 350 0 1 {name=l277 lab=vdd}
C {lab_pin.sym} 4180 380 0 0 {name=l278 lab=mirror}
C {lab_pin.sym} 4220 410 0 1 {name=l279 lab=mirror}
C {lab_pin.sym} 4220 380 0 1 {name=l280 lab=vdd}
T {unit 15 of 16} 4270 370 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 4500 380 0 0 {name=N68 nfin=1}
C {lab_pin.sym} 4520 350 0 1 {name=l281 lab=vdd}
C {lab_pin.sym} 4480 380 0 0 {name=l282 lab=mirror}
C {lab_pin.sym} 4520 410 0 1 {name=l283 lab=mirror}
C {lab_pin.sym} 4520 380 0 1 {name=l284 lab=vdd}
T {unit 16 of 16} 4570 370 0 0 0.15 0.15 {}
T {mirror output: nfin 1 units} -20 450 0 0 0.2 0.2 {}
C {asap7/pmos_lvt.sym} 0 500 0 0 {name=N69 nfin=1}
C {lab_pin.sym} 20 470 0 1 {name=l285 lab=vdd}
C {lab_pin.sym} -20 500 0 0 {name=l286 lab=mirror}
C {lab_pin.sym} 20 530 0 1 {name=l287 lab=amp}
C {lab_pin.sym} 20 500 0 1 {name=l288 lab=vdd}
T {unit 1 of 16} 70 490 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 300 500 0 0 {name=N70 nfin=1}
C {lab_pin.sym} 320 470 0 1 {name=l289 lab=vdd}
C {lab_pin.sym} 280 500 0 0 {name=l290 lab=mirror}
C {lab_pin.sym} 320 530 0 1 {name=l291 lab=amp}
C {lab_pin.sym} 320 500 0 1 {name=l292 lab=vdd}
T {unit 2 of 16} 370 490 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 600 500 0 0 {name=N71 nfin=1}
C {lab_pin.sym} 620 470 0 1 {name=l293 lab=vdd}
C {lab_pin.sym} 580 500 0 0 {name=l294 lab=mirror}
C {lab_pin.sym} 620 530 0 1 {name=l295 lab=amp}
C {lab_pin.sym} 620 500 0 1 {name=l296 lab=vdd}
T {unit 3 of 16} 670 490 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 900 500 0 0 {name=N72 nfin=1}
C {lab_pin.sym} 920 470 0 1 {name=l297 lab=vdd}
C {lab_pin.sym} 880 500 0 0 {name=l298 lab=mirror}
C {lab_pin.sym} 920 530 0 1 {name=l299 lab=amp}
C {lab_pin.sym} 920 500 0 1 {name=l300 lab=vdd}
T {unit 4 of 16} 970 490 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 1200 500 0 0 {name=N73 nfin=1}
C {lab_pin.sym} 1220 470 0 1 {name=l301 lab=vdd}
C {lab_pin.sym} 1180 500 0 0 {name=l302 lab=mirror}
C {lab_pin.sym} 1220 530 0 1 {name=l303 lab=amp}
C {lab_pin.sym} 1220 500 0 1 {name=l304 lab=vdd}
T {unit 5 of 16} 1270 490 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 1500 500 0 0 {name=N74 nfin=1}
C {lab_pin.sym} 1520 470 0 1 {name=l305 lab=vdd}
C {lab_pin.sym} 1480 500 0 0 {name=l306 lab=mirror}
C {lab_pin.sym} 1520 530 0 1 {name=l307 lab=amp}
C {lab_pin.sym} 1520 500 0 1 {name=l308 lab=vdd}
T {unit 6 of 16} 1570 490 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 1800 500 0 0 {name=N75 nfin=1}
C {lab_pin.sym} 1820 470 0 1 {name=l309 lab=vdd}
C {lab_pin.sym} 1780 500 0 0 {name=l310 lab=mirror}
C {lab_pin.sym} 1820 530 0 1 {name=l311 lab=amp}
C {lab_pin.sym} 1820 500 0 1 {name=l312 lab=vdd}
T {unit 7 of 16} 1870 490 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 2100 500 0 0 {name=N76 nfin=1}
C {lab_pin.sym} 2120 470 0 1 {name=l313 lab=vdd}
C {lab_pin.sym} 2080 500 0 0 {name=l314 lab=mirror}
C {lab_pin.sym} 2120 530 0 1 {name=l315 lab=amp}
C {lab_pin.sym} 2120 500 0 1 {name=l316 lab=vdd}
T {unit 8 of 16} 2170 490 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 2400 500 0 0 {name=N77 nfin=1}
C {lab_pin.sym} 2420 470 0 1 {name=l317 lab=vdd}
C {lab_pin.sym} 2380 500 0 0 {name=l318 lab=mirror}
C {lab_pin.sym} 2420 530 0 1 {name=l319 lab=amp}
C {lab_pin.sym} 2420 500 0 1 {name=l320 lab=vdd}
T {unit 9 of 16} 2470 490 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 2700 500 0 0 {name=N78 nfin=1}
C {lab_pin.sym} 2720 470 0 1 {name=l321 lab=vdd}
C {lab_pin.sym} 2680 500 0 0 {name=l322 lab=mirror}
C {lab_pin.sym} 2720 530 0 1 {name=l323 lab=amp}
C {lab_pin.sym} 2720 500 0 1 {name=l324 lab=vdd}
T {unit 10 of 16} 2770 490 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 3000 500 0 0 {name=N79 nfin=1}
C {lab_pin.sym} 3020 470 0 1 {name=l325 lab=vdd}
C {lab_pin.sym} 2980 500 0 0 {name=l326 lab=mirror}
C {lab_pin.sym} 3020 530 0 1 {name=l327 lab=amp}
C {lab_pin.sym} 3020 500 0 1 {name=l328 lab=vdd}
T {unit 11 of 16} 3070 490 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 3300 500 0 0 {name=N80 nfin=1}
C {lab_pin.sym} 3320 470 0 1 {name=l329 lab=vdd}
C {lab_pin.sym} 3280 500 0 0 {name=l330 lab=mirror}
C {lab_pin.sym} 3320 530 0 1 {name=l331 lab=amp}
C {lab_pin.sym} 3320 500 0 1 {name=l332 lab=vdd}
T {unit 12 of 16} 3370 490 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 3600 500 0 0 {name=N81 nfin=1}
C {lab_pin.sym} 3620 470 0 1 {name=l333 lab=vdd}
C {lab_pin.sym} 3580 500 0 0 {name=l334 lab=mirror}
C {lab_pin.sym} 3620 530 0 1 {name=l335 lab=amp}
C {lab_pin.sym} 3620 500 0 1 {name=l336 lab=vdd}
T {unit 13 of 16} 3670 490 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 3900 500 0 0 {name=N82 nfin=1}
C {lab_pin.sym} 3920 470 0 1 {name=l337 lab=vdd}
C {lab_pin.sym} 3880 500 0 0 {name=l338 lab=mirror}
C {lab_pin.sym} 3920 530 0 1 {name=l339 lab=amp}
C {lab_pin.sym} 3920 500 0 1 {name=l340 lab=vdd}
T {unit 14 of 16} 3970 490 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 4200 500 0 0 {name=N83 nfin=1}
C {lab_pin.sym} 4220 470 0 1 {name=l341 lab=vdd}
C {lab_pin.sym} 4180 500 0 0 {name=l342 lab=mirror}
C {lab_pin.sym} 4220 530 0 1 {name=l343 lab=amp}
C {lab_pin.sym} 4220 500 0 1 {name=l344 lab=vdd}
T {unit 15 of 16} 4270 490 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 4500 500 0 0 {name=N84 nfin=1}
C {lab_pin.sym} 4520 470 0 1 {name=l345 lab=vdd}
C {lab_pin.sym} 4480 500 0 0 {name=l346 lab=mirror}
C {lab_pin.sym} 4520 530 0 1 {name=l347 lab=amp}
C {lab_pin.sym} 4520 500 0 1 {name=l348 lab=vdd}
T {unit 16 of 16} 4570 490 0 0 0.15 0.15 {}
