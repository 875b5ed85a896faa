v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Current-steering charge pump} 0 -260 0 0 0.4 0.4 {}
T {Replica loop matches up to down at vrep = vctrl, dummy follower holds the idle branch at vctrl} 0 -220 0 0 0.25 0.25 {}
T {vctrl less the threshold of a ring NMOS stack, across RTRK, sets the unit current, and each side runs at 4x the unit} 0 -190 0 0 0.25 0.25 {}
T {vref_cp biases only the amplifier tails} 0 -160 0 0 0.25 0.25 {}
C {ipin.sym} 0 0 0 1 {name=p1 lab=up}
C {ipin.sym} 0 40 0 1 {name=p2 lab=up_b}
C {ipin.sym} 0 80 0 1 {name=p3 lab=dn}
C {ipin.sym} 0 120 0 1 {name=p4 lab=dn_b}
C {ipin.sym} 0 160 0 1 {name=p5 lab=hold}
C {ipin.sym} 0 200 0 1 {name=p6 lab=enable}
C {ipin.sym} 0 240 0 1 {name=p7 lab=vref_cp}
C {ipin.sym} 0 280 0 1 {name=p8 lab=vmid}
C {iopin.sym} 0 320 0 0 {name=p9 lab=vctrl}
C {iopin.sym} 0 360 0 0 {name=p10 lab=vdd}
C {iopin.sym} 0 400 0 0 {name=p11 lab=vss}
T {Control} 300 -80 0 0 0.3 0.3 {}
C {asap7/pmos_lvt.sym} 360 0 0 0 {name=NINEP nfin=2}
C {lab_pin.sym} 380 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 340 0 0 0 {name=l2 lab=enable}
C {lab_pin.sym} 380 30 0 1 {name=l3 lab=enable_b}
C {lab_pin.sym} 380 0 0 1 {name=l4 lab=vdd}
T {nfin 2: static control} 450 -10 0 0 0.2 0.2 {}
C {asap7/nmos_lvt.sym} 360 140 0 0 {name=NINEN nfin=2}
C {lab_pin.sym} 380 110 0 1 {name=l5 lab=enable_b}
C {lab_pin.sym} 340 140 0 0 {name=l6 lab=enable}
C {lab_pin.sym} 380 170 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 380 140 0 1 {name=l8 lab=vss}
T {nfin 2: static control} 450 130 0 0 0.2 0.2 {}
C {asap7/pmos_lvt.sym} 360 280 0 0 {name=NINHP nfin=2}
C {lab_pin.sym} 380 250 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 340 280 0 0 {name=l10 lab=hold}
C {lab_pin.sym} 380 310 0 1 {name=l11 lab=hold_b}
C {lab_pin.sym} 380 280 0 1 {name=l12 lab=vdd}
T {nfin 2: static control} 450 270 0 0 0.2 0.2 {}
C {asap7/nmos_lvt.sym} 360 420 0 0 {name=NINHN nfin=2}
C {lab_pin.sym} 380 390 0 1 {name=l13 lab=hold_b}
C {lab_pin.sym} 340 420 0 0 {name=l14 lab=hold}
C {lab_pin.sym} 380 450 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 380 420 0 1 {name=l16 lab=vss}
T {nfin 2: static control} 450 410 0 0 0.2 0.2 {}
C {asap7/pmos_lvt.sym} 360 560 0 0 {name=NRUNPA nfin=2}
C {lab_pin.sym} 380 530 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 340 560 0 0 {name=l18 lab=enable_b}
C {lab_pin.sym} 380 590 0 1 {name=l19 lab=run_mid}
C {lab_pin.sym} 380 560 0 1 {name=l20 lab=vdd}
T {nfin 2: static control} 450 550 0 0 0.2 0.2 {}
C {asap7/pmos_lvt.sym} 360 700 0 0 {name=NRUNPB nfin=2}
C {lab_pin.sym} 380 670 0 1 {name=l21 lab=run_mid}
C {lab_pin.sym} 340 700 0 0 {name=l22 lab=hold}
C {lab_pin.sym} 380 730 0 1 {name=l23 lab=run}
C {lab_pin.sym} 380 700 0 1 {name=l24 lab=vdd}
T {nfin 2: static control} 450 690 0 0 0.2 0.2 {}
C {asap7/nmos_lvt.sym} 360 840 0 0 {name=NRUNNA nfin=2}
C {lab_pin.sym} 380 810 0 1 {name=l25 lab=run}
C {lab_pin.sym} 340 840 0 0 {name=l26 lab=enable_b}
C {lab_pin.sym} 380 870 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 380 840 0 1 {name=l28 lab=vss}
T {nfin 2: static control} 450 830 0 0 0.2 0.2 {}
C {asap7/nmos_lvt.sym} 360 980 0 0 {name=NRUNNB nfin=2}
C {lab_pin.sym} 380 950 0 1 {name=l29 lab=run}
C {lab_pin.sym} 340 980 0 0 {name=l30 lab=hold}
C {lab_pin.sym} 380 1010 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 380 980 0 1 {name=l32 lab=vss}
T {nfin 2: static control} 450 970 0 0 0.2 0.2 {}
C {asap7/pmos_lvt.sym} 880 0 0 0 {name=NINRP nfin=2}
C {lab_pin.sym} 900 -30 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 860 0 0 0 {name=l34 lab=run}
C {lab_pin.sym} 900 30 0 1 {name=l35 lab=run_b}
C {lab_pin.sym} 900 0 0 1 {name=l36 lab=vdd}
T {nfin 2: static control} 970 -10 0 0 0.2 0.2 {}
C {asap7/nmos_lvt.sym} 880 140 0 0 {name=NINRN nfin=2}
C {lab_pin.sym} 900 110 0 1 {name=l37 lab=run_b}
C {lab_pin.sym} 860 140 0 0 {name=l38 lab=run}
C {lab_pin.sym} 900 170 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 900 140 0 1 {name=l40 lab=vss}
T {nfin 2: static control} 970 130 0 0 0.2 0.2 {}
C {asap7/pmos_lvt.sym} 880 280 0 0 {name=NHONPA nfin=2}
C {lab_pin.sym} 900 250 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 860 280 0 0 {name=l42 lab=enable_b}
C {lab_pin.sym} 900 310 0 1 {name=l43 lab=hon_mid}
C {lab_pin.sym} 900 280 0 1 {name=l44 lab=vdd}
T {nfin 2: static control} 970 270 0 0 0.2 0.2 {}
C {asap7/pmos_lvt.sym} 880 420 0 0 {name=NHONPB nfin=2}
C {lab_pin.sym} 900 390 0 1 {name=l45 lab=hon_mid}
C {lab_pin.sym} 860 420 0 0 {name=l46 lab=hold_b}
C {lab_pin.sym} 900 450 0 1 {name=l47 lab=hold_on}
C {lab_pin.sym} 900 420 0 1 {name=l48 lab=vdd}
T {nfin 2: static control} 970 410 0 0 0.2 0.2 {}
C {asap7/nmos_lvt.sym} 880 560 0 0 {name=NHONNA nfin=2}
C {lab_pin.sym} 900 530 0 1 {name=l49 lab=hold_on}
C {lab_pin.sym} 860 560 0 0 {name=l50 lab=enable_b}
C {lab_pin.sym} 900 590 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 900 560 0 1 {name=l52 lab=vss}
T {nfin 2: static control} 970 550 0 0 0.2 0.2 {}
C {asap7/nmos_lvt.sym} 880 700 0 0 {name=NHONNB nfin=2}
C {lab_pin.sym} 900 670 0 1 {name=l53 lab=hold_on}
C {lab_pin.sym} 860 700 0 0 {name=l54 lab=hold_b}
C {lab_pin.sym} 900 730 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 900 700 0 1 {name=l56 lab=vss}
T {nfin 2: static control} 970 690 0 0 0.2 0.2 {}
C {asap7/pmos_lvt.sym} 880 840 0 0 {name=NINOP nfin=2}
C {lab_pin.sym} 900 810 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 860 840 0 0 {name=l58 lab=hold_on}
C {lab_pin.sym} 900 870 0 1 {name=l59 lab=hold_on_b}
C {lab_pin.sym} 900 840 0 1 {name=l60 lab=vdd}
T {nfin 2: static control} 970 830 0 0 0.2 0.2 {}
C {asap7/nmos_lvt.sym} 880 980 0 0 {name=NINON nfin=2}
C {lab_pin.sym} 900 950 0 1 {name=l61 lab=hold_on_b}
C {lab_pin.sym} 860 980 0 0 {name=l62 lab=hold_on}
C {lab_pin.sym} 900 1010 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 900 980 0 1 {name=l64 lab=vss}
T {nfin 2: static control} 970 970 0 0 0.2 0.2 {}
T {Bias gating} 1420 -80 0 0 0.3 0.3 {}
C {asap7/nmos_lvt.sym} 1480 0 0 0 {name=NGBNN nfin=2}
C {lab_pin.sym} 1500 -30 0 1 {name=l65 lab=vbn}
C {lab_pin.sym} 1460 0 0 0 {name=l66 lab=enable}
C {lab_pin.sym} 1500 30 0 1 {name=l67 lab=vref_cp}
C {lab_pin.sym} 1500 0 0 1 {name=l68 lab=vss}
T {nfin 2: passes a gate bias, no DC current} 1570 -10 0 0 0.2 0.2 {}
C {asap7/pmos_lvt.sym} 1480 140 0 0 {name=NGBNP nfin=2}
C {lab_pin.sym} 1500 110 0 1 {name=l69 lab=vref_cp}
C {lab_pin.sym} 1460 140 0 0 {name=l70 lab=enable_b}
C {lab_pin.sym} 1500 170 0 1 {name=l71 lab=vbn}
C {lab_pin.sym} 1500 140 0 1 {name=l72 lab=vdd}
T {nfin 2: passes a gate bias, no DC current} 1570 130 0 0 0.2 0.2 {}
C {asap7/nmos_lvt.sym} 1480 280 0 0 {name=NGBND nfin=2}
C {lab_pin.sym} 1500 250 0 1 {name=l73 lab=vbn}
C {lab_pin.sym} 1460 280 0 0 {name=l74 lab=enable_b}
C {lab_pin.sym} 1500 310 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1500 280 0 1 {name=l76 lab=vss}
T {nfin 2: clamps the gate line off} 1570 270 0 0 0.2 0.2 {}
C {asap7/nmos_lvt.sym} 1480 420 0 0 {name=NGBSN nfin=2}
C {lab_pin.sym} 1500 390 0 1 {name=l77 lab=vbs}
C {lab_pin.sym} 1460 420 0 0 {name=l78 lab=run}
C {lab_pin.sym} 1500 450 0 1 {name=l79 lab=vtrk}
C {lab_pin.sym} 1500 420 0 1 {name=l80 lab=vss}
T {nfin 2: passes a gate bias, no DC current} 1570 410 0 0 0.2 0.2 {}
C {asap7/pmos_lvt.sym} 1480 560 0 0 {name=NGBSP nfin=2}
C {lab_pin.sym} 1500 530 0 1 {name=l81 lab=vtrk}
C {lab_pin.sym} 1460 560 0 0 {name=l82 lab=run_b}
C {lab_pin.sym} 1500 590 0 1 {name=l83 lab=vbs}
C {lab_pin.sym} 1500 560 0 1 {name=l84 lab=vdd}
T {nfin 2: passes a gate bias, no DC current} 1570 550 0 0 0.2 0.2 {}
C {asap7/nmos_lvt.sym} 1480 700 0 0 {name=NGBSD nfin=2}
C {lab_pin.sym} 1500 670 0 1 {name=l85 lab=vbs}
C {lab_pin.sym} 1460 700 0 0 {name=l86 lab=run_b}
C {lab_pin.sym} 1500 730 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1500 700 0 1 {name=l88 lab=vss}
T {nfin 2: clamps the gate line off} 1570 690 0 0 0.2 0.2 {}
C {asap7/nmos_lvt.sym} 1480 840 0 0 {name=NGBPN nfin=2}
C {lab_pin.sym} 1500 810 0 1 {name=l89 lab=vbpm}
C {lab_pin.sym} 1460 840 0 0 {name=l90 lab=run}
C {lab_pin.sym} 1500 870 0 1 {name=l91 lab=vbp}
C {lab_pin.sym} 1500 840 0 1 {name=l92 lab=vss}
T {nfin 2: passes a gate bias, no DC current} 1570 830 0 0 0.2 0.2 {}
C {asap7/pmos_lvt.sym} 1480 980 0 0 {name=NGBPP nfin=2}
C {lab_pin.sym} 1500 950 0 1 {name=l93 lab=vbp}
C {lab_pin.sym} 1460 980 0 0 {name=l94 lab=run_b}
C {lab_pin.sym} 1500 1010 0 1 {name=l95 lab=vbpm}
C {lab_pin.sym} 1500 980 0 1 {name=l96 lab=vdd}
T {nfin 2: passes a gate bias, no DC current} 1570 970 0 0 0.2 0.2 {}
C {asap7/pmos_lvt.sym} 2000 0 0 0 {name=NGBPU nfin=2}
C {lab_pin.sym} 2020 -30 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 1980 0 0 0 {name=l98 lab=run}
C {lab_pin.sym} 2020 30 0 1 {name=l99 lab=vbpm}
C {lab_pin.sym} 2020 0 0 1 {name=l100 lab=vdd}
T {nfin 2: clamps the gate line off} 2090 -10 0 0 0.2 0.2 {}
C {asap7/pmos_lvt.sym} 2000 140 0 0 {name=NGBPO nfin=2}
C {lab_pin.sym} 2020 110 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 1980 140 0 0 {name=l102 lab=enable}
C {lab_pin.sym} 2020 170 0 1 {name=l103 lab=vbp}
C {lab_pin.sym} 2020 140 0 1 {name=l104 lab=vdd}
T {defines the idle amplifier nodes when off} 2090 130 0 0 0.2 0.2 {}
C {asap7/nmos_lvt.sym} 2000 280 0 0 {name=NGBHN nfin=2}
C {lab_pin.sym} 2020 250 0 1 {name=l105 lab=vbh}
C {lab_pin.sym} 1980 280 0 0 {name=l106 lab=hold_on}
C {lab_pin.sym} 2020 310 0 1 {name=l107 lab=vref_cp}
C {lab_pin.sym} 2020 280 0 1 {name=l108 lab=vss}
T {nfin 2: passes a gate bias, no DC current} 2090 270 0 0 0.2 0.2 {}
C {asap7/pmos_lvt.sym} 2000 420 0 0 {name=NGBHP nfin=2}
C {lab_pin.sym} 2020 390 0 1 {name=l109 lab=vref_cp}
C {lab_pin.sym} 1980 420 0 0 {name=l110 lab=hold_on_b}
C {lab_pin.sym} 2020 450 0 1 {name=l111 lab=vbh}
C {lab_pin.sym} 2020 420 0 1 {name=l112 lab=vdd}
T {nfin 2: passes a gate bias, no DC current} 2090 410 0 0 0.2 0.2 {}
C {asap7/nmos_lvt.sym} 2000 560 0 0 {name=NGBHD nfin=2}
C {lab_pin.sym} 2020 530 0 1 {name=l113 lab=vbh}
C {lab_pin.sym} 1980 560 0 0 {name=l114 lab=hold_on_b}
C {lab_pin.sym} 2020 590 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 2020 560 0 1 {name=l116 lab=vss}
T {nfin 2: clamps the gate line off} 2090 550 0 0 0.2 0.2 {}
T {Steered pump} 2540 -80 0 0 0.3 0.3 {}
C {asap7/pmos_lvt.sym} 2600 0 0 0 {name=NUS1 nfin=32}
C {lab_pin.sym} 2620 -30 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 2580 0 0 0 {name=l118 lab=vbpm}
C {lab_pin.sym} 2620 30 0 1 {name=l119 lab=nus_1}
C {lab_pin.sym} 2620 0 0 1 {name=l120 lab=vdd}
T {2-stack nfin 32: 4x the replica source} 2690 -10 0 0 0.2 0.2 {}
C {asap7/pmos_lvt.sym} 2600 140 0 0 {name=NUS2 nfin=32}
C {lab_pin.sym} 2620 110 0 1 {name=l121 lab=nus_1}
C {lab_pin.sym} 2580 140 0 0 {name=l122 lab=vbpm}
C {lab_pin.sym} 2620 170 0 1 {name=l123 lab=pu}
C {lab_pin.sym} 2620 140 0 1 {name=l124 lab=vdd}
C {asap7/pmos_lvt.sym} 2600 280 0 0 {name=NUV nfin=24}
C {lab_pin.sym} 2620 250 0 1 {name=l125 lab=pu}
C {lab_pin.sym} 2580 280 0 0 {name=l126 lab=up_b}
C {lab_pin.sym} 2620 310 0 1 {name=l127 lab=vctrl}
C {lab_pin.sym} 2620 280 0 1 {name=l128 lab=vdd}
T {nfin 24: about 20 mV drop at 40 uA} 2690 270 0 0 0.2 0.2 {}
C {asap7/pmos_lvt.sym} 2600 420 0 0 {name=NUD nfin=24}
C {lab_pin.sym} 2620 390 0 1 {name=l129 lab=pu}
C {lab_pin.sym} 2580 420 0 0 {name=l130 lab=up}
C {lab_pin.sym} 2620 450 0 1 {name=l131 lab=dummy}
C {lab_pin.sym} 2620 420 0 1 {name=l132 lab=vdd}
T {matches NUV so the source sees one load} 2690 410 0 0 0.2 0.2 {}
C {asap7/nmos_lvt.sym} 2600 560 0 0 {name=NDV nfin=8}
C {lab_pin.sym} 2620 530 0 1 {name=l133 lab=vctrl}
C {lab_pin.sym} 2580 560 0 0 {name=l134 lab=dn}
C {lab_pin.sym} 2620 590 0 1 {name=l135 lab=nd}
C {lab_pin.sym} 2620 560 0 1 {name=l136 lab=vss}
T {nfin 8: about 20 mV drop at 40 uA} 2690 550 0 0 0.2 0.2 {}
C {asap7/nmos_lvt.sym} 2600 700 0 0 {name=NDD nfin=8}
C {lab_pin.sym} 2620 670 0 1 {name=l137 lab=dummy}
C {lab_pin.sym} 2580 700 0 0 {name=l138 lab=dn_b}
C {lab_pin.sym} 2620 730 0 1 {name=l139 lab=nd}
C {lab_pin.sym} 2620 700 0 1 {name=l140 lab=vss}
T {matches NDV} 2690 690 0 0 0.2 0.2 {}
C {asap7/nmos_lvt.sym} 2600 840 0 0 {name=NDS1 nfin=32}
C {lab_pin.sym} 2620 810 0 1 {name=l141 lab=nd}
C {lab_pin.sym} 2580 840 0 0 {name=l142 lab=vbs}
C {lab_pin.sym} 2620 870 0 1 {name=l143 lab=nds_1}
C {lab_pin.sym} 2620 840 0 1 {name=l144 lab=vss}
T {3-stack nfin 32: 4x the tracking unit} 2690 830 0 0 0.2 0.2 {}
C {asap7/nmos_lvt.sym} 2600 980 0 0 {name=NDS2 nfin=32}
C {lab_pin.sym} 2620 950 0 1 {name=l145 lab=nds_1}
C {lab_pin.sym} 2580 980 0 0 {name=l146 lab=vbs}
C {lab_pin.sym} 2620 1010 0 1 {name=l147 lab=nds_2}
C {lab_pin.sym} 2620 980 0 1 {name=l148 lab=vss}
C {asap7/nmos_lvt.sym} 3120 0 0 0 {name=NDS3 nfin=32}
C {lab_pin.sym} 3140 -30 0 1 {name=l149 lab=nds_2}
C {lab_pin.sym} 3100 0 0 0 {name=l150 lab=vbs}
C {lab_pin.sym} 3140 30 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 3140 0 0 1 {name=l152 lab=vss}
T {Replica branch} 3660 -80 0 0 0.3 0.3 {}
C {asap7/pmos_lvt.sym} 3720 0 0 0 {name=NRS1 nfin=8}
C {lab_pin.sym} 3740 -30 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 3700 0 0 0 {name=l154 lab=vbp}
C {lab_pin.sym} 3740 30 0 1 {name=l155 lab=nrs_1}
C {lab_pin.sym} 3740 0 0 1 {name=l156 lab=vdd}
T {quarter-scale copy of the pump at vrep = vctrl} 3810 -10 0 0 0.2 0.2 {}
C {asap7/pmos_lvt.sym} 3720 140 0 0 {name=NRS2 nfin=8}
C {lab_pin.sym} 3740 110 0 1 {name=l157 lab=nrs_1}
C {lab_pin.sym} 3700 140 0 0 {name=l158 lab=vbp}
C {lab_pin.sym} 3740 170 0 1 {name=l159 lab=rpu}
C {lab_pin.sym} 3740 140 0 1 {name=l160 lab=vdd}
C {asap7/pmos_lvt.sym} 3720 280 0 0 {name=NRUV nfin=6}
C {lab_pin.sym} 3740 250 0 1 {name=l161 lab=rpu}
C {lab_pin.sym} 3700 280 0 0 {name=l162 lab=vss}
C {lab_pin.sym} 3740 310 0 1 {name=l163 lab=vrep}
C {lab_pin.sym} 3740 280 0 1 {name=l164 lab=vdd}
T {quarter of NUV, always on} 3810 270 0 0 0.2 0.2 {}
C {asap7/nmos_lvt.sym} 3720 420 0 0 {name=NRDV nfin=2}
C {lab_pin.sym} 3740 390 0 1 {name=l165 lab=vrep}
C {lab_pin.sym} 3700 420 0 0 {name=l166 lab=vdd}
C {lab_pin.sym} 3740 450 0 1 {name=l167 lab=rnd}
C {lab_pin.sym} 3740 420 0 1 {name=l168 lab=vss}
T {quarter of NDV, always on} 3810 410 0 0 0.2 0.2 {}
C {asap7/nmos_lvt.sym} 3720 560 0 0 {name=NRK1 nfin=8}
C {lab_pin.sym} 3740 530 0 1 {name=l169 lab=rnd}
C {lab_pin.sym} 3700 560 0 0 {name=l170 lab=vtrk}
C {lab_pin.sym} 3740 590 0 1 {name=l171 lab=nrk_1}
C {lab_pin.sym} 3740 560 0 1 {name=l172 lab=vss}
T {3-stack nfin 8: one tracking unit} 3810 550 0 0 0.2 0.2 {}
C {asap7/nmos_lvt.sym} 3720 700 0 0 {name=NRK2 nfin=8}
C {lab_pin.sym} 3740 670 0 1 {name=l173 lab=nrk_1}
C {lab_pin.sym} 3700 700 0 0 {name=l174 lab=vtrk}
C {lab_pin.sym} 3740 730 0 1 {name=l175 lab=nrk_2}
C {lab_pin.sym} 3740 700 0 1 {name=l176 lab=vss}
C {asap7/nmos_lvt.sym} 3720 840 0 0 {name=NRK3 nfin=8}
C {lab_pin.sym} 3740 810 0 1 {name=l177 lab=nrk_2}
C {lab_pin.sym} 3700 840 0 0 {name=l178 lab=vtrk}
C {lab_pin.sym} 3740 870 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 3740 840 0 1 {name=l180 lab=vss}
C {asap7/cap_ideal.sym} 3720 980 0 0 {name=CREP value=200f}
C {lab_pin.sym} 3720 950 0 1 {name=l181 lab=vrep}
C {lab_pin.sym} 3720 1010 0 1 {name=l182 lab=vss}
T {dominant pole of the replica loop} 3810 970 0 0 0.2 0.2 {}
T {Replica amplifier} 4260 -80 0 0 0.3 0.3 {}
C {asap7/nmos_lvt.sym} 4320 0 0 0 {name=NAT nfin=3}
C {lab_pin.sym} 4340 -30 0 1 {name=l183 lab=atail}
C {lab_pin.sym} 4300 0 0 0 {name=l184 lab=vtrk}
C {lab_pin.sym} 4340 30 0 1 {name=l185 lab=vss}
C {lab_pin.sym} 4340 0 0 1 {name=l186 lab=vss}
T {tail follows the unit so the pair stays balanced} 4410 -10 0 0 0.2 0.2 {}
C {asap7/nmos_lvt.sym} 4320 140 0 0 {name=NA1 nfin=16}
C {lab_pin.sym} 4340 110 0 1 {name=l187 lab=ad1}
C {lab_pin.sym} 4300 140 0 0 {name=l188 lab=vrep}
C {lab_pin.sym} 4340 170 0 1 {name=l189 lab=atail}
C {lab_pin.sym} 4340 140 0 1 {name=l190 lab=vss}
T {wide pair: works with 70 mV on the tail at vctrl = 0.3 V} 4410 130 0 0 0.2 0.2 {}
C {asap7/nmos_lvt.sym} 4320 280 0 0 {name=NA2 nfin=16}
C {lab_pin.sym} 4340 250 0 1 {name=l191 lab=vbp}
C {lab_pin.sym} 4300 280 0 0 {name=l192 lab=vsense}
C {lab_pin.sym} 4340 310 0 1 {name=l193 lab=atail}
C {lab_pin.sym} 4340 280 0 1 {name=l194 lab=vss}
T {matches NA1} 4410 270 0 0 0.2 0.2 {}
C {asap7/res_ideal.sym} 4320 420 0 0 {name=RSEN value=20k}
C {lab_pin.sym} 4320 390 0 1 {name=l195 lab=vctrl}
C {lab_pin.sym} 4320 450 0 1 {name=l196 lab=vsense}
T {low-pass: the replica tracks vctrl, not its ripple} 4410 410 0 0 0.2 0.2 {}
C {asap7/cap_ideal.sym} 4320 560 0 0 {name=CSEN value=500f}
C {lab_pin.sym} 4320 530 0 1 {name=l197 lab=vsense}
C {lab_pin.sym} 4320 590 0 1 {name=l198 lab=vss}
T {10 ns: slower than the replica loop} 4410 550 0 0 0.2 0.2 {}
C {asap7/pmos_lvt.sym} 4320 700 0 0 {name=NAL1 nfin=4}
C {lab_pin.sym} 4340 670 0 1 {name=l199 lab=vdd}
C {lab_pin.sym} 4300 700 0 0 {name=l200 lab=ad1}
C {lab_pin.sym} 4340 730 0 1 {name=l201 lab=nal_1}
C {lab_pin.sym} 4340 700 0 1 {name=l202 lab=vdd}
T {matches NAM} 4410 690 0 0 0.2 0.2 {}
C {asap7/pmos_lvt.sym} 4320 840 0 0 {name=NAL2 nfin=4}
C {lab_pin.sym} 4340 810 0 1 {name=l203 lab=nal_1}
C {lab_pin.sym} 4300 840 0 0 {name=l204 lab=ad1}
C {lab_pin.sym} 4340 870 0 1 {name=l205 lab=ad1}
C {lab_pin.sym} 4340 840 0 1 {name=l206 lab=vdd}
C {asap7/pmos_lvt.sym} 4320 980 0 0 {name=NAM1 nfin=4}
C {lab_pin.sym} 4340 950 0 1 {name=l207 lab=vdd}
C {lab_pin.sym} 4300 980 0 0 {name=l208 lab=vbp}
C {lab_pin.sym} 4340 1010 0 1 {name=l209 lab=nam_1}
C {lab_pin.sym} 4340 980 0 1 {name=l210 lab=vdd}
T {diode load: low gain, fast loop} 4410 970 0 0 0.2 0.2 {}
C {asap7/pmos_lvt.sym} 4840 0 0 0 {name=NAM2 nfin=4}
C {lab_pin.sym} 4860 -30 0 1 {name=l211 lab=nam_1}
C {lab_pin.sym} 4820 0 0 0 {name=l212 lab=vbp}
C {lab_pin.sym} 4860 30 0 1 {name=l213 lab=vbp}
C {lab_pin.sym} 4860 0 0 1 {name=l214 lab=vdd}
T {Dummy follower} 5380 -80 0 0 0.3 0.3 {}
C {asap7/nmos_lvt.sym} 5440 0 0 0 {name=NFT nfin=3}
C {lab_pin.sym} 5460 -30 0 1 {name=l215 lab=ftail}
C {lab_pin.sym} 5420 0 0 0 {name=l216 lab=vbn}
C {lab_pin.sym} 5460 30 0 1 {name=l217 lab=vss}
C {lab_pin.sym} 5460 0 0 1 {name=l218 lab=vss}
T {10 uA: covers the idle mismatch} 5530 -10 0 0 0.2 0.2 {}
C {asap7/nmos_lvt.sym} 5440 140 0 0 {name=NF1 nfin=16}
C {lab_pin.sym} 5460 110 0 1 {name=l219 lab=fd1}
C {lab_pin.sym} 5420 140 0 0 {name=l220 lab=vctrl}
C {lab_pin.sym} 5460 170 0 1 {name=l221 lab=ftail}
C {lab_pin.sym} 5460 140 0 1 {name=l222 lab=vss}
T {wide pair: low Vgs for vctrl = 0.3 V} 5530 130 0 0 0.2 0.2 {}
C {asap7/nmos_lvt.sym} 5440 280 0 0 {name=NF2 nfin=16}
C {lab_pin.sym} 5460 250 0 1 {name=l223 lab=dummy}
C {lab_pin.sym} 5420 280 0 0 {name=l224 lab=dummy}
C {lab_pin.sym} 5460 310 0 1 {name=l225 lab=ftail}
C {lab_pin.sym} 5460 280 0 1 {name=l226 lab=vss}
T {matches NF1} 5530 270 0 0 0.2 0.2 {}
C {asap7/pmos_lvt.sym} 5440 420 0 0 {name=NFL1 nfin=4}
C {lab_pin.sym} 5460 390 0 1 {name=l227 lab=vdd}
C {lab_pin.sym} 5420 420 0 0 {name=l228 lab=fd1}
C {lab_pin.sym} 5460 450 0 1 {name=l229 lab=fd1}
C {lab_pin.sym} 5460 420 0 1 {name=l230 lab=vdd}
T {nfin 4: mirror load at 5 uA} 5530 410 0 0 0.2 0.2 {}
C {asap7/pmos_lvt.sym} 5440 560 0 0 {name=NFL2 nfin=4}
C {lab_pin.sym} 5460 530 0 1 {name=l231 lab=vdd}
C {lab_pin.sym} 5420 560 0 0 {name=l232 lab=fd1}
C {lab_pin.sym} 5460 590 0 1 {name=l233 lab=dummy}
C {lab_pin.sym} 5460 560 0 1 {name=l234 lab=vdd}
T {matches NFL1} 5530 550 0 0 0.2 0.2 {}
C {asap7/cap_ideal.sym} 5440 700 0 0 {name=CDUM value=100f}
C {lab_pin.sym} 5440 670 0 1 {name=l235 lab=dummy}
C {lab_pin.sym} 5440 730 0 1 {name=l236 lab=vss}
T {absorbs the steering transients} 5530 690 0 0 0.2 0.2 {}
T {Hold buffer} 5980 -80 0 0 0.3 0.3 {}
C {asap7/nmos_lvt.sym} 6040 0 0 0 {name=NHT nfin=3}
C {lab_pin.sym} 6060 -30 0 1 {name=l237 lab=htail}
C {lab_pin.sym} 6020 0 0 0 {name=l238 lab=vbh}
C {lab_pin.sym} 6060 30 0 1 {name=l239 lab=vss}
C {lab_pin.sym} 6060 0 0 1 {name=l240 lab=vss}
T {10 uA tail, on only in hold} 6130 -10 0 0 0.2 0.2 {}
C {asap7/nmos_lvt.sym} 6040 140 0 0 {name=NH1 nfin=16}
C {lab_pin.sym} 6060 110 0 1 {name=l241 lab=hd1}
C {lab_pin.sym} 6020 140 0 0 {name=l242 lab=vctrl}
C {lab_pin.sym} 6060 170 0 1 {name=l243 lab=htail}
C {lab_pin.sym} 6060 140 0 1 {name=l244 lab=vss}
T {wide pair: starts from vctrl = 0} 6130 130 0 0 0.2 0.2 {}
C {asap7/nmos_lvt.sym} 6040 280 0 0 {name=NH2 nfin=16}
C {lab_pin.sym} 6060 250 0 1 {name=l245 lab=hg}
C {lab_pin.sym} 6020 280 0 0 {name=l246 lab=vmid}
C {lab_pin.sym} 6060 310 0 1 {name=l247 lab=htail}
C {lab_pin.sym} 6060 280 0 1 {name=l248 lab=vss}
T {matches NH1} 6130 270 0 0 0.2 0.2 {}
C {asap7/pmos_lvt.sym} 6040 420 0 0 {name=NHL1 nfin=4}
C {lab_pin.sym} 6060 390 0 1 {name=l249 lab=vdd}
C {lab_pin.sym} 6020 420 0 0 {name=l250 lab=hd1}
C {lab_pin.sym} 6060 450 0 1 {name=l251 lab=hd1}
C {lab_pin.sym} 6060 420 0 1 {name=l252 lab=vdd}
T {nfin 4: mirror load at 5 uA} 6130 410 0 0 0.2 0.2 {}
C {asap7/pmos_lvt.sym} 6040 560 0 0 {name=NHL2 nfin=4}
C {lab_pin.sym} 6060 530 0 1 {name=l253 lab=vdd}
C {lab_pin.sym} 6020 560 0 0 {name=l254 lab=hd1}
C {lab_pin.sym} 6060 590 0 1 {name=l255 lab=hg}
C {lab_pin.sym} 6060 560 0 1 {name=l256 lab=vdd}
T {matches NHL1} 6130 550 0 0 0.2 0.2 {}
C {asap7/pmos_lvt.sym} 6040 700 0 0 {name=NHU nfin=2}
C {lab_pin.sym} 6060 670 0 1 {name=l257 lab=vdd}
C {lab_pin.sym} 6020 700 0 0 {name=l258 lab=hold_on}
C {lab_pin.sym} 6060 730 0 1 {name=l259 lab=hg}
C {lab_pin.sym} 6060 700 0 1 {name=l260 lab=vdd}
T {nfin 2: parks the driver gate at vdd} 6130 690 0 0 0.2 0.2 {}
C {asap7/cap_ideal.sym} 6040 840 0 0 {name=CHG value=300f}
C {lab_pin.sym} 6040 810 0 1 {name=l261 lab=hg}
C {lab_pin.sym} 6040 870 0 1 {name=l262 lab=vss}
T {dominant pole against the 2 kohm filter load} 6130 830 0 0 0.2 0.2 {}
C {asap7/pmos_lvt.sym} 6040 980 0 0 {name=NHE nfin=32}
C {lab_pin.sym} 6060 950 0 1 {name=l263 lab=vdd}
C {lab_pin.sym} 6020 980 0 0 {name=l264 lab=hold_on_b}
C {lab_pin.sym} 6060 1010 0 1 {name=l265 lab=hsrc}
C {lab_pin.sym} 6060 980 0 1 {name=l266 lab=vdd}
T {series switch: no leakage into vctrl when off} 6130 970 0 0 0.2 0.2 {}
C {asap7/pmos_lvt.sym} 6560 0 0 0 {name=NHD nfin=32}
C {lab_pin.sym} 6580 -30 0 1 {name=l267 lab=hsrc}
C {lab_pin.sym} 6540 0 0 0 {name=l268 lab=hg}
C {lab_pin.sym} 6580 30 0 1 {name=l269 lab=vctrl}
C {lab_pin.sym} 6580 0 0 1 {name=l270 lab=vdd}
T {nfin 32: sources the filter charge} 6650 -10 0 0 0.2 0.2 {}
C {asap7/nmos_lvt.sym} 6560 140 0 0 {name=NHK1 nfin=12}
C {lab_pin.sym} 6580 110 0 1 {name=l271 lab=vctrl}
C {lab_pin.sym} 6540 140 0 0 {name=l272 lab=vbh}
C {lab_pin.sym} 6580 170 0 1 {name=l273 lab=nhk_1}
C {lab_pin.sym} 6580 140 0 1 {name=l274 lab=vss}
T {class-A pull-down} 6650 130 0 0 0.2 0.2 {}
C {asap7/nmos_lvt.sym} 6560 280 0 0 {name=NHK2 nfin=12}
C {lab_pin.sym} 6580 250 0 1 {name=l275 lab=nhk_1}
C {lab_pin.sym} 6540 280 0 0 {name=l276 lab=vbh}
C {lab_pin.sym} 6580 310 0 1 {name=l277 lab=vss}
C {lab_pin.sym} 6580 280 0 1 {name=l278 lab=vss}
T {Tracking reference} 7100 -80 0 0 0.3 0.3 {}
C {asap7/nmos_lvt.sym} 7160 0 0 0 {name=NTF1A nfin=4}
C {lab_pin.sym} 7180 -30 0 1 {name=l279 lab=tdrain}
C {lab_pin.sym} 7140 0 0 0 {name=l280 lab=vsense}
C {lab_pin.sym} 7180 30 0 1 {name=l281 lab=ntf_1}
C {lab_pin.sym} 7180 0 0 1 {name=l282 lab=vss}
T {ring NMOS stack as a follower: vrp sits one ring threshold below vctrl} 7250 -10 0 0 0.2 0.2 {}
C {asap7/nmos_lvt.sym} 7160 140 0 0 {name=NTF1B nfin=4}
C {lab_pin.sym} 7180 110 0 1 {name=l283 lab=ntf_1}
C {lab_pin.sym} 7140 140 0 0 {name=l284 lab=vsense}
C {lab_pin.sym} 7180 170 0 1 {name=l285 lab=vrp}
C {lab_pin.sym} 7180 140 0 1 {name=l286 lab=vss}
T {8 repeated units: the follower offset sets the gain spread} 7250 130 0 0 0.2 0.2 {}
C {asap7/nmos_lvt.sym} 7160 280 0 0 {name=NTF2A nfin=4}
C {lab_pin.sym} 7180 250 0 1 {name=l287 lab=tdrain}
C {lab_pin.sym} 7140 280 0 0 {name=l288 lab=vsense}
C {lab_pin.sym} 7180 310 0 1 {name=l289 lab=ntf_2}
C {lab_pin.sym} 7180 280 0 1 {name=l290 lab=vss}
C {asap7/nmos_lvt.sym} 7160 420 0 0 {name=NTF2B nfin=4}
C {lab_pin.sym} 7180 390 0 1 {name=l291 lab=ntf_2}
C {lab_pin.sym} 7140 420 0 0 {name=l292 lab=vsense}
C {lab_pin.sym} 7180 450 0 1 {name=l293 lab=vrp}
C {lab_pin.sym} 7180 420 0 1 {name=l294 lab=vss}
C {asap7/nmos_lvt.sym} 7160 560 0 0 {name=NTF3A nfin=4}
C {lab_pin.sym} 7180 530 0 1 {name=l295 lab=tdrain}
C {lab_pin.sym} 7140 560 0 0 {name=l296 lab=vsense}
C {lab_pin.sym} 7180 590 0 1 {name=l297 lab=ntf_3}
C {lab_pin.sym} 7180 560 0 1 {name=l298 lab=vss}
C {asap7/nmos_lvt.sym} 7160 700 0 0 {name=NTF3B nfin=4}
C {lab_pin.sym} 7180 670 0 1 {name=l299 lab=ntf_3}
C {lab_pin.sym} 7140 700 0 0 {name=l300 lab=vsense}
C {lab_pin.sym} 7180 730 0 1 {name=l301 lab=vrp}
C {lab_pin.sym} 7180 700 0 1 {name=l302 lab=vss}
C {asap7/nmos_lvt.sym} 7160 840 0 0 {name=NTF4A nfin=4}
C {lab_pin.sym} 7180 810 0 1 {name=l303 lab=tdrain}
C {lab_pin.sym} 7140 840 0 0 {name=l304 lab=vsense}
C {lab_pin.sym} 7180 870 0 1 {name=l305 lab=ntf_4}
C {lab_pin.sym} 7180 840 0 1 {name=l306 lab=vss}
C {asap7/nmos_lvt.sym} 7160 980 0 0 {name=NTF4B nfin=4}
C {lab_pin.sym} 7180 950 0 1 {name=l307 lab=ntf_4}
C {lab_pin.sym} 7140 980 0 0 {name=l308 lab=vsense}
C {lab_pin.sym} 7180 1010 0 1 {name=l309 lab=vrp}
C {lab_pin.sym} 7180 980 0 1 {name=l310 lab=vss}
C {asap7/nmos_lvt.sym} 7680 0 0 0 {name=NTF5A nfin=4}
C {lab_pin.sym} 7700 -30 0 1 {name=l311 lab=tdrain}
C {lab_pin.sym} 7660 0 0 0 {name=l312 lab=vsense}
C {lab_pin.sym} 7700 30 0 1 {name=l313 lab=ntf_5}
C {lab_pin.sym} 7700 0 0 1 {name=l314 lab=vss}
C {asap7/nmos_lvt.sym} 7680 140 0 0 {name=NTF5B nfin=4}
C {lab_pin.sym} 7700 110 0 1 {name=l315 lab=ntf_5}
C {lab_pin.sym} 7660 140 0 0 {name=l316 lab=vsense}
C {lab_pin.sym} 7700 170 0 1 {name=l317 lab=vrp}
C {lab_pin.sym} 7700 140 0 1 {name=l318 lab=vss}
C {asap7/nmos_lvt.sym} 7680 280 0 0 {name=NTF6A nfin=4}
C {lab_pin.sym} 7700 250 0 1 {name=l319 lab=tdrain}
C {lab_pin.sym} 7660 280 0 0 {name=l320 lab=vsense}
C {lab_pin.sym} 7700 310 0 1 {name=l321 lab=ntf_6}
C {lab_pin.sym} 7700 280 0 1 {name=l322 lab=vss}
C {asap7/nmos_lvt.sym} 7680 420 0 0 {name=NTF6B nfin=4}
C {lab_pin.sym} 7700 390 0 1 {name=l323 lab=ntf_6}
C {lab_pin.sym} 7660 420 0 0 {name=l324 lab=vsense}
C {lab_pin.sym} 7700 450 0 1 {name=l325 lab=vrp}
C {lab_pin.sym} 7700 420 0 1 {name=l326 lab=vss}
C {asap7/nmos_lvt.sym} 7680 560 0 0 {name=NTF7A nfin=4}
C {lab_pin.sym} 7700 530 0 1 {name=l327 lab=tdrain}
C {lab_pin.sym} 7660 560 0 0 {name=l328 lab=vsense}
C {lab_pin.sym} 7700 590 0 1 {name=l329 lab=ntf_7}
C {lab_pin.sym} 7700 560 0 1 {name=l330 lab=vss}
C {asap7/nmos_lvt.sym} 7680 700 0 0 {name=NTF7B nfin=4}
C {lab_pin.sym} 7700 670 0 1 {name=l331 lab=ntf_7}
C {lab_pin.sym} 7660 700 0 0 {name=l332 lab=vsense}
C {lab_pin.sym} 7700 730 0 1 {name=l333 lab=vrp}
C {lab_pin.sym} 7700 700 0 1 {name=l334 lab=vss}
C {asap7/nmos_lvt.sym} 7680 840 0 0 {name=NTF8A nfin=4}
C {lab_pin.sym} 7700 810 0 1 {name=l335 lab=tdrain}
C {lab_pin.sym} 7660 840 0 0 {name=l336 lab=vsense}
C {lab_pin.sym} 7700 870 0 1 {name=l337 lab=ntf_8}
C {lab_pin.sym} 7700 840 0 1 {name=l338 lab=vss}
C {asap7/nmos_lvt.sym} 7680 980 0 0 {name=NTF8B nfin=4}
C {lab_pin.sym} 7700 950 0 1 {name=l339 lab=ntf_8}
C {lab_pin.sym} 7660 980 0 0 {name=l340 lab=vsense}
C {lab_pin.sym} 7700 1010 0 1 {name=l341 lab=vrp}
C {lab_pin.sym} 7700 980 0 1 {name=l342 lab=vss}
C {asap7/res_ideal.sym} 8200 0 0 0 {name=RTRK value=12.4k}
C {lab_pin.sym} 8200 -30 0 1 {name=l343 lab=vrp}
C {lab_pin.sym} 8200 30 0 1 {name=l344 lab=vss}
T {filter kind: Icp R holds over r_scale} 8290 -10 0 0 0.2 0.2 {}
C {asap7/nmos_lvt.sym} 8200 140 0 0 {name=NTEN nfin=8}
C {lab_pin.sym} 8220 110 0 1 {name=l345 lab=tdiode}
C {lab_pin.sym} 8180 140 0 0 {name=l346 lab=enable}
C {lab_pin.sym} 8220 170 0 1 {name=l347 lab=tdrain}
C {lab_pin.sym} 8220 140 0 1 {name=l348 lab=vss}
T {drain side, out of the Rp path} 8290 130 0 0 0.2 0.2 {}
C {asap7/pmos_lvt.sym} 8200 280 0 0 {name=NTPU nfin=2}
C {lab_pin.sym} 8220 250 0 1 {name=l349 lab=vdd}
C {lab_pin.sym} 8180 280 0 0 {name=l350 lab=enable}
C {lab_pin.sym} 8220 310 0 1 {name=l351 lab=tdiode}
C {lab_pin.sym} 8220 280 0 1 {name=l352 lab=vdd}
T {nfin 2: parks the mirror gate when off} 8290 270 0 0 0.2 0.2 {}
C {asap7/pmos_lvt.sym} 8200 420 0 0 {name=NTD1A nfin=1}
C {lab_pin.sym} 8220 390 0 1 {name=l353 lab=vdd}
C {lab_pin.sym} 8180 420 0 0 {name=l354 lab=tdiode}
C {lab_pin.sym} 8220 450 0 1 {name=l355 lab=ntd_1}
C {lab_pin.sym} 8220 420 0 1 {name=l356 lab=vdd}
T {mirror and unit diode in 8 repeated units each, for a lower gain spread} 8290 410 0 0 0.2 0.2 {}
C {asap7/pmos_lvt.sym} 8200 560 0 0 {name=NTD1B nfin=1}
C {lab_pin.sym} 8220 530 0 1 {name=l357 lab=ntd_1}
C {lab_pin.sym} 8180 560 0 0 {name=l358 lab=tdiode}
C {lab_pin.sym} 8220 590 0 1 {name=l359 lab=tdiode}
C {lab_pin.sym} 8220 560 0 1 {name=l360 lab=vdd}
C {asap7/pmos_lvt.sym} 8200 700 0 0 {name=NTD2A nfin=1}
C {lab_pin.sym} 8220 670 0 1 {name=l361 lab=vdd}
C {lab_pin.sym} 8180 700 0 0 {name=l362 lab=tdiode}
C {lab_pin.sym} 8220 730 0 1 {name=l363 lab=ntd_2}
C {lab_pin.sym} 8220 700 0 1 {name=l364 lab=vdd}
C {asap7/pmos_lvt.sym} 8200 840 0 0 {name=NTD2B nfin=1}
C {lab_pin.sym} 8220 810 0 1 {name=l365 lab=ntd_2}
C {lab_pin.sym} 8180 840 0 0 {name=l366 lab=tdiode}
C {lab_pin.sym} 8220 870 0 1 {name=l367 lab=tdiode}
C {lab_pin.sym} 8220 840 0 1 {name=l368 lab=vdd}
C {asap7/pmos_lvt.sym} 8200 980 0 0 {name=NTD3A nfin=1}
C {lab_pin.sym} 8220 950 0 1 {name=l369 lab=vdd}
C {lab_pin.sym} 8180 980 0 0 {name=l370 lab=tdiode}
C {lab_pin.sym} 8220 1010 0 1 {name=l371 lab=ntd_3}
C {lab_pin.sym} 8220 980 0 1 {name=l372 lab=vdd}
C {asap7/pmos_lvt.sym} 8720 0 0 0 {name=NTD3B nfin=1}
C {lab_pin.sym} 8740 -30 0 1 {name=l373 lab=ntd_3}
C {lab_pin.sym} 8700 0 0 0 {name=l374 lab=tdiode}
C {lab_pin.sym} 8740 30 0 1 {name=l375 lab=tdiode}
C {lab_pin.sym} 8740 0 0 1 {name=l376 lab=vdd}
C {asap7/pmos_lvt.sym} 8720 140 0 0 {name=NTD4A nfin=1}
C {lab_pin.sym} 8740 110 0 1 {name=l377 lab=vdd}
C {lab_pin.sym} 8700 140 0 0 {name=l378 lab=tdiode}
C {lab_pin.sym} 8740 170 0 1 {name=l379 lab=ntd_4}
C {lab_pin.sym} 8740 140 0 1 {name=l380 lab=vdd}
C {asap7/pmos_lvt.sym} 8720 280 0 0 {name=NTD4B nfin=1}
C {lab_pin.sym} 8740 250 0 1 {name=l381 lab=ntd_4}
C {lab_pin.sym} 8700 280 0 0 {name=l382 lab=tdiode}
C {lab_pin.sym} 8740 310 0 1 {name=l383 lab=tdiode}
C {lab_pin.sym} 8740 280 0 1 {name=l384 lab=vdd}
C {asap7/pmos_lvt.sym} 8720 420 0 0 {name=NTD5A nfin=1}
C {lab_pin.sym} 8740 390 0 1 {name=l385 lab=vdd}
C {lab_pin.sym} 8700 420 0 0 {name=l386 lab=tdiode}
C {lab_pin.sym} 8740 450 0 1 {name=l387 lab=ntd_5}
C {lab_pin.sym} 8740 420 0 1 {name=l388 lab=vdd}
C {asap7/pmos_lvt.sym} 8720 560 0 0 {name=NTD5B nfin=1}
C {lab_pin.sym} 8740 530 0 1 {name=l389 lab=ntd_5}
C {lab_pin.sym} 8700 560 0 0 {name=l390 lab=tdiode}
C {lab_pin.sym} 8740 590 0 1 {name=l391 lab=tdiode}
C {lab_pin.sym} 8740 560 0 1 {name=l392 lab=vdd}
C {asap7/pmos_lvt.sym} 8720 700 0 0 {name=NTD6A nfin=1}
C {lab_pin.sym} 8740 670 0 1 {name=l393 lab=vdd}
C {lab_pin.sym} 8700 700 0 0 {name=l394 lab=tdiode}
C {lab_pin.sym} 8740 730 0 1 {name=l395 lab=ntd_6}
C {lab_pin.sym} 8740 700 0 1 {name=l396 lab=vdd}
C {asap7/pmos_lvt.sym} 8720 840 0 0 {name=NTD6B nfin=1}
C {lab_pin.sym} 8740 810 0 1 {name=l397 lab=ntd_6}
C {lab_pin.sym} 8700 840 0 0 {name=l398 lab=tdiode}
C {lab_pin.sym} 8740 870 0 1 {name=l399 lab=tdiode}
C {lab_pin.sym} 8740 840 0 1 {name=l400 lab=vdd}
C {asap7/pmos_lvt.sym} 8720 980 0 0 {name=NTD7A nfin=1}
C {lab_pin.sym} 8740 950 0 1 {name=l401 lab=vdd}
C {lab_pin.sym} 8700 980 0 0 {name=l402 lab=tdiode}
C {lab_pin.sym} 8740 1010 0 1 {name=l403 lab=ntd_7}
C {lab_pin.sym} 8740 980 0 1 {name=l404 lab=vdd}
C {asap7/pmos_lvt.sym} 9240 0 0 0 {name=NTD7B nfin=1}
C {lab_pin.sym} 9260 -30 0 1 {name=l405 lab=ntd_7}
C {lab_pin.sym} 9220 0 0 0 {name=l406 lab=tdiode}
C {lab_pin.sym} 9260 30 0 1 {name=l407 lab=tdiode}
C {lab_pin.sym} 9260 0 0 1 {name=l408 lab=vdd}
C {asap7/pmos_lvt.sym} 9240 140 0 0 {name=NTD8A nfin=1}
C {lab_pin.sym} 9260 110 0 1 {name=l409 lab=vdd}
C {lab_pin.sym} 9220 140 0 0 {name=l410 lab=tdiode}
C {lab_pin.sym} 9260 170 0 1 {name=l411 lab=ntd_8}
C {lab_pin.sym} 9260 140 0 1 {name=l412 lab=vdd}
C {asap7/pmos_lvt.sym} 9240 280 0 0 {name=NTD8B nfin=1}
C {lab_pin.sym} 9260 250 0 1 {name=l413 lab=ntd_8}
C {lab_pin.sym} 9220 280 0 0 {name=l414 lab=tdiode}
C {lab_pin.sym} 9260 310 0 1 {name=l415 lab=tdiode}
C {lab_pin.sym} 9260 280 0 1 {name=l416 lab=vdd}
C {asap7/pmos_lvt.sym} 9240 420 0 0 {name=NTM1A nfin=1}
C {lab_pin.sym} 9260 390 0 1 {name=l417 lab=vdd}
C {lab_pin.sym} 9220 420 0 0 {name=l418 lab=tdiode}
C {lab_pin.sym} 9260 450 0 1 {name=l419 lab=ntm_1}
C {lab_pin.sym} 9260 420 0 1 {name=l420 lab=vdd}
T {1:1 into the unit diode} 9330 410 0 0 0.2 0.2 {}
C {asap7/pmos_lvt.sym} 9240 560 0 0 {name=NTM1B nfin=1}
C {lab_pin.sym} 9260 530 0 1 {name=l421 lab=ntm_1}
C {lab_pin.sym} 9220 560 0 0 {name=l422 lab=tdiode}
C {lab_pin.sym} 9260 590 0 1 {name=l423 lab=vtrk}
C {lab_pin.sym} 9260 560 0 1 {name=l424 lab=vdd}
C {asap7/pmos_lvt.sym} 9240 700 0 0 {name=NTM2A nfin=1}
C {lab_pin.sym} 9260 670 0 1 {name=l425 lab=vdd}
C {lab_pin.sym} 9220 700 0 0 {name=l426 lab=tdiode}
C {lab_pin.sym} 9260 730 0 1 {name=l427 lab=ntm_2}
C {lab_pin.sym} 9260 700 0 1 {name=l428 lab=vdd}
C {asap7/pmos_lvt.sym} 9240 840 0 0 {name=NTM2B nfin=1}
C {lab_pin.sym} 9260 810 0 1 {name=l429 lab=ntm_2}
C {lab_pin.sym} 9220 840 0 0 {name=l430 lab=tdiode}
C {lab_pin.sym} 9260 870 0 1 {name=l431 lab=vtrk}
C {lab_pin.sym} 9260 840 0 1 {name=l432 lab=vdd}
C {asap7/pmos_lvt.sym} 9240 980 0 0 {name=NTM3A nfin=1}
C {lab_pin.sym} 9260 950 0 1 {name=l433 lab=vdd}
C {lab_pin.sym} 9220 980 0 0 {name=l434 lab=tdiode}
C {lab_pin.sym} 9260 1010 0 1 {name=l435 lab=ntm_3}
C {lab_pin.sym} 9260 980 0 1 {name=l436 lab=vdd}
C {asap7/pmos_lvt.sym} 9760 0 0 0 {name=NTM3B nfin=1}
C {lab_pin.sym} 9780 -30 0 1 {name=l437 lab=ntm_3}
C {lab_pin.sym} 9740 0 0 0 {name=l438 lab=tdiode}
C {lab_pin.sym} 9780 30 0 1 {name=l439 lab=vtrk}
C {lab_pin.sym} 9780 0 0 1 {name=l440 lab=vdd}
C {asap7/pmos_lvt.sym} 9760 140 0 0 {name=NTM4A nfin=1}
C {lab_pin.sym} 9780 110 0 1 {name=l441 lab=vdd}
C {lab_pin.sym} 9740 140 0 0 {name=l442 lab=tdiode}
C {lab_pin.sym} 9780 170 0 1 {name=l443 lab=ntm_4}
C {lab_pin.sym} 9780 140 0 1 {name=l444 lab=vdd}
C {asap7/pmos_lvt.sym} 9760 280 0 0 {name=NTM4B nfin=1}
C {lab_pin.sym} 9780 250 0 1 {name=l445 lab=ntm_4}
C {lab_pin.sym} 9740 280 0 0 {name=l446 lab=tdiode}
C {lab_pin.sym} 9780 310 0 1 {name=l447 lab=vtrk}
C {lab_pin.sym} 9780 280 0 1 {name=l448 lab=vdd}
C {asap7/pmos_lvt.sym} 9760 420 0 0 {name=NTM5A nfin=1}
C {lab_pin.sym} 9780 390 0 1 {name=l449 lab=vdd}
C {lab_pin.sym} 9740 420 0 0 {name=l450 lab=tdiode}
C {lab_pin.sym} 9780 450 0 1 {name=l451 lab=ntm_5}
C {lab_pin.sym} 9780 420 0 1 {name=l452 lab=vdd}
C {asap7/pmos_lvt.sym} 9760 560 0 0 {name=NTM5B nfin=1}
C {lab_pin.sym} 9780 530 0 1 {name=l453 lab=ntm_5}
C {lab_pin.sym} 9740 560 0 0 {name=l454 lab=tdiode}
C {lab_pin.sym} 9780 590 0 1 {name=l455 lab=vtrk}
C {lab_pin.sym} 9780 560 0 1 {name=l456 lab=vdd}
C {asap7/pmos_lvt.sym} 9760 700 0 0 {name=NTM6A nfin=1}
C {lab_pin.sym} 9780 670 0 1 {name=l457 lab=vdd}
C {lab_pin.sym} 9740 700 0 0 {name=l458 lab=tdiode}
C {lab_pin.sym} 9780 730 0 1 {name=l459 lab=ntm_6}
C {lab_pin.sym} 9780 700 0 1 {name=l460 lab=vdd}
C {asap7/pmos_lvt.sym} 9760 840 0 0 {name=NTM6B nfin=1}
C {lab_pin.sym} 9780 810 0 1 {name=l461 lab=ntm_6}
C {lab_pin.sym} 9740 840 0 0 {name=l462 lab=tdiode}
C {lab_pin.sym} 9780 870 0 1 {name=l463 lab=vtrk}
C {lab_pin.sym} 9780 840 0 1 {name=l464 lab=vdd}
C {asap7/pmos_lvt.sym} 9760 980 0 0 {name=NTM7A nfin=1}
C {lab_pin.sym} 9780 950 0 1 {name=l465 lab=vdd}
C {lab_pin.sym} 9740 980 0 0 {name=l466 lab=tdiode}
C {lab_pin.sym} 9780 1010 0 1 {name=l467 lab=ntm_7}
C {lab_pin.sym} 9780 980 0 1 {name=l468 lab=vdd}
C {asap7/pmos_lvt.sym} 10280 0 0 0 {name=NTM7B nfin=1}
C {lab_pin.sym} 10300 -30 0 1 {name=l469 lab=ntm_7}
C {lab_pin.sym} 10260 0 0 0 {name=l470 lab=tdiode}
C {lab_pin.sym} 10300 30 0 1 {name=l471 lab=vtrk}
C {lab_pin.sym} 10300 0 0 1 {name=l472 lab=vdd}
C {asap7/pmos_lvt.sym} 10280 140 0 0 {name=NTM8A nfin=1}
C {lab_pin.sym} 10300 110 0 1 {name=l473 lab=vdd}
C {lab_pin.sym} 10260 140 0 0 {name=l474 lab=tdiode}
C {lab_pin.sym} 10300 170 0 1 {name=l475 lab=ntm_8}
C {lab_pin.sym} 10300 140 0 1 {name=l476 lab=vdd}
C {asap7/pmos_lvt.sym} 10280 280 0 0 {name=NTM8B nfin=1}
C {lab_pin.sym} 10300 250 0 1 {name=l477 lab=ntm_8}
C {lab_pin.sym} 10260 280 0 0 {name=l478 lab=tdiode}
C {lab_pin.sym} 10300 310 0 1 {name=l479 lab=vtrk}
C {lab_pin.sym} 10300 280 0 1 {name=l480 lab=vdd}
C {asap7/nmos_lvt.sym} 10280 420 0 0 {name=NTK1A nfin=1}
C {lab_pin.sym} 10300 390 0 1 {name=l481 lab=vtrk}
C {lab_pin.sym} 10260 420 0 0 {name=l482 lab=vtrk}
C {lab_pin.sym} 10300 450 0 1 {name=l483 lab=ntk_1a}
C {lab_pin.sym} 10300 420 0 1 {name=l484 lab=vss}
T {3-stack: same unit as NRK, a quarter of NDS} 10370 410 0 0 0.2 0.2 {}
C {asap7/nmos_lvt.sym} 10280 560 0 0 {name=NTK1B nfin=1}
C {lab_pin.sym} 10300 530 0 1 {name=l485 lab=ntk_1a}
C {lab_pin.sym} 10260 560 0 0 {name=l486 lab=vtrk}
C {lab_pin.sym} 10300 590 0 1 {name=l487 lab=ntk_1b}
C {lab_pin.sym} 10300 560 0 1 {name=l488 lab=vss}
C {asap7/nmos_lvt.sym} 10280 700 0 0 {name=NTK1C nfin=1}
C {lab_pin.sym} 10300 670 0 1 {name=l489 lab=ntk_1b}
C {lab_pin.sym} 10260 700 0 0 {name=l490 lab=vtrk}
C {lab_pin.sym} 10300 730 0 1 {name=l491 lab=vss}
C {lab_pin.sym} 10300 700 0 1 {name=l492 lab=vss}
C {asap7/nmos_lvt.sym} 10280 840 0 0 {name=NTK2A nfin=1}
C {lab_pin.sym} 10300 810 0 1 {name=l493 lab=vtrk}
C {lab_pin.sym} 10260 840 0 0 {name=l494 lab=vtrk}
C {lab_pin.sym} 10300 870 0 1 {name=l495 lab=ntk_2a}
C {lab_pin.sym} 10300 840 0 1 {name=l496 lab=vss}
C {asap7/nmos_lvt.sym} 10280 980 0 0 {name=NTK2B nfin=1}
C {lab_pin.sym} 10300 950 0 1 {name=l497 lab=ntk_2a}
C {lab_pin.sym} 10260 980 0 0 {name=l498 lab=vtrk}
C {lab_pin.sym} 10300 1010 0 1 {name=l499 lab=ntk_2b}
C {lab_pin.sym} 10300 980 0 1 {name=l500 lab=vss}
C {asap7/nmos_lvt.sym} 10800 0 0 0 {name=NTK2C nfin=1}
C {lab_pin.sym} 10820 -30 0 1 {name=l501 lab=ntk_2b}
C {lab_pin.sym} 10780 0 0 0 {name=l502 lab=vtrk}
C {lab_pin.sym} 10820 30 0 1 {name=l503 lab=vss}
C {lab_pin.sym} 10820 0 0 1 {name=l504 lab=vss}
C {asap7/nmos_lvt.sym} 10800 140 0 0 {name=NTK3A nfin=1}
C {lab_pin.sym} 10820 110 0 1 {name=l505 lab=vtrk}
C {lab_pin.sym} 10780 140 0 0 {name=l506 lab=vtrk}
C {lab_pin.sym} 10820 170 0 1 {name=l507 lab=ntk_3a}
C {lab_pin.sym} 10820 140 0 1 {name=l508 lab=vss}
C {asap7/nmos_lvt.sym} 10800 280 0 0 {name=NTK3B nfin=1}
C {lab_pin.sym} 10820 250 0 1 {name=l509 lab=ntk_3a}
C {lab_pin.sym} 10780 280 0 0 {name=l510 lab=vtrk}
C {lab_pin.sym} 10820 310 0 1 {name=l511 lab=ntk_3b}
C {lab_pin.sym} 10820 280 0 1 {name=l512 lab=vss}
C {asap7/nmos_lvt.sym} 10800 420 0 0 {name=NTK3C nfin=1}
C {lab_pin.sym} 10820 390 0 1 {name=l513 lab=ntk_3b}
C {lab_pin.sym} 10780 420 0 0 {name=l514 lab=vtrk}
C {lab_pin.sym} 10820 450 0 1 {name=l515 lab=vss}
C {lab_pin.sym} 10820 420 0 1 {name=l516 lab=vss}
C {asap7/nmos_lvt.sym} 10800 560 0 0 {name=NTK4A nfin=1}
C {lab_pin.sym} 10820 530 0 1 {name=l517 lab=vtrk}
C {lab_pin.sym} 10780 560 0 0 {name=l518 lab=vtrk}
C {lab_pin.sym} 10820 590 0 1 {name=l519 lab=ntk_4a}
C {lab_pin.sym} 10820 560 0 1 {name=l520 lab=vss}
C {asap7/nmos_lvt.sym} 10800 700 0 0 {name=NTK4B nfin=1}
C {lab_pin.sym} 10820 670 0 1 {name=l521 lab=ntk_4a}
C {lab_pin.sym} 10780 700 0 0 {name=l522 lab=vtrk}
C {lab_pin.sym} 10820 730 0 1 {name=l523 lab=ntk_4b}
C {lab_pin.sym} 10820 700 0 1 {name=l524 lab=vss}
C {asap7/nmos_lvt.sym} 10800 840 0 0 {name=NTK4C nfin=1}
C {lab_pin.sym} 10820 810 0 1 {name=l525 lab=ntk_4b}
C {lab_pin.sym} 10780 840 0 0 {name=l526 lab=vtrk}
C {lab_pin.sym} 10820 870 0 1 {name=l527 lab=vss}
C {lab_pin.sym} 10820 840 0 1 {name=l528 lab=vss}
C {asap7/nmos_lvt.sym} 10800 980 0 0 {name=NTK5A nfin=1}
C {lab_pin.sym} 10820 950 0 1 {name=l529 lab=vtrk}
C {lab_pin.sym} 10780 980 0 0 {name=l530 lab=vtrk}
C {lab_pin.sym} 10820 1010 0 1 {name=l531 lab=ntk_5a}
C {lab_pin.sym} 10820 980 0 1 {name=l532 lab=vss}
C {asap7/nmos_lvt.sym} 11320 0 0 0 {name=NTK5B nfin=1}
C {lab_pin.sym} 11340 -30 0 1 {name=l533 lab=ntk_5a}
C {lab_pin.sym} 11300 0 0 0 {name=l534 lab=vtrk}
C {lab_pin.sym} 11340 30 0 1 {name=l535 lab=ntk_5b}
C {lab_pin.sym} 11340 0 0 1 {name=l536 lab=vss}
C {asap7/nmos_lvt.sym} 11320 140 0 0 {name=NTK5C nfin=1}
C {lab_pin.sym} 11340 110 0 1 {name=l537 lab=ntk_5b}
C {lab_pin.sym} 11300 140 0 0 {name=l538 lab=vtrk}
C {lab_pin.sym} 11340 170 0 1 {name=l539 lab=vss}
C {lab_pin.sym} 11340 140 0 1 {name=l540 lab=vss}
C {asap7/nmos_lvt.sym} 11320 280 0 0 {name=NTK6A nfin=1}
C {lab_pin.sym} 11340 250 0 1 {name=l541 lab=vtrk}
C {lab_pin.sym} 11300 280 0 0 {name=l542 lab=vtrk}
C {lab_pin.sym} 11340 310 0 1 {name=l543 lab=ntk_6a}
C {lab_pin.sym} 11340 280 0 1 {name=l544 lab=vss}
C {asap7/nmos_lvt.sym} 11320 420 0 0 {name=NTK6B nfin=1}
C {lab_pin.sym} 11340 390 0 1 {name=l545 lab=ntk_6a}
C {lab_pin.sym} 11300 420 0 0 {name=l546 lab=vtrk}
C {lab_pin.sym} 11340 450 0 1 {name=l547 lab=ntk_6b}
C {lab_pin.sym} 11340 420 0 1 {name=l548 lab=vss}
C {asap7/nmos_lvt.sym} 11320 560 0 0 {name=NTK6C nfin=1}
C {lab_pin.sym} 11340 530 0 1 {name=l549 lab=ntk_6b}
C {lab_pin.sym} 11300 560 0 0 {name=l550 lab=vtrk}
C {lab_pin.sym} 11340 590 0 1 {name=l551 lab=vss}
C {lab_pin.sym} 11340 560 0 1 {name=l552 lab=vss}
C {asap7/nmos_lvt.sym} 11320 700 0 0 {name=NTK7A nfin=1}
C {lab_pin.sym} 11340 670 0 1 {name=l553 lab=vtrk}
C {lab_pin.sym} 11300 700 0 0 {name=l554 lab=vtrk}
C {lab_pin.sym} 11340 730 0 1 {name=l555 lab=ntk_7a}
C {lab_pin.sym} 11340 700 0 1 {name=l556 lab=vss}
C {asap7/nmos_lvt.sym} 11320 840 0 0 {name=NTK7B nfin=1}
C {lab_pin.sym} 11340 810 0 1 {name=l557 lab=ntk_7a}
C {lab_pin.sym} 11300 840 0 0 {name=l558 lab=vtrk}
C {lab_pin.sym} 11340 870 0 1 {name=l559 lab=ntk_7b}
C {lab_pin.sym} 11340 840 0 1 {name=l560 lab=vss}
C {asap7/nmos_lvt.sym} 11320 980 0 0 {name=NTK7C nfin=1}
C {lab_pin.sym} 11340 950 0 1 {name=l561 lab=ntk_7b}
C {lab_pin.sym} 11300 980 0 0 {name=l562 lab=vtrk}
C {lab_pin.sym} 11340 1010 0 1 {name=l563 lab=vss}
C {lab_pin.sym} 11340 980 0 1 {name=l564 lab=vss}
C {asap7/nmos_lvt.sym} 11840 0 0 0 {name=NTK8A nfin=1}
C {lab_pin.sym} 11860 -30 0 1 {name=l565 lab=vtrk}
C {lab_pin.sym} 11820 0 0 0 {name=l566 lab=vtrk}
C {lab_pin.sym} 11860 30 0 1 {name=l567 lab=ntk_8a}
C {lab_pin.sym} 11860 0 0 1 {name=l568 lab=vss}
C {asap7/nmos_lvt.sym} 11840 140 0 0 {name=NTK8B nfin=1}
C {lab_pin.sym} 11860 110 0 1 {name=l569 lab=ntk_8a}
C {lab_pin.sym} 11820 140 0 0 {name=l570 lab=vtrk}
C {lab_pin.sym} 11860 170 0 1 {name=l571 lab=ntk_8b}
C {lab_pin.sym} 11860 140 0 1 {name=l572 lab=vss}
C {asap7/nmos_lvt.sym} 11840 280 0 0 {name=NTK8C nfin=1}
C {lab_pin.sym} 11860 250 0 1 {name=l573 lab=ntk_8b}
C {lab_pin.sym} 11820 280 0 0 {name=l574 lab=vtrk}
C {lab_pin.sym} 11860 310 0 1 {name=l575 lab=vss}
C {lab_pin.sym} 11860 280 0 1 {name=l576 lab=vss}
C {asap7/nmos_lvt.sym} 11840 420 0 0 {name=NTKD nfin=2}
C {lab_pin.sym} 11860 390 0 1 {name=l577 lab=vtrk}
C {lab_pin.sym} 11820 420 0 0 {name=l578 lab=enable_b}
C {lab_pin.sym} 11860 450 0 1 {name=l579 lab=vss}
C {lab_pin.sym} 11860 420 0 1 {name=l580 lab=vss}
T {nfin 2: clamps the tracking line off} 11930 410 0 0 0.2 0.2 {}
C {asap7/cap_ideal.sym} 11840 560 0 0 {name=CTRK value=200f}
C {lab_pin.sym} 11840 530 0 1 {name=l581 lab=vtrk}
C {lab_pin.sym} 11840 590 0 1 {name=l582 lab=vss}
T {soaks up the steering kick on vbs} 11930 550 0 0 0.2 0.2 {}
