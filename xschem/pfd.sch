v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Tri-state phase-frequency detector} 0 -260 0 0 0.4 0.4 {}
T {x and q_b are dynamic and float between edges, so a deck must set q_b_up and q_b_dn high at the start.} 0 -200 0 0 0.25 0.25 {}
T {Each side flags its own pulse when it still runs alone one sampling delay after its edge, so the reset delay is not part of the window.} 0 -175 0 0 0.25 0.25 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=ref}
C {ipin.sym} -300 40 0 0 {name=p2 lab=div}
C {opin.sym} -300 80 0 0 {name=p3 lab=up}
C {opin.sym} -300 120 0 0 {name=p4 lab=up_b}
C {opin.sym} -300 160 0 0 {name=p5 lab=dn}
C {opin.sym} -300 200 0 0 {name=p6 lab=dn_b}
C {opin.sym} -300 240 0 0 {name=p7 lab=wide}
C {iopin.sym} -300 280 0 0 {name=p8 lab=vdd}
C {iopin.sym} -300 320 0 0 {name=p9 lab=vss}
T {up flip-flop} -80 20 0 0 0.3 0.3 {}
C {asap7/pmos_lvt.sym} 0 150 0 0 {name=NU1 nfin=1}
N -20 150 -40 150 {lab=ref}
C {lab_pin.sym} -40 150 0 0 {name=l1 lab=ref}
N 20 120 20 100 {lab=vdd}
C {lab_pin.sym} 20 100 0 1 {name=l2 lab=vdd}
N 20 180 20 200 {lab=pre_up}
C {lab_pin.sym} 20 200 0 1 {name=l3 lab=pre_up}
N 20 150 80 150 {lab=vdd}
C {lab_pin.sym} 80 150 0 1 {name=l4 lab=vdd}
T {nfin 1: x only drives two gates} 70 60 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 280 150 0 0 {name=NU2 nfin=1}
N 260 150 240 150 {lab=rst}
C {lab_pin.sym} 240 150 0 0 {name=l5 lab=rst}
N 300 120 300 100 {lab=pre_up}
C {lab_pin.sym} 300 100 0 1 {name=l6 lab=pre_up}
N 300 180 300 200 {lab=x_up}
C {lab_pin.sym} 300 200 0 1 {name=l7 lab=x_up}
N 300 150 360 150 {lab=vdd}
C {lab_pin.sym} 360 150 0 1 {name=l8 lab=vdd}
C {asap7/nmos_lvt.sym} 560 150 0 0 {name=NU3[1:4] nfin=1}
N 540 150 520 150 {lab=rst}
C {lab_pin.sym} 520 150 0 0 {name=l9 lab=rst}
N 580 120 580 100 {lab=x_up}
C {lab_pin.sym} 580 100 0 1 {name=l10 lab=x_up}
N 580 180 580 200 {lab=vss}
C {lab_pin.sym} 580 200 0 1 {name=l11 lab=vss}
N 580 150 640 150 {lab=vss}
C {lab_pin.sym} 640 150 0 1 {name=l12 lab=vss}
T {4 units: quick x reset, a small share of the reset delay} 630 60 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 840 150 0 0 {name=NU4[1:24] nfin=1}
N 820 150 800 150 {lab=x_up}
C {lab_pin.sym} 800 150 0 0 {name=l13 lab=x_up}
N 860 120 860 100 {lab=vdd}
C {lab_pin.sym} 860 100 0 1 {name=l14 lab=vdd}
N 860 180 860 200 {lab=q_b_up}
C {lab_pin.sym} 860 200 0 1 {name=l15 lab=q_b_up}
N 860 150 920 150 {lab=vdd}
C {lab_pin.sym} 920 150 0 1 {name=l16 lab=vdd}
T {24 units: q_b_up drives three times the gate load of q_b_dn} 910 60 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1120 150 0 0 {name=NU5[1:18] nfin=1}
N 1100 150 1080 150 {lab=ref}
C {lab_pin.sym} 1080 150 0 0 {name=l17 lab=ref}
N 1140 120 1140 100 {lab=q_b_up}
C {lab_pin.sym} 1140 100 0 1 {name=l18 lab=q_b_up}
N 1140 180 1140 200 {lab=stack_up}
C {lab_pin.sym} 1140 200 0 1 {name=l19 lab=stack_up}
N 1140 150 1200 150 {lab=vss}
C {lab_pin.sym} 1200 150 0 1 {name=l20 lab=vss}
C {asap7/nmos_lvt.sym} 1400 150 0 0 {name=NU6[1:18] nfin=1}
N 1380 150 1360 150 {lab=x_up}
C {lab_pin.sym} 1360 150 0 0 {name=l21 lab=x_up}
N 1420 120 1420 100 {lab=stack_up}
C {lab_pin.sym} 1420 100 0 1 {name=l22 lab=stack_up}
N 1420 180 1420 200 {lab=vss}
C {lab_pin.sym} 1420 200 0 1 {name=l23 lab=vss}
N 1420 150 1480 150 {lab=vss}
C {lab_pin.sym} 1480 150 0 1 {name=l24 lab=vss}
T {up driver, up_b pass gate, q_up copy} -80 350 0 0 0.3 0.3 {}
C {asap7/nmos_lvt.sym} 0 480 0 0 {name=NU7[1:24] nfin=1}
N -20 480 -40 480 {lab=q_b_up}
C {lab_pin.sym} -40 480 0 0 {name=l25 lab=q_b_up}
N 20 450 20 430 {lab=up}
C {lab_pin.sym} 20 430 0 1 {name=l26 lab=up}
N 20 510 20 530 {lab=vss}
C {lab_pin.sym} 20 530 0 1 {name=l27 lab=vss}
N 20 480 80 480 {lab=vss}
C {lab_pin.sym} 80 480 0 1 {name=l28 lab=vss}
T {24 units: three times ND7, for the pump's 24-fin up switch and its dummy} 70 390 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 280 480 0 0 {name=NU7p[1:9] nfin=1}
N 260 480 240 480 {lab=q_b_up}
C {lab_pin.sym} 240 480 0 0 {name=l29 lab=q_b_up}
N 300 450 300 430 {lab=vdd}
C {lab_pin.sym} 300 430 0 1 {name=l30 lab=vdd}
N 300 510 300 530 {lab=up}
C {lab_pin.sym} 300 530 0 1 {name=l31 lab=up}
N 300 480 360 480 {lab=vdd}
C {lab_pin.sym} 360 480 0 1 {name=l32 lab=vdd}
T {nfin 3: up_b into the up switch. With 6 the zero-lag charge spread 0.03 fC more from ff to ff_hot_low} 630 390 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 560 480 0 0 {name=NU8 nfin=3}
N 540 480 520 480 {lab=vdd}
C {lab_pin.sym} 520 480 0 0 {name=l33 lab=vdd}
N 580 450 580 430 {lab=up_b}
C {lab_pin.sym} 580 430 0 1 {name=l34 lab=up_b}
N 580 510 580 530 {lab=q_b_up}
C {lab_pin.sym} 580 530 0 1 {name=l35 lab=q_b_up}
N 580 480 640 480 {lab=vss}
C {lab_pin.sym} 640 480 0 1 {name=l36 lab=vss}
C {asap7/pmos_lvt.sym} 840 480 0 0 {name=NU8p nfin=3}
N 820 480 800 480 {lab=vss}
C {lab_pin.sym} 800 480 0 0 {name=l37 lab=vss}
N 860 450 860 430 {lab=q_b_up}
C {lab_pin.sym} 860 430 0 1 {name=l38 lab=q_b_up}
N 860 510 860 530 {lab=up_b}
C {lab_pin.sym} 860 530 0 1 {name=l39 lab=up_b}
N 860 480 920 480 {lab=vdd}
C {lab_pin.sym} 920 480 0 1 {name=l40 lab=vdd}
C {asap7/nmos_lvt.sym} 1120 480 0 0 {name=NU9 nfin=1}
N 1100 480 1080 480 {lab=q_b_up}
C {lab_pin.sym} 1080 480 0 0 {name=l41 lab=q_b_up}
N 1140 450 1140 430 {lab=q_up}
C {lab_pin.sym} 1140 430 0 1 {name=l42 lab=q_up}
N 1140 510 1140 530 {lab=vss}
C {lab_pin.sym} 1140 530 0 1 {name=l43 lab=vss}
N 1140 480 1200 480 {lab=vss}
C {lab_pin.sym} 1200 480 0 1 {name=l44 lab=vss}
T {nfin 1: copy of up for the wide logic} 1190 390 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 1400 480 0 0 {name=NU9p nfin=1}
N 1380 480 1360 480 {lab=q_b_up}
C {lab_pin.sym} 1360 480 0 0 {name=l45 lab=q_b_up}
N 1420 450 1420 430 {lab=vdd}
C {lab_pin.sym} 1420 430 0 1 {name=l46 lab=vdd}
N 1420 510 1420 530 {lab=q_up}
C {lab_pin.sym} 1420 530 0 1 {name=l47 lab=q_up}
N 1420 480 1480 480 {lab=vdd}
C {lab_pin.sym} 1480 480 0 1 {name=l48 lab=vdd}
T {dn flip-flop} -80 680 0 0 0.3 0.3 {}
C {asap7/pmos_lvt.sym} 0 810 0 0 {name=ND1 nfin=1}
N -20 810 -40 810 {lab=div}
C {lab_pin.sym} -40 810 0 0 {name=l49 lab=div}
N 20 780 20 760 {lab=vdd}
C {lab_pin.sym} 20 760 0 1 {name=l50 lab=vdd}
N 20 840 20 860 {lab=pre_dn}
C {lab_pin.sym} 20 860 0 1 {name=l51 lab=pre_dn}
N 20 810 80 810 {lab=vdd}
C {lab_pin.sym} 80 810 0 1 {name=l52 lab=vdd}
T {as NU1} 70 720 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 280 810 0 0 {name=ND2 nfin=1}
N 260 810 240 810 {lab=rst}
C {lab_pin.sym} 240 810 0 0 {name=l53 lab=rst}
N 300 780 300 760 {lab=pre_dn}
C {lab_pin.sym} 300 760 0 1 {name=l54 lab=pre_dn}
N 300 840 300 860 {lab=x_dn}
C {lab_pin.sym} 300 860 0 1 {name=l55 lab=x_dn}
N 300 810 360 810 {lab=vdd}
C {lab_pin.sym} 360 810 0 1 {name=l56 lab=vdd}
C {asap7/nmos_lvt.sym} 560 810 0 0 {name=ND3[1:4] nfin=1}
N 540 810 520 810 {lab=rst}
C {lab_pin.sym} 520 810 0 0 {name=l57 lab=rst}
N 580 780 580 760 {lab=x_dn}
C {lab_pin.sym} 580 760 0 1 {name=l58 lab=x_dn}
N 580 840 580 860 {lab=vss}
C {lab_pin.sym} 580 860 0 1 {name=l59 lab=vss}
N 580 810 640 810 {lab=vss}
C {lab_pin.sym} 640 810 0 1 {name=l60 lab=vss}
T {as NU3} 630 720 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 840 810 0 0 {name=ND4[1:8] nfin=1}
N 820 810 800 810 {lab=x_dn}
C {lab_pin.sym} 800 810 0 0 {name=l61 lab=x_dn}
N 860 780 860 760 {lab=vdd}
C {lab_pin.sym} 860 760 0 1 {name=l62 lab=vdd}
N 860 840 860 860 {lab=q_b_dn}
C {lab_pin.sym} 860 860 0 1 {name=l63 lab=q_b_dn}
N 860 810 920 810 {lab=vdd}
C {lab_pin.sym} 920 810 0 1 {name=l64 lab=vdd}
T {8 units: quick q_b rise, a small share of the reset delay} 910 720 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1120 810 0 0 {name=ND5[1:8] nfin=1}
N 1100 810 1080 810 {lab=div}
C {lab_pin.sym} 1080 810 0 0 {name=l65 lab=div}
N 1140 780 1140 760 {lab=q_b_dn}
C {lab_pin.sym} 1140 760 0 1 {name=l66 lab=q_b_dn}
N 1140 840 1140 860 {lab=stack_dn}
C {lab_pin.sym} 1140 860 0 1 {name=l67 lab=stack_dn}
N 1140 810 1200 810 {lab=vss}
C {lab_pin.sym} 1200 810 0 1 {name=l68 lab=vss}
C {asap7/nmos_lvt.sym} 1400 810 0 0 {name=ND6[1:8] nfin=1}
N 1380 810 1360 810 {lab=x_dn}
C {lab_pin.sym} 1360 810 0 0 {name=l69 lab=x_dn}
N 1420 780 1420 760 {lab=stack_dn}
C {lab_pin.sym} 1420 760 0 1 {name=l70 lab=stack_dn}
N 1420 840 1420 860 {lab=vss}
C {lab_pin.sym} 1420 860 0 1 {name=l71 lab=vss}
N 1420 810 1480 810 {lab=vss}
C {lab_pin.sym} 1480 810 0 1 {name=l72 lab=vss}
T {dn driver, dn_b pass gate, q_dn copy} -80 1010 0 0 0.3 0.3 {}
C {asap7/nmos_lvt.sym} 0 1140 0 0 {name=ND7[1:8] nfin=1}
N -20 1140 -40 1140 {lab=q_b_dn}
C {lab_pin.sym} -40 1140 0 0 {name=l73 lab=q_b_dn}
N 20 1110 20 1090 {lab=dn}
C {lab_pin.sym} 20 1090 0 1 {name=l74 lab=dn}
N 20 1170 20 1190 {lab=vss}
C {lab_pin.sym} 20 1190 0 1 {name=l75 lab=vss}
N 20 1140 80 1140 {lab=vss}
C {lab_pin.sym} 80 1140 0 1 {name=l76 lab=vss}
T {8 units: fast dn fall into the 8-fin down switch and its dummy} 70 1050 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 280 1140 0 0 {name=ND7p[1:3] nfin=1}
N 260 1140 240 1140 {lab=q_b_dn}
C {lab_pin.sym} 240 1140 0 0 {name=l77 lab=q_b_dn}
N 300 1110 300 1090 {lab=vdd}
C {lab_pin.sym} 300 1090 0 1 {name=l78 lab=vdd}
N 300 1170 300 1190 {lab=dn}
C {lab_pin.sym} 300 1190 0 1 {name=l79 lab=dn}
N 300 1140 360 1140 {lab=vdd}
C {lab_pin.sym} 360 1140 0 1 {name=l80 lab=vdd}
C {asap7/nmos_lvt.sym} 560 1140 0 0 {name=ND8 nfin=2}
N 540 1140 520 1140 {lab=vdd}
C {lab_pin.sym} 520 1140 0 0 {name=l81 lab=vdd}
N 580 1110 580 1090 {lab=dn_b}
C {lab_pin.sym} 580 1090 0 1 {name=l82 lab=dn_b}
N 580 1170 580 1190 {lab=q_b_dn}
C {lab_pin.sym} 580 1190 0 1 {name=l83 lab=q_b_dn}
N 580 1140 640 1140 {lab=vss}
C {lab_pin.sym} 640 1140 0 1 {name=l84 lab=vss}
C {asap7/pmos_lvt.sym} 840 1140 0 0 {name=ND8p nfin=2}
N 820 1140 800 1140 {lab=vss}
C {lab_pin.sym} 800 1140 0 0 {name=l85 lab=vss}
N 860 1110 860 1090 {lab=q_b_dn}
C {lab_pin.sym} 860 1090 0 1 {name=l86 lab=q_b_dn}
N 860 1170 860 1190 {lab=dn_b}
C {lab_pin.sym} 860 1190 0 1 {name=l87 lab=dn_b}
N 860 1140 920 1140 {lab=vdd}
C {lab_pin.sym} 920 1140 0 1 {name=l88 lab=vdd}
C {asap7/nmos_lvt.sym} 1120 1140 0 0 {name=ND9 nfin=1}
N 1100 1140 1080 1140 {lab=q_b_dn}
C {lab_pin.sym} 1080 1140 0 0 {name=l89 lab=q_b_dn}
N 1140 1110 1140 1090 {lab=q_dn}
C {lab_pin.sym} 1140 1090 0 1 {name=l90 lab=q_dn}
N 1140 1170 1140 1190 {lab=vss}
C {lab_pin.sym} 1140 1190 0 1 {name=l91 lab=vss}
N 1140 1140 1200 1140 {lab=vss}
C {lab_pin.sym} 1200 1140 0 1 {name=l92 lab=vss}
T {as NU9} 1190 1050 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 1400 1140 0 0 {name=ND9p nfin=1}
N 1380 1140 1360 1140 {lab=q_b_dn}
C {lab_pin.sym} 1360 1140 0 0 {name=l93 lab=q_b_dn}
N 1420 1110 1420 1090 {lab=vdd}
C {lab_pin.sym} 1420 1090 0 1 {name=l94 lab=vdd}
N 1420 1170 1420 1190 {lab=q_dn}
C {lab_pin.sym} 1420 1190 0 1 {name=l95 lab=q_dn}
N 1420 1140 1480 1140 {lab=vdd}
C {lab_pin.sym} 1480 1140 0 1 {name=l96 lab=vdd}
T {reset AND} -80 1340 0 0 0.3 0.3 {}
C {asap7/nmos_lvt.sym} 0 1470 0 0 {name=NR1a[1:2] nfin=1}
N -20 1470 -40 1470 {lab=q_b_up}
C {lab_pin.sym} -40 1470 0 0 {name=l97 lab=q_b_up}
N 20 1440 20 1420 {lab=rst_0}
C {lab_pin.sym} 20 1420 0 1 {name=l98 lab=rst_0}
N 20 1500 20 1520 {lab=vss}
C {lab_pin.sym} 20 1520 0 1 {name=l99 lab=vss}
N 20 1470 80 1470 {lab=vss}
C {lab_pin.sym} 80 1470 0 1 {name=l100 lab=vss}
T {2 and 4 units: wider than the wire load, so the reset spreads less over loads} 70 1380 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 280 1470 0 0 {name=NR1b[1:2] nfin=1}
N 260 1470 240 1470 {lab=q_b_dn}
C {lab_pin.sym} 240 1470 0 0 {name=l101 lab=q_b_dn}
N 300 1440 300 1420 {lab=rst_0}
C {lab_pin.sym} 300 1420 0 1 {name=l102 lab=rst_0}
N 300 1500 300 1520 {lab=vss}
C {lab_pin.sym} 300 1520 0 1 {name=l103 lab=vss}
N 300 1470 360 1470 {lab=vss}
C {lab_pin.sym} 360 1470 0 1 {name=l104 lab=vss}
C {asap7/pmos_lvt.sym} 560 1470 0 0 {name=NR1pa[1:4] nfin=1}
N 540 1470 520 1470 {lab=q_b_up}
C {lab_pin.sym} 520 1470 0 0 {name=l105 lab=q_b_up}
N 580 1440 580 1420 {lab=vdd}
C {lab_pin.sym} 580 1420 0 1 {name=l106 lab=vdd}
N 580 1500 580 1520 {lab=r1_stack}
C {lab_pin.sym} 580 1520 0 1 {name=l107 lab=r1_stack}
N 580 1470 640 1470 {lab=vdd}
C {lab_pin.sym} 640 1470 0 1 {name=l108 lab=vdd}
C {asap7/pmos_lvt.sym} 840 1470 0 0 {name=NR1pb[1:4] nfin=1}
N 820 1470 800 1470 {lab=q_b_dn}
C {lab_pin.sym} 800 1470 0 0 {name=l109 lab=q_b_dn}
N 860 1440 860 1420 {lab=r1_stack}
C {lab_pin.sym} 860 1420 0 1 {name=l110 lab=r1_stack}
N 860 1500 860 1520 {lab=rst_0}
C {lab_pin.sym} 860 1520 0 1 {name=l111 lab=rst_0}
N 860 1470 920 1470 {lab=vdd}
C {lab_pin.sym} 920 1470 0 1 {name=l112 lab=vdd}
T {reset delay} -80 1670 0 0 0.3 0.3 {}
C {asap7/nmos_lvt.sym} 0 1800 0 0 {name=NR2[1:4] nfin=1}
N -20 1800 -40 1800 {lab=rst_0}
C {lab_pin.sym} -40 1800 0 0 {name=l113 lab=rst_0}
N 20 1770 20 1750 {lab=rst_1}
C {lab_pin.sym} 20 1750 0 1 {name=l114 lab=rst_1}
N 20 1830 20 1850 {lab=vss}
C {lab_pin.sym} 20 1850 0 1 {name=l115 lab=vss}
N 20 1800 80 1800 {lab=vss}
C {lab_pin.sym} 80 1800 0 1 {name=l116 lab=vss}
T {4 units into 108 fins, 2 units up} 70 1710 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 280 1800 0 0 {name=NR2p[1:2] nfin=1}
N 260 1800 240 1800 {lab=rst_0}
C {lab_pin.sym} 240 1800 0 0 {name=l117 lab=rst_0}
N 300 1770 300 1750 {lab=vdd}
C {lab_pin.sym} 300 1750 0 1 {name=l118 lab=vdd}
N 300 1830 300 1850 {lab=rst_1}
C {lab_pin.sym} 300 1850 0 1 {name=l119 lab=rst_1}
N 300 1800 360 1800 {lab=vdd}
C {lab_pin.sym} 360 1800 0 1 {name=l120 lab=vdd}
C {asap7/nmos_lvt.sym} 560 1800 0 0 {name=NR2c[1:12] nfin=9}
N 540 1800 520 1800 {lab=rst_1}
C {lab_pin.sym} 520 1800 0 0 {name=l121 lab=rst_1}
N 580 1770 580 1750 {lab=vss}
C {lab_pin.sym} 580 1750 0 1 {name=l122 lab=vss}
N 580 1830 580 1850 {lab=vss}
C {lab_pin.sym} 580 1850 0 1 {name=l123 lab=vss}
N 580 1800 640 1800 {lab=vss}
C {lab_pin.sym} 640 1800 0 1 {name=l124 lab=vss}
T {12 units of 9 fins, nmos only: the charge they take falls with the threshold, so the reset delay spreads less from ff to ss. 108 fins centre it between 30 and 50 ps} 630 1710 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1120 1800 0 0 {name=NR3[1:8] nfin=1}
N 1100 1800 1080 1800 {lab=rst_1}
C {lab_pin.sym} 1080 1800 0 0 {name=l129 lab=rst_1}
N 1140 1770 1140 1750 {lab=rst}
C {lab_pin.sym} 1140 1750 0 1 {name=l130 lab=rst}
N 1140 1830 1140 1850 {lab=vss}
C {lab_pin.sym} 1140 1850 0 1 {name=l131 lab=vss}
N 1140 1800 1200 1800 {lab=vss}
C {lab_pin.sym} 1200 1800 0 1 {name=l132 lab=vss}
T {8 units: drives four x resets} 1190 1710 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 1400 1800 0 0 {name=NR3p[1:8] nfin=1}
N 1380 1800 1360 1800 {lab=rst_1}
C {lab_pin.sym} 1360 1800 0 0 {name=l133 lab=rst_1}
N 1420 1770 1420 1750 {lab=vdd}
C {lab_pin.sym} 1420 1750 0 1 {name=l134 lab=vdd}
N 1420 1830 1420 1850 {lab=rst}
C {lab_pin.sym} 1420 1850 0 1 {name=l135 lab=rst}
N 1420 1800 1480 1800 {lab=vdd}
C {lab_pin.sym} 1480 1800 0 1 {name=l136 lab=vdd}
T {up and not dn} -80 2000 0 0 0.3 0.3 {}
C {asap7/nmos_lvt.sym} 0 2130 0 0 {name=NA1a nfin=1}
N -20 2130 -40 2130 {lab=q_b_up}
C {lab_pin.sym} -40 2130 0 0 {name=l137 lab=q_b_up}
N 20 2100 20 2080 {lab=up_only}
C {lab_pin.sym} 20 2080 0 1 {name=l138 lab=up_only}
N 20 2160 20 2180 {lab=vss}
C {lab_pin.sym} 20 2180 0 1 {name=l139 lab=vss}
N 20 2130 80 2130 {lab=vss}
C {lab_pin.sym} 80 2130 0 1 {name=l140 lab=vss}
T {high from the up edge until the dn edge} 70 2040 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 280 2130 0 0 {name=NA1b nfin=1}
N 260 2130 240 2130 {lab=q_dn}
C {lab_pin.sym} 240 2130 0 0 {name=l141 lab=q_dn}
N 300 2100 300 2080 {lab=up_only}
C {lab_pin.sym} 300 2080 0 1 {name=l142 lab=up_only}
N 300 2160 300 2180 {lab=vss}
C {lab_pin.sym} 300 2180 0 1 {name=l143 lab=vss}
N 300 2130 360 2130 {lab=vss}
C {lab_pin.sym} 360 2130 0 1 {name=l144 lab=vss}
C {asap7/pmos_lvt.sym} 560 2130 0 0 {name=NA1pa nfin=2}
N 540 2130 520 2130 {lab=q_b_up}
C {lab_pin.sym} 520 2130 0 0 {name=l145 lab=q_b_up}
N 580 2100 580 2080 {lab=vdd}
C {lab_pin.sym} 580 2080 0 1 {name=l146 lab=vdd}
N 580 2160 580 2180 {lab=o_stack_up}
C {lab_pin.sym} 580 2180 0 1 {name=l147 lab=o_stack_up}
N 580 2130 640 2130 {lab=vdd}
C {lab_pin.sym} 640 2130 0 1 {name=l148 lab=vdd}
C {asap7/pmos_lvt.sym} 840 2130 0 0 {name=NA1pb nfin=2}
N 820 2130 800 2130 {lab=q_dn}
C {lab_pin.sym} 800 2130 0 0 {name=l149 lab=q_dn}
N 860 2100 860 2080 {lab=o_stack_up}
C {lab_pin.sym} 860 2080 0 1 {name=l150 lab=o_stack_up}
N 860 2160 860 2180 {lab=up_only}
C {lab_pin.sym} 860 2180 0 1 {name=l151 lab=up_only}
N 860 2130 920 2130 {lab=vdd}
C {lab_pin.sym} 920 2130 0 1 {name=l152 lab=vdd}
T {up edge hold} -80 2330 0 0 0.3 0.3 {}
C {asap7/nmos_lvt.sym} 0 2460 0 0 {name=NAH1a nfin=1}
N -20 2460 -40 2460 {lab=q_b_up}
C {lab_pin.sym} -40 2460 0 0 {name=l153 lab=q_b_up}
N 20 2430 20 2410 {lab=up_seen}
C {lab_pin.sym} 20 2410 0 1 {name=l154 lab=up_seen}
N 20 2490 20 2510 {lab=h1_up}
C {lab_pin.sym} 20 2510 0 1 {name=l155 lab=h1_up}
N 20 2460 80 2460 {lab=vss}
C {lab_pin.sym} 80 2460 0 1 {name=l156 lab=vss}
T {set by up, cleared while ref is low: a pulse shorter than the delay still clocks the sampler} 70 2370 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 280 2460 0 0 {name=NAH1b nfin=1}
N 260 2460 240 2460 {lab=up_seen_b}
C {lab_pin.sym} 240 2460 0 0 {name=l157 lab=up_seen_b}
N 300 2430 300 2410 {lab=h1_up}
C {lab_pin.sym} 300 2410 0 1 {name=l158 lab=h1_up}
N 300 2490 300 2510 {lab=vss}
C {lab_pin.sym} 300 2510 0 1 {name=l159 lab=vss}
N 300 2460 360 2460 {lab=vss}
C {lab_pin.sym} 360 2460 0 1 {name=l160 lab=vss}
C {asap7/pmos_lvt.sym} 560 2460 0 0 {name=NAH1pa nfin=1}
N 540 2460 520 2460 {lab=q_b_up}
C {lab_pin.sym} 520 2460 0 0 {name=l161 lab=q_b_up}
N 580 2430 580 2410 {lab=vdd}
C {lab_pin.sym} 580 2410 0 1 {name=l162 lab=vdd}
N 580 2490 580 2510 {lab=up_seen}
C {lab_pin.sym} 580 2510 0 1 {name=l163 lab=up_seen}
N 580 2460 640 2460 {lab=vdd}
C {lab_pin.sym} 640 2460 0 1 {name=l164 lab=vdd}
C {asap7/pmos_lvt.sym} 840 2460 0 0 {name=NAH1pb nfin=1}
N 820 2460 800 2460 {lab=up_seen_b}
C {lab_pin.sym} 800 2460 0 0 {name=l165 lab=up_seen_b}
N 860 2430 860 2410 {lab=vdd}
C {lab_pin.sym} 860 2410 0 1 {name=l166 lab=vdd}
N 860 2490 860 2510 {lab=up_seen}
C {lab_pin.sym} 860 2510 0 1 {name=l167 lab=up_seen}
N 860 2460 920 2460 {lab=vdd}
C {lab_pin.sym} 920 2460 0 1 {name=l168 lab=vdd}
C {asap7/nmos_lvt.sym} 1120 2460 0 0 {name=NAH2a nfin=1}
N 1100 2460 1080 2460 {lab=ref}
C {lab_pin.sym} 1080 2460 0 0 {name=l169 lab=ref}
N 1140 2430 1140 2410 {lab=up_seen_b}
C {lab_pin.sym} 1140 2410 0 1 {name=l170 lab=up_seen_b}
N 1140 2490 1140 2510 {lab=h2_up}
C {lab_pin.sym} 1140 2510 0 1 {name=l171 lab=h2_up}
N 1140 2460 1200 2460 {lab=vss}
C {lab_pin.sym} 1200 2460 0 1 {name=l172 lab=vss}
C {asap7/nmos_lvt.sym} 1400 2460 0 0 {name=NAH2b nfin=1}
N 1380 2460 1360 2460 {lab=up_seen}
C {lab_pin.sym} 1360 2460 0 0 {name=l173 lab=up_seen}
N 1420 2430 1420 2410 {lab=h2_up}
C {lab_pin.sym} 1420 2410 0 1 {name=l174 lab=h2_up}
N 1420 2490 1420 2510 {lab=vss}
C {lab_pin.sym} 1420 2510 0 1 {name=l175 lab=vss}
N 1420 2460 1480 2460 {lab=vss}
C {lab_pin.sym} 1480 2460 0 1 {name=l176 lab=vss}
C {asap7/pmos_lvt.sym} 1680 2460 0 0 {name=NAH2pa nfin=1}
N 1660 2460 1640 2460 {lab=ref}
C {lab_pin.sym} 1640 2460 0 0 {name=l177 lab=ref}
N 1700 2430 1700 2410 {lab=vdd}
C {lab_pin.sym} 1700 2410 0 1 {name=l178 lab=vdd}
N 1700 2490 1700 2510 {lab=up_seen_b}
C {lab_pin.sym} 1700 2510 0 1 {name=l179 lab=up_seen_b}
N 1700 2460 1760 2460 {lab=vdd}
C {lab_pin.sym} 1760 2460 0 1 {name=l180 lab=vdd}
C {asap7/pmos_lvt.sym} 1960 2460 0 0 {name=NAH2pb nfin=1}
N 1940 2460 1920 2460 {lab=up_seen}
C {lab_pin.sym} 1920 2460 0 0 {name=l181 lab=up_seen}
N 1980 2430 1980 2410 {lab=vdd}
C {lab_pin.sym} 1980 2410 0 1 {name=l182 lab=vdd}
N 1980 2490 1980 2510 {lab=up_seen_b}
C {lab_pin.sym} 1980 2510 0 1 {name=l183 lab=up_seen_b}
N 1980 2460 2040 2460 {lab=vdd}
C {lab_pin.sym} 2040 2460 0 1 {name=l184 lab=vdd}
T {up sampling delay} -80 2660 0 0 0.3 0.3 {}
C {asap7/nmos_lvt.sym} 0 2790 0 0 {name=NA2 nfin=1}
N -20 2790 -40 2790 {lab=up_seen}
C {lab_pin.sym} -40 2790 0 0 {name=l185 lab=up_seen}
N 20 2760 20 2740 {lab=up_late_1}
C {lab_pin.sym} 20 2740 0 1 {name=l186 lab=up_late_1}
N 20 2820 20 2840 {lab=vss}
C {lab_pin.sym} 20 2840 0 1 {name=l187 lab=vss}
N 20 2790 80 2790 {lab=vss}
C {lab_pin.sym} 80 2790 0 1 {name=l188 lab=vss}
T {nfin 1 into 13-fin gate loads: sets the window, little wire share} 70 2700 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 280 2790 0 0 {name=NA2p nfin=1}
N 260 2790 240 2790 {lab=up_seen}
C {lab_pin.sym} 240 2790 0 0 {name=l189 lab=up_seen}
N 300 2760 300 2740 {lab=vdd}
C {lab_pin.sym} 300 2740 0 1 {name=l190 lab=vdd}
N 300 2820 300 2840 {lab=up_late_1}
C {lab_pin.sym} 300 2840 0 1 {name=l191 lab=up_late_1}
N 300 2790 360 2790 {lab=vdd}
C {lab_pin.sym} 360 2790 0 1 {name=l192 lab=vdd}
C {asap7/nmos_lvt.sym} 560 2790 0 0 {name=NA2c nfin=13}
N 540 2790 520 2790 {lab=up_late_1}
C {lab_pin.sym} 520 2790 0 0 {name=l193 lab=up_late_1}
N 580 2760 580 2740 {lab=vss}
C {lab_pin.sym} 580 2740 0 1 {name=l194 lab=vss}
N 580 2820 580 2840 {lab=vss}
C {lab_pin.sym} 580 2840 0 1 {name=l195 lab=vss}
N 580 2790 640 2790 {lab=vss}
C {lab_pin.sym} 640 2790 0 1 {name=l196 lab=vss}
T {gate loads, no c_scale spread} 630 2700 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 840 2790 0 0 {name=NA2cp nfin=13}
N 820 2790 800 2790 {lab=up_late_1}
C {lab_pin.sym} 800 2790 0 0 {name=l197 lab=up_late_1}
N 860 2760 860 2740 {lab=vdd}
C {lab_pin.sym} 860 2740 0 1 {name=l198 lab=vdd}
N 860 2820 860 2840 {lab=vdd}
C {lab_pin.sym} 860 2840 0 1 {name=l199 lab=vdd}
N 860 2790 920 2790 {lab=vdd}
C {lab_pin.sym} 920 2790 0 1 {name=l200 lab=vdd}
C {asap7/nmos_lvt.sym} 1120 2790 0 0 {name=NA3 nfin=1}
N 1100 2790 1080 2790 {lab=up_late_1}
C {lab_pin.sym} 1080 2790 0 0 {name=l201 lab=up_late_1}
N 1140 2760 1140 2740 {lab=up_late_2}
C {lab_pin.sym} 1140 2740 0 1 {name=l202 lab=up_late_2}
N 1140 2820 1140 2840 {lab=vss}
C {lab_pin.sym} 1140 2840 0 1 {name=l203 lab=vss}
N 1140 2790 1200 2790 {lab=vss}
C {lab_pin.sym} 1200 2790 0 1 {name=l204 lab=vss}
C {asap7/pmos_lvt.sym} 1400 2790 0 0 {name=NA3p nfin=1}
N 1380 2790 1360 2790 {lab=up_late_1}
C {lab_pin.sym} 1360 2790 0 0 {name=l205 lab=up_late_1}
N 1420 2760 1420 2740 {lab=vdd}
C {lab_pin.sym} 1420 2740 0 1 {name=l206 lab=vdd}
N 1420 2820 1420 2840 {lab=up_late_2}
C {lab_pin.sym} 1420 2840 0 1 {name=l207 lab=up_late_2}
N 1420 2790 1480 2790 {lab=vdd}
C {lab_pin.sym} 1480 2790 0 1 {name=l208 lab=vdd}
C {asap7/nmos_lvt.sym} 1680 2790 0 0 {name=NA3c nfin=13}
N 1660 2790 1640 2790 {lab=up_late_2}
C {lab_pin.sym} 1640 2790 0 0 {name=l209 lab=up_late_2}
N 1700 2760 1700 2740 {lab=vss}
C {lab_pin.sym} 1700 2740 0 1 {name=l210 lab=vss}
N 1700 2820 1700 2840 {lab=vss}
C {lab_pin.sym} 1700 2840 0 1 {name=l211 lab=vss}
N 1700 2790 1760 2790 {lab=vss}
C {lab_pin.sym} 1760 2790 0 1 {name=l212 lab=vss}
C {asap7/pmos_lvt.sym} 1960 2790 0 0 {name=NA3cp nfin=13}
N 1940 2790 1920 2790 {lab=up_late_2}
C {lab_pin.sym} 1920 2790 0 0 {name=l213 lab=up_late_2}
N 1980 2760 1980 2740 {lab=vdd}
C {lab_pin.sym} 1980 2740 0 1 {name=l214 lab=vdd}
N 1980 2820 1980 2840 {lab=vdd}
C {lab_pin.sym} 1980 2840 0 1 {name=l215 lab=vdd}
N 1980 2790 2040 2790 {lab=vdd}
C {lab_pin.sym} 2040 2790 0 1 {name=l216 lab=vdd}
T {up sampler} -80 2990 0 0 0.3 0.3 {}
C {asap7/nmos_lvt.sym} 0 3120 0 0 {name=NF1 nfin=1}
N -20 3120 -40 3120 {lab=up_late_2}
C {lab_pin.sym} -40 3120 0 0 {name=l217 lab=up_late_2}
N 20 3090 20 3070 {lab=up_ck_b}
C {lab_pin.sym} 20 3070 0 1 {name=l218 lab=up_ck_b}
N 20 3150 20 3170 {lab=vss}
C {lab_pin.sym} 20 3170 0 1 {name=l219 lab=vss}
N 20 3120 80 3120 {lab=vss}
C {lab_pin.sym} 80 3120 0 1 {name=l220 lab=vss}
T {clock buffers, part of the window} 70 3030 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 280 3120 0 0 {name=NF1p nfin=1}
N 260 3120 240 3120 {lab=up_late_2}
C {lab_pin.sym} 240 3120 0 0 {name=l221 lab=up_late_2}
N 300 3090 300 3070 {lab=vdd}
C {lab_pin.sym} 300 3070 0 1 {name=l222 lab=vdd}
N 300 3150 300 3170 {lab=up_ck_b}
C {lab_pin.sym} 300 3170 0 1 {name=l223 lab=up_ck_b}
N 300 3120 360 3120 {lab=vdd}
C {lab_pin.sym} 360 3120 0 1 {name=l224 lab=vdd}
C {asap7/nmos_lvt.sym} 560 3120 0 0 {name=NF2 nfin=1}
N 540 3120 520 3120 {lab=up_ck_b}
C {lab_pin.sym} 520 3120 0 0 {name=l225 lab=up_ck_b}
N 580 3090 580 3070 {lab=up_ck}
C {lab_pin.sym} 580 3070 0 1 {name=l226 lab=up_ck}
N 580 3150 580 3170 {lab=vss}
C {lab_pin.sym} 580 3170 0 1 {name=l227 lab=vss}
N 580 3120 640 3120 {lab=vss}
C {lab_pin.sym} 640 3120 0 1 {name=l228 lab=vss}
C {asap7/pmos_lvt.sym} 840 3120 0 0 {name=NF2p nfin=1}
N 820 3120 800 3120 {lab=up_ck_b}
C {lab_pin.sym} 800 3120 0 0 {name=l229 lab=up_ck_b}
N 860 3090 860 3070 {lab=vdd}
C {lab_pin.sym} 860 3070 0 1 {name=l230 lab=vdd}
N 860 3150 860 3170 {lab=up_ck}
C {lab_pin.sym} 860 3170 0 1 {name=l231 lab=up_ck}
N 860 3120 920 3120 {lab=vdd}
C {lab_pin.sym} 920 3120 0 1 {name=l232 lab=vdd}
C {asap7/nmos_lvt.sym} 1120 3120 0 0 {name=NF3 nfin=1}
N 1100 3120 1080 3120 {lab=up_ck_b}
C {lab_pin.sym} 1080 3120 0 0 {name=l233 lab=up_ck_b}
N 1140 3090 1140 3070 {lab=up_m}
C {lab_pin.sym} 1140 3070 0 1 {name=l234 lab=up_m}
N 1140 3150 1140 3170 {lab=up_only}
C {lab_pin.sym} 1140 3170 0 1 {name=l235 lab=up_only}
N 1140 3120 1200 3120 {lab=vss}
C {lab_pin.sym} 1200 3120 0 1 {name=l236 lab=vss}
T {dynamic master: no feedback to fight a late data edge, holds only while the clock is high} 1190 3030 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 1400 3120 0 0 {name=NF3p nfin=1}
N 1380 3120 1360 3120 {lab=up_ck}
C {lab_pin.sym} 1360 3120 0 0 {name=l237 lab=up_ck}
N 1420 3090 1420 3070 {lab=up_only}
C {lab_pin.sym} 1420 3070 0 1 {name=l238 lab=up_only}
N 1420 3150 1420 3170 {lab=up_m}
C {lab_pin.sym} 1420 3170 0 1 {name=l239 lab=up_m}
N 1420 3120 1480 3120 {lab=vdd}
C {lab_pin.sym} 1480 3120 0 1 {name=l240 lab=vdd}
C {asap7/nmos_lvt.sym} 1680 3120 0 0 {name=NF4 nfin=1}
N 1660 3120 1640 3120 {lab=up_m}
C {lab_pin.sym} 1640 3120 0 0 {name=l241 lab=up_m}
N 1700 3090 1700 3070 {lab=up_m_b}
C {lab_pin.sym} 1700 3070 0 1 {name=l242 lab=up_m_b}
N 1700 3150 1700 3170 {lab=vss}
C {lab_pin.sym} 1700 3170 0 1 {name=l243 lab=vss}
N 1700 3120 1760 3120 {lab=vss}
C {lab_pin.sym} 1760 3120 0 1 {name=l244 lab=vss}
C {asap7/pmos_lvt.sym} 1960 3120 0 0 {name=NF4p nfin=1}
N 1940 3120 1920 3120 {lab=up_m}
C {lab_pin.sym} 1920 3120 0 0 {name=l245 lab=up_m}
N 1980 3090 1980 3070 {lab=vdd}
C {lab_pin.sym} 1980 3070 0 1 {name=l246 lab=vdd}
N 1980 3150 1980 3170 {lab=up_m_b}
C {lab_pin.sym} 1980 3170 0 1 {name=l247 lab=up_m_b}
N 1980 3120 2040 3120 {lab=vdd}
C {lab_pin.sym} 2040 3120 0 1 {name=l248 lab=vdd}
C {asap7/nmos_lvt.sym} 2240 3120 0 0 {name=NF7 nfin=1}
N 2220 3120 2200 3120 {lab=up_ck}
C {lab_pin.sym} 2200 3120 0 0 {name=l249 lab=up_ck}
N 2260 3090 2260 3070 {lab=up_s}
C {lab_pin.sym} 2260 3070 0 1 {name=l250 lab=up_s}
N 2260 3150 2260 3170 {lab=up_m_b}
C {lab_pin.sym} 2260 3170 0 1 {name=l251 lab=up_m_b}
N 2260 3120 2320 3120 {lab=vss}
C {lab_pin.sym} 2320 3120 0 1 {name=l252 lab=vss}
T {static slave keeps the verdict for the whole cycle} 2310 3030 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 2520 3120 0 0 {name=NF7p nfin=1}
N 2500 3120 2480 3120 {lab=up_ck_b}
C {lab_pin.sym} 2480 3120 0 0 {name=l253 lab=up_ck_b}
N 2540 3090 2540 3070 {lab=up_m_b}
C {lab_pin.sym} 2540 3070 0 1 {name=l254 lab=up_m_b}
N 2540 3150 2540 3170 {lab=up_s}
C {lab_pin.sym} 2540 3170 0 1 {name=l255 lab=up_s}
N 2540 3120 2600 3120 {lab=vdd}
C {lab_pin.sym} 2600 3120 0 1 {name=l256 lab=vdd}
C {asap7/nmos_lvt.sym} 2800 3120 0 0 {name=NF8 nfin=1}
N 2780 3120 2760 3120 {lab=up_s}
C {lab_pin.sym} 2760 3120 0 0 {name=l257 lab=up_s}
N 2820 3090 2820 3070 {lab=wide_up}
C {lab_pin.sym} 2820 3070 0 1 {name=l258 lab=wide_up}
N 2820 3150 2820 3170 {lab=vss}
C {lab_pin.sym} 2820 3170 0 1 {name=l259 lab=vss}
N 2820 3120 2880 3120 {lab=vss}
C {lab_pin.sym} 2880 3120 0 1 {name=l260 lab=vss}
C {asap7/pmos_lvt.sym} 3080 3120 0 0 {name=NF8p nfin=1}
N 3060 3120 3040 3120 {lab=up_s}
C {lab_pin.sym} 3040 3120 0 0 {name=l261 lab=up_s}
N 3100 3090 3100 3070 {lab=vdd}
C {lab_pin.sym} 3100 3070 0 1 {name=l262 lab=vdd}
N 3100 3150 3100 3170 {lab=wide_up}
C {lab_pin.sym} 3100 3170 0 1 {name=l263 lab=wide_up}
N 3100 3120 3160 3120 {lab=vdd}
C {lab_pin.sym} 3160 3120 0 1 {name=l264 lab=vdd}
C {asap7/nmos_lvt.sym} 3360 3120 0 0 {name=NF9 nfin=1}
N 3340 3120 3320 3120 {lab=wide_up}
C {lab_pin.sym} 3320 3120 0 0 {name=l265 lab=wide_up}
N 3380 3090 3380 3070 {lab=up_s_hold}
C {lab_pin.sym} 3380 3070 0 1 {name=l266 lab=up_s_hold}
N 3380 3150 3380 3170 {lab=vss}
C {lab_pin.sym} 3380 3170 0 1 {name=l267 lab=vss}
N 3380 3120 3440 3120 {lab=vss}
C {lab_pin.sym} 3440 3120 0 1 {name=l268 lab=vss}
C {asap7/pmos_lvt.sym} 3640 3120 0 0 {name=NF9p nfin=1}
N 3620 3120 3600 3120 {lab=wide_up}
C {lab_pin.sym} 3600 3120 0 0 {name=l269 lab=wide_up}
N 3660 3090 3660 3070 {lab=vdd}
C {lab_pin.sym} 3660 3070 0 1 {name=l270 lab=vdd}
N 3660 3150 3660 3170 {lab=up_s_hold}
C {lab_pin.sym} 3660 3170 0 1 {name=l271 lab=up_s_hold}
N 3660 3120 3720 3120 {lab=vdd}
C {lab_pin.sym} 3720 3120 0 1 {name=l272 lab=vdd}
C {asap7/nmos_lvt.sym} 3920 3120 0 0 {name=NF10 nfin=1}
N 3900 3120 3880 3120 {lab=up_ck_b}
C {lab_pin.sym} 3880 3120 0 0 {name=l273 lab=up_ck_b}
N 3940 3090 3940 3070 {lab=up_s}
C {lab_pin.sym} 3940 3070 0 1 {name=l274 lab=up_s}
N 3940 3150 3940 3170 {lab=up_s_hold}
C {lab_pin.sym} 3940 3170 0 1 {name=l275 lab=up_s_hold}
N 3940 3120 4000 3120 {lab=vss}
C {lab_pin.sym} 4000 3120 0 1 {name=l276 lab=vss}
C {asap7/pmos_lvt.sym} 4200 3120 0 0 {name=NF10p nfin=1}
N 4180 3120 4160 3120 {lab=up_ck}
C {lab_pin.sym} 4160 3120 0 0 {name=l277 lab=up_ck}
N 4220 3090 4220 3070 {lab=up_s_hold}
C {lab_pin.sym} 4220 3070 0 1 {name=l278 lab=up_s_hold}
N 4220 3150 4220 3170 {lab=up_s}
C {lab_pin.sym} 4220 3170 0 1 {name=l279 lab=up_s}
N 4220 3120 4280 3120 {lab=vdd}
C {lab_pin.sym} 4280 3120 0 1 {name=l280 lab=vdd}
T {dn and not up} -80 3320 0 0 0.3 0.3 {}
C {asap7/nmos_lvt.sym} 0 3450 0 0 {name=NB1a nfin=1}
N -20 3450 -40 3450 {lab=q_b_dn}
C {lab_pin.sym} -40 3450 0 0 {name=l281 lab=q_b_dn}
N 20 3420 20 3400 {lab=dn_only}
C {lab_pin.sym} 20 3400 0 1 {name=l282 lab=dn_only}
N 20 3480 20 3500 {lab=vss}
C {lab_pin.sym} 20 3500 0 1 {name=l283 lab=vss}
N 20 3450 80 3450 {lab=vss}
C {lab_pin.sym} 80 3450 0 1 {name=l284 lab=vss}
T {as NA1a} 70 3360 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 280 3450 0 0 {name=NB1b nfin=1}
N 260 3450 240 3450 {lab=q_up}
C {lab_pin.sym} 240 3450 0 0 {name=l285 lab=q_up}
N 300 3420 300 3400 {lab=dn_only}
C {lab_pin.sym} 300 3400 0 1 {name=l286 lab=dn_only}
N 300 3480 300 3500 {lab=vss}
C {lab_pin.sym} 300 3500 0 1 {name=l287 lab=vss}
N 300 3450 360 3450 {lab=vss}
C {lab_pin.sym} 360 3450 0 1 {name=l288 lab=vss}
C {asap7/pmos_lvt.sym} 560 3450 0 0 {name=NB1pa nfin=2}
N 540 3450 520 3450 {lab=q_b_dn}
C {lab_pin.sym} 520 3450 0 0 {name=l289 lab=q_b_dn}
N 580 3420 580 3400 {lab=vdd}
C {lab_pin.sym} 580 3400 0 1 {name=l290 lab=vdd}
N 580 3480 580 3500 {lab=o_stack_dn}
C {lab_pin.sym} 580 3500 0 1 {name=l291 lab=o_stack_dn}
N 580 3450 640 3450 {lab=vdd}
C {lab_pin.sym} 640 3450 0 1 {name=l292 lab=vdd}
C {asap7/pmos_lvt.sym} 840 3450 0 0 {name=NB1pb nfin=2}
N 820 3450 800 3450 {lab=q_up}
C {lab_pin.sym} 800 3450 0 0 {name=l293 lab=q_up}
N 860 3420 860 3400 {lab=o_stack_dn}
C {lab_pin.sym} 860 3400 0 1 {name=l294 lab=o_stack_dn}
N 860 3480 860 3500 {lab=dn_only}
C {lab_pin.sym} 860 3500 0 1 {name=l295 lab=dn_only}
N 860 3450 920 3450 {lab=vdd}
C {lab_pin.sym} 920 3450 0 1 {name=l296 lab=vdd}
T {dn edge hold} -80 3650 0 0 0.3 0.3 {}
C {asap7/nmos_lvt.sym} 0 3780 0 0 {name=NBH1a nfin=1}
N -20 3780 -40 3780 {lab=q_b_dn}
C {lab_pin.sym} -40 3780 0 0 {name=l297 lab=q_b_dn}
N 20 3750 20 3730 {lab=dn_seen}
C {lab_pin.sym} 20 3730 0 1 {name=l298 lab=dn_seen}
N 20 3810 20 3830 {lab=h1_dn}
C {lab_pin.sym} 20 3830 0 1 {name=l299 lab=h1_dn}
N 20 3780 80 3780 {lab=vss}
C {lab_pin.sym} 80 3780 0 1 {name=l300 lab=vss}
T {as NAH1a} 70 3690 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 280 3780 0 0 {name=NBH1b nfin=1}
N 260 3780 240 3780 {lab=dn_seen_b}
C {lab_pin.sym} 240 3780 0 0 {name=l301 lab=dn_seen_b}
N 300 3750 300 3730 {lab=h1_dn}
C {lab_pin.sym} 300 3730 0 1 {name=l302 lab=h1_dn}
N 300 3810 300 3830 {lab=vss}
C {lab_pin.sym} 300 3830 0 1 {name=l303 lab=vss}
N 300 3780 360 3780 {lab=vss}
C {lab_pin.sym} 360 3780 0 1 {name=l304 lab=vss}
C {asap7/pmos_lvt.sym} 560 3780 0 0 {name=NBH1pa nfin=1}
N 540 3780 520 3780 {lab=q_b_dn}
C {lab_pin.sym} 520 3780 0 0 {name=l305 lab=q_b_dn}
N 580 3750 580 3730 {lab=vdd}
C {lab_pin.sym} 580 3730 0 1 {name=l306 lab=vdd}
N 580 3810 580 3830 {lab=dn_seen}
C {lab_pin.sym} 580 3830 0 1 {name=l307 lab=dn_seen}
N 580 3780 640 3780 {lab=vdd}
C {lab_pin.sym} 640 3780 0 1 {name=l308 lab=vdd}
C {asap7/pmos_lvt.sym} 840 3780 0 0 {name=NBH1pb nfin=1}
N 820 3780 800 3780 {lab=dn_seen_b}
C {lab_pin.sym} 800 3780 0 0 {name=l309 lab=dn_seen_b}
N 860 3750 860 3730 {lab=vdd}
C {lab_pin.sym} 860 3730 0 1 {name=l310 lab=vdd}
N 860 3810 860 3830 {lab=dn_seen}
C {lab_pin.sym} 860 3830 0 1 {name=l311 lab=dn_seen}
N 860 3780 920 3780 {lab=vdd}
C {lab_pin.sym} 920 3780 0 1 {name=l312 lab=vdd}
C {asap7/nmos_lvt.sym} 1120 3780 0 0 {name=NBH2a nfin=1}
N 1100 3780 1080 3780 {lab=div}
C {lab_pin.sym} 1080 3780 0 0 {name=l313 lab=div}
N 1140 3750 1140 3730 {lab=dn_seen_b}
C {lab_pin.sym} 1140 3730 0 1 {name=l314 lab=dn_seen_b}
N 1140 3810 1140 3830 {lab=h2_dn}
C {lab_pin.sym} 1140 3830 0 1 {name=l315 lab=h2_dn}
N 1140 3780 1200 3780 {lab=vss}
C {lab_pin.sym} 1200 3780 0 1 {name=l316 lab=vss}
C {asap7/nmos_lvt.sym} 1400 3780 0 0 {name=NBH2b nfin=1}
N 1380 3780 1360 3780 {lab=dn_seen}
C {lab_pin.sym} 1360 3780 0 0 {name=l317 lab=dn_seen}
N 1420 3750 1420 3730 {lab=h2_dn}
C {lab_pin.sym} 1420 3730 0 1 {name=l318 lab=h2_dn}
N 1420 3810 1420 3830 {lab=vss}
C {lab_pin.sym} 1420 3830 0 1 {name=l319 lab=vss}
N 1420 3780 1480 3780 {lab=vss}
C {lab_pin.sym} 1480 3780 0 1 {name=l320 lab=vss}
C {asap7/pmos_lvt.sym} 1680 3780 0 0 {name=NBH2pa nfin=1}
N 1660 3780 1640 3780 {lab=div}
C {lab_pin.sym} 1640 3780 0 0 {name=l321 lab=div}
N 1700 3750 1700 3730 {lab=vdd}
C {lab_pin.sym} 1700 3730 0 1 {name=l322 lab=vdd}
N 1700 3810 1700 3830 {lab=dn_seen_b}
C {lab_pin.sym} 1700 3830 0 1 {name=l323 lab=dn_seen_b}
N 1700 3780 1760 3780 {lab=vdd}
C {lab_pin.sym} 1760 3780 0 1 {name=l324 lab=vdd}
C {asap7/pmos_lvt.sym} 1960 3780 0 0 {name=NBH2pb nfin=1}
N 1940 3780 1920 3780 {lab=dn_seen}
C {lab_pin.sym} 1920 3780 0 0 {name=l325 lab=dn_seen}
N 1980 3750 1980 3730 {lab=vdd}
C {lab_pin.sym} 1980 3730 0 1 {name=l326 lab=vdd}
N 1980 3810 1980 3830 {lab=dn_seen_b}
C {lab_pin.sym} 1980 3830 0 1 {name=l327 lab=dn_seen_b}
N 1980 3780 2040 3780 {lab=vdd}
C {lab_pin.sym} 2040 3780 0 1 {name=l328 lab=vdd}
T {dn sampling delay} -80 3980 0 0 0.3 0.3 {}
C {asap7/nmos_lvt.sym} 0 4110 0 0 {name=NB2 nfin=1}
N -20 4110 -40 4110 {lab=dn_seen}
C {lab_pin.sym} -40 4110 0 0 {name=l329 lab=dn_seen}
N 20 4080 20 4060 {lab=dn_late_1}
C {lab_pin.sym} 20 4060 0 1 {name=l330 lab=dn_late_1}
N 20 4140 20 4160 {lab=vss}
C {lab_pin.sym} 20 4160 0 1 {name=l331 lab=vss}
N 20 4110 80 4110 {lab=vss}
C {lab_pin.sym} 80 4110 0 1 {name=l332 lab=vss}
T {as NA2} 70 4020 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 280 4110 0 0 {name=NB2p nfin=1}
N 260 4110 240 4110 {lab=dn_seen}
C {lab_pin.sym} 240 4110 0 0 {name=l333 lab=dn_seen}
N 300 4080 300 4060 {lab=vdd}
C {lab_pin.sym} 300 4060 0 1 {name=l334 lab=vdd}
N 300 4140 300 4160 {lab=dn_late_1}
C {lab_pin.sym} 300 4160 0 1 {name=l335 lab=dn_late_1}
N 300 4110 360 4110 {lab=vdd}
C {lab_pin.sym} 360 4110 0 1 {name=l336 lab=vdd}
C {asap7/nmos_lvt.sym} 560 4110 0 0 {name=NB2c nfin=13}
N 540 4110 520 4110 {lab=dn_late_1}
C {lab_pin.sym} 520 4110 0 0 {name=l337 lab=dn_late_1}
N 580 4080 580 4060 {lab=vss}
C {lab_pin.sym} 580 4060 0 1 {name=l338 lab=vss}
N 580 4140 580 4160 {lab=vss}
C {lab_pin.sym} 580 4160 0 1 {name=l339 lab=vss}
N 580 4110 640 4110 {lab=vss}
C {lab_pin.sym} 640 4110 0 1 {name=l340 lab=vss}
T {as NA2c} 630 4020 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 840 4110 0 0 {name=NB2cp nfin=13}
N 820 4110 800 4110 {lab=dn_late_1}
C {lab_pin.sym} 800 4110 0 0 {name=l341 lab=dn_late_1}
N 860 4080 860 4060 {lab=vdd}
C {lab_pin.sym} 860 4060 0 1 {name=l342 lab=vdd}
N 860 4140 860 4160 {lab=vdd}
C {lab_pin.sym} 860 4160 0 1 {name=l343 lab=vdd}
N 860 4110 920 4110 {lab=vdd}
C {lab_pin.sym} 920 4110 0 1 {name=l344 lab=vdd}
C {asap7/nmos_lvt.sym} 1120 4110 0 0 {name=NB3 nfin=1}
N 1100 4110 1080 4110 {lab=dn_late_1}
C {lab_pin.sym} 1080 4110 0 0 {name=l345 lab=dn_late_1}
N 1140 4080 1140 4060 {lab=dn_late_2}
C {lab_pin.sym} 1140 4060 0 1 {name=l346 lab=dn_late_2}
N 1140 4140 1140 4160 {lab=vss}
C {lab_pin.sym} 1140 4160 0 1 {name=l347 lab=vss}
N 1140 4110 1200 4110 {lab=vss}
C {lab_pin.sym} 1200 4110 0 1 {name=l348 lab=vss}
C {asap7/pmos_lvt.sym} 1400 4110 0 0 {name=NB3p nfin=1}
N 1380 4110 1360 4110 {lab=dn_late_1}
C {lab_pin.sym} 1360 4110 0 0 {name=l349 lab=dn_late_1}
N 1420 4080 1420 4060 {lab=vdd}
C {lab_pin.sym} 1420 4060 0 1 {name=l350 lab=vdd}
N 1420 4140 1420 4160 {lab=dn_late_2}
C {lab_pin.sym} 1420 4160 0 1 {name=l351 lab=dn_late_2}
N 1420 4110 1480 4110 {lab=vdd}
C {lab_pin.sym} 1480 4110 0 1 {name=l352 lab=vdd}
C {asap7/nmos_lvt.sym} 1680 4110 0 0 {name=NB3c nfin=13}
N 1660 4110 1640 4110 {lab=dn_late_2}
C {lab_pin.sym} 1640 4110 0 0 {name=l353 lab=dn_late_2}
N 1700 4080 1700 4060 {lab=vss}
C {lab_pin.sym} 1700 4060 0 1 {name=l354 lab=vss}
N 1700 4140 1700 4160 {lab=vss}
C {lab_pin.sym} 1700 4160 0 1 {name=l355 lab=vss}
N 1700 4110 1760 4110 {lab=vss}
C {lab_pin.sym} 1760 4110 0 1 {name=l356 lab=vss}
C {asap7/pmos_lvt.sym} 1960 4110 0 0 {name=NB3cp nfin=13}
N 1940 4110 1920 4110 {lab=dn_late_2}
C {lab_pin.sym} 1920 4110 0 0 {name=l357 lab=dn_late_2}
N 1980 4080 1980 4060 {lab=vdd}
C {lab_pin.sym} 1980 4060 0 1 {name=l358 lab=vdd}
N 1980 4140 1980 4160 {lab=vdd}
C {lab_pin.sym} 1980 4160 0 1 {name=l359 lab=vdd}
N 1980 4110 2040 4110 {lab=vdd}
C {lab_pin.sym} 2040 4110 0 1 {name=l360 lab=vdd}
T {dn sampler} -80 4310 0 0 0.3 0.3 {}
C {asap7/nmos_lvt.sym} 0 4440 0 0 {name=NG1 nfin=1}
N -20 4440 -40 4440 {lab=dn_late_2}
C {lab_pin.sym} -40 4440 0 0 {name=l361 lab=dn_late_2}
N 20 4410 20 4390 {lab=dn_ck_b}
C {lab_pin.sym} 20 4390 0 1 {name=l362 lab=dn_ck_b}
N 20 4470 20 4490 {lab=vss}
C {lab_pin.sym} 20 4490 0 1 {name=l363 lab=vss}
N 20 4440 80 4440 {lab=vss}
C {lab_pin.sym} 80 4440 0 1 {name=l364 lab=vss}
T {as NF1} 70 4350 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 280 4440 0 0 {name=NG1p nfin=1}
N 260 4440 240 4440 {lab=dn_late_2}
C {lab_pin.sym} 240 4440 0 0 {name=l365 lab=dn_late_2}
N 300 4410 300 4390 {lab=vdd}
C {lab_pin.sym} 300 4390 0 1 {name=l366 lab=vdd}
N 300 4470 300 4490 {lab=dn_ck_b}
C {lab_pin.sym} 300 4490 0 1 {name=l367 lab=dn_ck_b}
N 300 4440 360 4440 {lab=vdd}
C {lab_pin.sym} 360 4440 0 1 {name=l368 lab=vdd}
C {asap7/nmos_lvt.sym} 560 4440 0 0 {name=NG2 nfin=1}
N 540 4440 520 4440 {lab=dn_ck_b}
C {lab_pin.sym} 520 4440 0 0 {name=l369 lab=dn_ck_b}
N 580 4410 580 4390 {lab=dn_ck}
C {lab_pin.sym} 580 4390 0 1 {name=l370 lab=dn_ck}
N 580 4470 580 4490 {lab=vss}
C {lab_pin.sym} 580 4490 0 1 {name=l371 lab=vss}
N 580 4440 640 4440 {lab=vss}
C {lab_pin.sym} 640 4440 0 1 {name=l372 lab=vss}
C {asap7/pmos_lvt.sym} 840 4440 0 0 {name=NG2p nfin=1}
N 820 4440 800 4440 {lab=dn_ck_b}
C {lab_pin.sym} 800 4440 0 0 {name=l373 lab=dn_ck_b}
N 860 4410 860 4390 {lab=vdd}
C {lab_pin.sym} 860 4390 0 1 {name=l374 lab=vdd}
N 860 4470 860 4490 {lab=dn_ck}
C {lab_pin.sym} 860 4490 0 1 {name=l375 lab=dn_ck}
N 860 4440 920 4440 {lab=vdd}
C {lab_pin.sym} 920 4440 0 1 {name=l376 lab=vdd}
C {asap7/nmos_lvt.sym} 1120 4440 0 0 {name=NG3 nfin=1}
N 1100 4440 1080 4440 {lab=dn_ck_b}
C {lab_pin.sym} 1080 4440 0 0 {name=l377 lab=dn_ck_b}
N 1140 4410 1140 4390 {lab=dn_m}
C {lab_pin.sym} 1140 4390 0 1 {name=l378 lab=dn_m}
N 1140 4470 1140 4490 {lab=dn_only}
C {lab_pin.sym} 1140 4490 0 1 {name=l379 lab=dn_only}
N 1140 4440 1200 4440 {lab=vss}
C {lab_pin.sym} 1200 4440 0 1 {name=l380 lab=vss}
T {as NF3} 1190 4350 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 1400 4440 0 0 {name=NG3p nfin=1}
N 1380 4440 1360 4440 {lab=dn_ck}
C {lab_pin.sym} 1360 4440 0 0 {name=l381 lab=dn_ck}
N 1420 4410 1420 4390 {lab=dn_only}
C {lab_pin.sym} 1420 4390 0 1 {name=l382 lab=dn_only}
N 1420 4470 1420 4490 {lab=dn_m}
C {lab_pin.sym} 1420 4490 0 1 {name=l383 lab=dn_m}
N 1420 4440 1480 4440 {lab=vdd}
C {lab_pin.sym} 1480 4440 0 1 {name=l384 lab=vdd}
C {asap7/nmos_lvt.sym} 1680 4440 0 0 {name=NG4 nfin=1}
N 1660 4440 1640 4440 {lab=dn_m}
C {lab_pin.sym} 1640 4440 0 0 {name=l385 lab=dn_m}
N 1700 4410 1700 4390 {lab=dn_m_b}
C {lab_pin.sym} 1700 4390 0 1 {name=l386 lab=dn_m_b}
N 1700 4470 1700 4490 {lab=vss}
C {lab_pin.sym} 1700 4490 0 1 {name=l387 lab=vss}
N 1700 4440 1760 4440 {lab=vss}
C {lab_pin.sym} 1760 4440 0 1 {name=l388 lab=vss}
C {asap7/pmos_lvt.sym} 1960 4440 0 0 {name=NG4p nfin=1}
N 1940 4440 1920 4440 {lab=dn_m}
C {lab_pin.sym} 1920 4440 0 0 {name=l389 lab=dn_m}
N 1980 4410 1980 4390 {lab=vdd}
C {lab_pin.sym} 1980 4390 0 1 {name=l390 lab=vdd}
N 1980 4470 1980 4490 {lab=dn_m_b}
C {lab_pin.sym} 1980 4490 0 1 {name=l391 lab=dn_m_b}
N 1980 4440 2040 4440 {lab=vdd}
C {lab_pin.sym} 2040 4440 0 1 {name=l392 lab=vdd}
C {asap7/nmos_lvt.sym} 2240 4440 0 0 {name=NG7 nfin=1}
N 2220 4440 2200 4440 {lab=dn_ck}
C {lab_pin.sym} 2200 4440 0 0 {name=l393 lab=dn_ck}
N 2260 4410 2260 4390 {lab=dn_s}
C {lab_pin.sym} 2260 4390 0 1 {name=l394 lab=dn_s}
N 2260 4470 2260 4490 {lab=dn_m_b}
C {lab_pin.sym} 2260 4490 0 1 {name=l395 lab=dn_m_b}
N 2260 4440 2320 4440 {lab=vss}
C {lab_pin.sym} 2320 4440 0 1 {name=l396 lab=vss}
T {as NF7} 2310 4350 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 2520 4440 0 0 {name=NG7p nfin=1}
N 2500 4440 2480 4440 {lab=dn_ck_b}
C {lab_pin.sym} 2480 4440 0 0 {name=l397 lab=dn_ck_b}
N 2540 4410 2540 4390 {lab=dn_m_b}
C {lab_pin.sym} 2540 4390 0 1 {name=l398 lab=dn_m_b}
N 2540 4470 2540 4490 {lab=dn_s}
C {lab_pin.sym} 2540 4490 0 1 {name=l399 lab=dn_s}
N 2540 4440 2600 4440 {lab=vdd}
C {lab_pin.sym} 2600 4440 0 1 {name=l400 lab=vdd}
C {asap7/nmos_lvt.sym} 2800 4440 0 0 {name=NG8 nfin=1}
N 2780 4440 2760 4440 {lab=dn_s}
C {lab_pin.sym} 2760 4440 0 0 {name=l401 lab=dn_s}
N 2820 4410 2820 4390 {lab=wide_dn}
C {lab_pin.sym} 2820 4390 0 1 {name=l402 lab=wide_dn}
N 2820 4470 2820 4490 {lab=vss}
C {lab_pin.sym} 2820 4490 0 1 {name=l403 lab=vss}
N 2820 4440 2880 4440 {lab=vss}
C {lab_pin.sym} 2880 4440 0 1 {name=l404 lab=vss}
C {asap7/pmos_lvt.sym} 3080 4440 0 0 {name=NG8p nfin=1}
N 3060 4440 3040 4440 {lab=dn_s}
C {lab_pin.sym} 3040 4440 0 0 {name=l405 lab=dn_s}
N 3100 4410 3100 4390 {lab=vdd}
C {lab_pin.sym} 3100 4390 0 1 {name=l406 lab=vdd}
N 3100 4470 3100 4490 {lab=wide_dn}
C {lab_pin.sym} 3100 4490 0 1 {name=l407 lab=wide_dn}
N 3100 4440 3160 4440 {lab=vdd}
C {lab_pin.sym} 3160 4440 0 1 {name=l408 lab=vdd}
C {asap7/nmos_lvt.sym} 3360 4440 0 0 {name=NG9 nfin=1}
N 3340 4440 3320 4440 {lab=wide_dn}
C {lab_pin.sym} 3320 4440 0 0 {name=l409 lab=wide_dn}
N 3380 4410 3380 4390 {lab=dn_s_hold}
C {lab_pin.sym} 3380 4390 0 1 {name=l410 lab=dn_s_hold}
N 3380 4470 3380 4490 {lab=vss}
C {lab_pin.sym} 3380 4490 0 1 {name=l411 lab=vss}
N 3380 4440 3440 4440 {lab=vss}
C {lab_pin.sym} 3440 4440 0 1 {name=l412 lab=vss}
C {asap7/pmos_lvt.sym} 3640 4440 0 0 {name=NG9p nfin=1}
N 3620 4440 3600 4440 {lab=wide_dn}
C {lab_pin.sym} 3600 4440 0 0 {name=l413 lab=wide_dn}
N 3660 4410 3660 4390 {lab=vdd}
C {lab_pin.sym} 3660 4390 0 1 {name=l414 lab=vdd}
N 3660 4470 3660 4490 {lab=dn_s_hold}
C {lab_pin.sym} 3660 4490 0 1 {name=l415 lab=dn_s_hold}
N 3660 4440 3720 4440 {lab=vdd}
C {lab_pin.sym} 3720 4440 0 1 {name=l416 lab=vdd}
C {asap7/nmos_lvt.sym} 3920 4440 0 0 {name=NG10 nfin=1}
N 3900 4440 3880 4440 {lab=dn_ck_b}
C {lab_pin.sym} 3880 4440 0 0 {name=l417 lab=dn_ck_b}
N 3940 4410 3940 4390 {lab=dn_s}
C {lab_pin.sym} 3940 4390 0 1 {name=l418 lab=dn_s}
N 3940 4470 3940 4490 {lab=dn_s_hold}
C {lab_pin.sym} 3940 4490 0 1 {name=l419 lab=dn_s_hold}
N 3940 4440 4000 4440 {lab=vss}
C {lab_pin.sym} 4000 4440 0 1 {name=l420 lab=vss}
C {asap7/pmos_lvt.sym} 4200 4440 0 0 {name=NG10p nfin=1}
N 4180 4440 4160 4440 {lab=dn_ck}
C {lab_pin.sym} 4160 4440 0 0 {name=l421 lab=dn_ck}
N 4220 4410 4220 4390 {lab=dn_s_hold}
C {lab_pin.sym} 4220 4390 0 1 {name=l422 lab=dn_s_hold}
N 4220 4470 4220 4490 {lab=dn_s}
C {lab_pin.sym} 4220 4490 0 1 {name=l423 lab=dn_s}
N 4220 4440 4280 4440 {lab=vdd}
C {lab_pin.sym} 4280 4440 0 1 {name=l424 lab=vdd}
T {wide OR} -80 4640 0 0 0.3 0.3 {}
C {asap7/nmos_lvt.sym} 0 4770 0 0 {name=NW1a nfin=1}
N -20 4770 -40 4770 {lab=wide_up}
C {lab_pin.sym} -40 4770 0 0 {name=l425 lab=wide_up}
N 20 4740 20 4720 {lab=wide_b}
C {lab_pin.sym} 20 4720 0 1 {name=l426 lab=wide_b}
N 20 4800 20 4820 {lab=vss}
C {lab_pin.sym} 20 4820 0 1 {name=l427 lab=vss}
N 20 4770 80 4770 {lab=vss}
C {lab_pin.sym} 80 4770 0 1 {name=l428 lab=vss}
T {nfin 2 out: drives a logic input} 70 4680 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 280 4770 0 0 {name=NW1b nfin=1}
N 260 4770 240 4770 {lab=wide_dn}
C {lab_pin.sym} 240 4770 0 0 {name=l429 lab=wide_dn}
N 300 4740 300 4720 {lab=wide_b}
C {lab_pin.sym} 300 4720 0 1 {name=l430 lab=wide_b}
N 300 4800 300 4820 {lab=vss}
C {lab_pin.sym} 300 4820 0 1 {name=l431 lab=vss}
N 300 4770 360 4770 {lab=vss}
C {lab_pin.sym} 360 4770 0 1 {name=l432 lab=vss}
C {asap7/pmos_lvt.sym} 560 4770 0 0 {name=NW1pa nfin=2}
N 540 4770 520 4770 {lab=wide_up}
C {lab_pin.sym} 520 4770 0 0 {name=l433 lab=wide_up}
N 580 4740 580 4720 {lab=vdd}
C {lab_pin.sym} 580 4720 0 1 {name=l434 lab=vdd}
N 580 4800 580 4820 {lab=w1_stack}
C {lab_pin.sym} 580 4820 0 1 {name=l435 lab=w1_stack}
N 580 4770 640 4770 {lab=vdd}
C {lab_pin.sym} 640 4770 0 1 {name=l436 lab=vdd}
C {asap7/pmos_lvt.sym} 840 4770 0 0 {name=NW1pb nfin=2}
N 820 4770 800 4770 {lab=wide_dn}
C {lab_pin.sym} 800 4770 0 0 {name=l437 lab=wide_dn}
N 860 4740 860 4720 {lab=w1_stack}
C {lab_pin.sym} 860 4720 0 1 {name=l438 lab=w1_stack}
N 860 4800 860 4820 {lab=wide_b}
C {lab_pin.sym} 860 4820 0 1 {name=l439 lab=wide_b}
N 860 4770 920 4770 {lab=vdd}
C {lab_pin.sym} 920 4770 0 1 {name=l440 lab=vdd}
C {asap7/nmos_lvt.sym} 1120 4770 0 0 {name=NW2 nfin=2}
N 1100 4770 1080 4770 {lab=wide_b}
C {lab_pin.sym} 1080 4770 0 0 {name=l441 lab=wide_b}
N 1140 4740 1140 4720 {lab=wide}
C {lab_pin.sym} 1140 4720 0 1 {name=l442 lab=wide}
N 1140 4800 1140 4820 {lab=vss}
C {lab_pin.sym} 1140 4820 0 1 {name=l443 lab=vss}
N 1140 4770 1200 4770 {lab=vss}
C {lab_pin.sym} 1200 4770 0 1 {name=l444 lab=vss}
C {asap7/pmos_lvt.sym} 1400 4770 0 0 {name=NW2p nfin=2}
N 1380 4770 1360 4770 {lab=wide_b}
C {lab_pin.sym} 1360 4770 0 0 {name=l445 lab=wide_b}
N 1420 4740 1420 4720 {lab=vdd}
C {lab_pin.sym} 1420 4720 0 1 {name=l446 lab=vdd}
N 1420 4800 1420 4820 {lab=wide}
C {lab_pin.sym} 1420 4820 0 1 {name=l447 lab=wide}
N 1420 4770 1480 4770 {lab=vdd}
C {lab_pin.sym} 1480 4770 0 1 {name=l448 lab=vdd}
T {18 units: q_b_up falls with q_b_dn into its larger load, so the up switch turns on with the down switch} 1190 60 0 0 0.15 0.15 {}
T {18 units, as NU5} 1470 60 0 0 0.15 0.15 {}
T {9 units: three times ND7p} 350 390 0 0 0.15 0.15 {}
T {8 units: a fast q_b_dn fall keeps the zero-lag charge from moving with temperature and supply} 1190 720 0 0 0.15 0.15 {}
T {8 units, as ND5} 1470 720 0 0 0.15 0.15 {}
T {3 units: a sharp dn rise, so the down switch's turn-on moves less over the corners} 350 1050 0 0 0.15 0.15 {}
