v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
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
T {Current-steering charge pump} 0 -260 0 0 0.4 0.4 {}
T {Replica loop matches up to down at vrep = vctrl, dummy follower holds the idle branch at vctrl} 0 -220 0 0 0.25 0.25 {}
T {vctrl less the threshold of a ring NMOS stack, across RTRK, sets the tracking current, which the tracking stack, the full-scale replica and both pump sides carry 1:1} 0 -190 0 0 0.25 0.25 {}
T {vref_cp biases only the amplifier tails} 0 -160 0 0 0.25 0.25 {}
T {Every device whose threshold sets a current is repeated unit instances, because the offset per instance does not fall with size} 0 -130 0 0 0.25 0.25 {}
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
T {Dummy follower} 5380 -80 0 0 0.3 0.3 {}
C {asap7/nmos_lvt.sym} 5440 0 0 0 {name=NFT nfin=3}
C {lab_pin.sym} 5460 -30 0 1 {name=l117 lab=ftail}
C {lab_pin.sym} 5420 0 0 0 {name=l118 lab=vbn}
C {lab_pin.sym} 5460 30 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 5460 0 0 1 {name=l120 lab=vss}
T {10 uA: covers the idle mismatch} 5530 -10 0 0 0.2 0.2 {}
C {asap7/nmos_lvt.sym} 5440 140 0 0 {name=NF1 nfin=16}
C {lab_pin.sym} 5460 110 0 1 {name=l121 lab=fd1}
C {lab_pin.sym} 5420 140 0 0 {name=l122 lab=vctrl}
C {lab_pin.sym} 5460 170 0 1 {name=l123 lab=ftail}
C {lab_pin.sym} 5460 140 0 1 {name=l124 lab=vss}
T {wide pair: low Vgs for vctrl = 0.3 V} 5530 130 0 0 0.2 0.2 {}
C {asap7/nmos_lvt.sym} 5440 280 0 0 {name=NF2 nfin=16}
C {lab_pin.sym} 5460 250 0 1 {name=l125 lab=dummy}
C {lab_pin.sym} 5420 280 0 0 {name=l126 lab=dummy}
C {lab_pin.sym} 5460 310 0 1 {name=l127 lab=ftail}
C {lab_pin.sym} 5460 280 0 1 {name=l128 lab=vss}
T {matches NF1} 5530 270 0 0 0.2 0.2 {}
C {asap7/pmos_lvt.sym} 5440 420 0 0 {name=NFL1 nfin=4}
C {lab_pin.sym} 5460 390 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 5420 420 0 0 {name=l130 lab=fd1}
C {lab_pin.sym} 5460 450 0 1 {name=l131 lab=fd1}
C {lab_pin.sym} 5460 420 0 1 {name=l132 lab=vdd}
T {nfin 4: mirror load at 5 uA} 5530 410 0 0 0.2 0.2 {}
C {asap7/pmos_lvt.sym} 5440 560 0 0 {name=NFL2 nfin=4}
C {lab_pin.sym} 5460 530 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 5420 560 0 0 {name=l134 lab=fd1}
C {lab_pin.sym} 5460 590 0 1 {name=l135 lab=dummy}
C {lab_pin.sym} 5460 560 0 1 {name=l136 lab=vdd}
T {matches NFL1} 5530 550 0 0 0.2 0.2 {}
C {asap7/cap_ideal.sym} 5440 700 0 0 {name=CDUM value=100f}
C {lab_pin.sym} 5440 670 0 1 {name=l137 lab=dummy}
C {lab_pin.sym} 5440 730 0 1 {name=l138 lab=vss}
T {absorbs the steering transients} 5530 690 0 0 0.2 0.2 {}
T {Hold buffer} 5980 -80 0 0 0.3 0.3 {}
C {asap7/nmos_lvt.sym} 6040 0 0 0 {name=NHT nfin=3}
C {lab_pin.sym} 6060 -30 0 1 {name=l139 lab=htail}
C {lab_pin.sym} 6020 0 0 0 {name=l140 lab=vbh}
C {lab_pin.sym} 6060 30 0 1 {name=l141 lab=vss}
C {lab_pin.sym} 6060 0 0 1 {name=l142 lab=vss}
T {10 uA tail, on only in hold} 6130 -10 0 0 0.2 0.2 {}
C {asap7/nmos_lvt.sym} 6040 140 0 0 {name=NH1 nfin=16}
C {lab_pin.sym} 6060 110 0 1 {name=l143 lab=hd1}
C {lab_pin.sym} 6020 140 0 0 {name=l144 lab=vctrl}
C {lab_pin.sym} 6060 170 0 1 {name=l145 lab=htail}
C {lab_pin.sym} 6060 140 0 1 {name=l146 lab=vss}
T {wide pair: starts from vctrl = 0} 6130 130 0 0 0.2 0.2 {}
C {asap7/nmos_lvt.sym} 6040 280 0 0 {name=NH2 nfin=16}
C {lab_pin.sym} 6060 250 0 1 {name=l147 lab=hg}
C {lab_pin.sym} 6020 280 0 0 {name=l148 lab=vmid}
C {lab_pin.sym} 6060 310 0 1 {name=l149 lab=htail}
C {lab_pin.sym} 6060 280 0 1 {name=l150 lab=vss}
T {matches NH1} 6130 270 0 0 0.2 0.2 {}
C {asap7/pmos_lvt.sym} 6040 420 0 0 {name=NHL1 nfin=4}
C {lab_pin.sym} 6060 390 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 6020 420 0 0 {name=l152 lab=hd1}
C {lab_pin.sym} 6060 450 0 1 {name=l153 lab=hd1}
C {lab_pin.sym} 6060 420 0 1 {name=l154 lab=vdd}
T {nfin 4: mirror load at 5 uA} 6130 410 0 0 0.2 0.2 {}
C {asap7/pmos_lvt.sym} 6040 560 0 0 {name=NHL2 nfin=4}
C {lab_pin.sym} 6060 530 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 6020 560 0 0 {name=l156 lab=hd1}
C {lab_pin.sym} 6060 590 0 1 {name=l157 lab=hg}
C {lab_pin.sym} 6060 560 0 1 {name=l158 lab=vdd}
T {matches NHL1} 6130 550 0 0 0.2 0.2 {}
C {asap7/pmos_lvt.sym} 6040 700 0 0 {name=NHU nfin=2}
C {lab_pin.sym} 6060 670 0 1 {name=l159 lab=vdd}
C {lab_pin.sym} 6020 700 0 0 {name=l160 lab=hold_on}
C {lab_pin.sym} 6060 730 0 1 {name=l161 lab=hg}
C {lab_pin.sym} 6060 700 0 1 {name=l162 lab=vdd}
T {nfin 2: parks the driver gate at vdd} 6130 690 0 0 0.2 0.2 {}
C {asap7/cap_ideal.sym} 6040 840 0 0 {name=CHG value=300f}
C {lab_pin.sym} 6040 810 0 1 {name=l163 lab=hg}
C {lab_pin.sym} 6040 870 0 1 {name=l164 lab=vss}
T {dominant pole against the 2 kohm filter load} 6130 830 0 0 0.2 0.2 {}
C {asap7/pmos_lvt.sym} 6040 980 0 0 {name=NHE nfin=32}
C {lab_pin.sym} 6060 950 0 1 {name=l165 lab=vdd}
C {lab_pin.sym} 6020 980 0 0 {name=l166 lab=hold_on_b}
C {lab_pin.sym} 6060 1010 0 1 {name=l167 lab=hsrc}
C {lab_pin.sym} 6060 980 0 1 {name=l168 lab=vdd}
T {series switch: no leakage into vctrl when off} 6130 970 0 0 0.2 0.2 {}
C {asap7/pmos_lvt.sym} 6560 0 0 0 {name=NHD nfin=32}
C {lab_pin.sym} 6580 -30 0 1 {name=l169 lab=hsrc}
C {lab_pin.sym} 6540 0 0 0 {name=l170 lab=hg}
C {lab_pin.sym} 6580 30 0 1 {name=l171 lab=vctrl}
C {lab_pin.sym} 6580 0 0 1 {name=l172 lab=vdd}
T {nfin 32: sources the filter charge} 6650 -10 0 0 0.2 0.2 {}
C {asap7/nmos_lvt.sym} 6560 140 0 0 {name=NHK1 nfin=12}
C {lab_pin.sym} 6580 110 0 1 {name=l173 lab=vctrl}
C {lab_pin.sym} 6540 140 0 0 {name=l174 lab=vbh}
C {lab_pin.sym} 6580 170 0 1 {name=l175 lab=nhk_1}
C {lab_pin.sym} 6580 140 0 1 {name=l176 lab=vss}
T {class-A pull-down} 6650 130 0 0 0.2 0.2 {}
C {asap7/nmos_lvt.sym} 6560 280 0 0 {name=NHK2 nfin=12}
C {lab_pin.sym} 6580 250 0 1 {name=l177 lab=nhk_1}
C {lab_pin.sym} 6540 280 0 0 {name=l178 lab=vbh}
C {lab_pin.sym} 6580 310 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 6580 280 0 1 {name=l180 lab=vss}
T {Replica amplifier} 2540 -80 0 0 0.3 0.3 {}
C {asap7/nmos_lvt.sym} 2600 0 0 0 {name=NAT[1:3] nfin=1}
C {lab_pin.sym} 2620 -30 0 1 {name=l181 lab=atail}
C {lab_pin.sym} 2580 0 0 0 {name=l182 lab=vtrk}
C {lab_pin.sym} 2620 30 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 2620 0 0 1 {name=l184 lab=vss}
T {tail follows the tracking unit. Three units, because one moved the up current 4 % at 90 % of the span} 2670 -10 0 0 0.15 0.15 {}
C {asap7/res_ideal.sym} 2600 420 0 0 {name=RSEN value=20k}
C {lab_pin.sym} 2600 390 0 1 {name=l193 lab=vctrl}
C {lab_pin.sym} 2600 450 0 1 {name=l194 lab=vsense}
T {low-pass: the replica tracks vctrl, not its ripple} 2690 410 0 0 0.2 0.2 {}
C {asap7/cap_ideal.sym} 2600 560 0 0 {name=CSEN value=500f}
C {lab_pin.sym} 2600 530 0 1 {name=l195 lab=vsense}
C {lab_pin.sym} 2600 590 0 1 {name=l196 lab=vss}
T {10 ns: slower than the replica loop} 2690 550 0 0 0.2 0.2 {}
C {asap7/cap_ideal.sym} 2600 700 0 0 {name=CREP value=800f}
C {lab_pin.sym} 2600 670 0 1 {name=l197 lab=vrep}
C {lab_pin.sym} 2600 730 0 1 {name=l198 lab=vss}
T {800f: dominant pole of the replica loop, scaled with the full-scale replica} 2690 690 0 0 0.2 0.2 {}
C {asap7/res_ideal.sym} 2600 840 0 0 {name=RTRK value=3.2k}
C {lab_pin.sym} 2600 810 0 1 {name=l199 lab=vrp}
C {lab_pin.sym} 2600 870 0 1 {name=l200 lab=vss}
T {3.2k: sets the full pump current. Filter kind, so Icp R holds over r_scale} 2690 830 0 0 0.2 0.2 {}
C {asap7/nmos_lvt.sym} 2600 980 0 0 {name=NTEN nfin=32}
C {lab_pin.sym} 2620 950 0 1 {name=l201 lab=tdiode}
C {lab_pin.sym} 2580 980 0 0 {name=l202 lab=enable}
C {lab_pin.sym} 2620 1010 0 1 {name=l203 lab=tdrain}
C {lab_pin.sym} 2620 980 0 1 {name=l204 lab=vss}
T {nfin 32: drain side, out of the Rp path, sized for the full tracking current} 2670 970 0 0 0.15 0.15 {}
T {Tracking switches} 3160 -80 0 0 0.3 0.3 {}
C {asap7/pmos_lvt.sym} 3220 0 0 0 {name=NTPU nfin=2}
C {lab_pin.sym} 3240 -30 0 1 {name=l205 lab=vdd}
C {lab_pin.sym} 3200 0 0 0 {name=l206 lab=enable}
C {lab_pin.sym} 3240 30 0 1 {name=l207 lab=tdiode}
C {lab_pin.sym} 3240 0 0 1 {name=l208 lab=vdd}
T {nfin 2: parks the mirror gate when off} 3290 -10 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 3220 140 0 0 {name=NTKD nfin=2}
C {lab_pin.sym} 3240 110 0 1 {name=l209 lab=vtrk}
C {lab_pin.sym} 3200 140 0 0 {name=l210 lab=enable_b}
C {lab_pin.sym} 3240 170 0 1 {name=l211 lab=vss}
C {lab_pin.sym} 3240 140 0 1 {name=l212 lab=vss}
T {nfin 2: clamps the tracking line off} 3290 130 0 0 0.15 0.15 {}
C {asap7/cap_ideal.sym} 3220 280 0 0 {name=CTRK value=200f}
C {lab_pin.sym} 3220 250 0 1 {name=l213 lab=vtrk}
C {lab_pin.sym} 3220 310 0 1 {name=l214 lab=vss}
T {soaks up the steering kick on vbs} 3310 270 0 0 0.2 0.2 {}
T {Steered pump} 0 1460 0 0 0.3 0.3 {}
T {Sources and replica of 64 units of one fin. With 32, one die of ten parted up and down by 18.6 % at vmid (tt)} 0 1490 0 0 0.2 0.2 {}
T {up source, 3-stack of 64 units. A 2-stack of 64 fins kept its current to 0.584 V at tt and moved the span top 34 mV up} -20 1550 0 0 0.2 0.2 {}
C {asap7/pmos_lvt.sym} 0 1620 0 0 {name=NUSA[1:64] nfin=1}
C {lab_pin.sym} 20 1590 0 1 {name=l215 lab=vdd}
C {lab_pin.sym} -20 1620 0 0 {name=l216 lab=vbpm}
C {lab_pin.sym} 20 1650 0 1 {name=l217 lab=nus_1}
C {lab_pin.sym} 20 1620 0 1 {name=l218 lab=vdd}
T {64 units, each with its own threshold shift} 70 1610 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 0 1760 0 0 {name=NUSB[1:64] nfin=1}
C {lab_pin.sym} 20 1730 0 1 {name=l471 lab=nus_1}
C {lab_pin.sym} -20 1760 0 0 {name=l472 lab=vbpm}
C {lab_pin.sym} 20 1790 0 1 {name=l473 lab=nus_2}
C {lab_pin.sym} 20 1760 0 1 {name=l474 lab=vdd}
C {asap7/pmos_lvt.sym} 0 1900 0 0 {name=NUSC[1:64] nfin=1}
C {lab_pin.sym} 20 1870 0 1 {name=l727 lab=nus_2}
C {lab_pin.sym} -20 1900 0 0 {name=l728 lab=vbpm}
C {lab_pin.sym} 20 1930 0 1 {name=l729 lab=pu}
C {lab_pin.sym} 20 1900 0 1 {name=l730 lab=vdd}
T {up switch, 24 units: about 20 mV drop at 40 uA} -20 2030 0 0 0.2 0.2 {}
C {asap7/pmos_lvt.sym} 0 2100 0 0 {name=NUV[1:24] nfin=1}
C {lab_pin.sym} 20 2070 0 1 {name=l983 lab=pu}
C {lab_pin.sym} -20 2100 0 0 {name=l984 lab=up_b}
C {lab_pin.sym} 20 2130 0 1 {name=l985 lab=vctrl}
C {lab_pin.sym} 20 2100 0 1 {name=l986 lab=vdd}
T {24 units, each with its own threshold shift} 70 2090 0 0 0.15 0.15 {}
T {matches NUV so the source sees one load} -20 2230 0 0 0.2 0.2 {}
C {asap7/pmos_lvt.sym} 0 2300 0 0 {name=NUD[1:24] nfin=1}
C {lab_pin.sym} 20 2270 0 1 {name=l1079 lab=pu}
C {lab_pin.sym} -20 2300 0 0 {name=l1080 lab=up}
C {lab_pin.sym} 20 2330 0 1 {name=l1081 lab=dummy}
C {lab_pin.sym} 20 2300 0 1 {name=l1082 lab=vdd}
T {24 units, each with its own threshold shift} 70 2290 0 0 0.15 0.15 {}
T {down switch, 8 units: about 20 mV drop at 40 uA} -20 2430 0 0 0.2 0.2 {}
C {asap7/nmos_lvt.sym} 0 2500 0 0 {name=NDV[1:8] nfin=1}
C {lab_pin.sym} 20 2470 0 1 {name=l1175 lab=vctrl}
C {lab_pin.sym} -20 2500 0 0 {name=l1176 lab=dn}
C {lab_pin.sym} 20 2530 0 1 {name=l1177 lab=nd}
C {lab_pin.sym} 20 2500 0 1 {name=l1178 lab=vss}
T {8 units, each with its own threshold shift} 70 2490 0 0 0.15 0.15 {}
T {matches NDV} -20 2630 0 0 0.2 0.2 {}
C {asap7/nmos_lvt.sym} 0 2700 0 0 {name=NDD[1:8] nfin=1}
C {lab_pin.sym} 20 2670 0 1 {name=l1207 lab=dummy}
C {lab_pin.sym} -20 2700 0 0 {name=l1208 lab=dn_b}
C {lab_pin.sym} 20 2730 0 1 {name=l1209 lab=nd}
C {lab_pin.sym} 20 2700 0 1 {name=l1210 lab=vss}
T {8 units, each with its own threshold shift} 70 2690 0 0 0.15 0.15 {}
T {down source, 3-stack of 64 units, as the tracking stack} -20 2830 0 0 0.2 0.2 {}
C {asap7/nmos_lvt.sym} 0 2900 0 0 {name=NDSA[1:64] nfin=1}
C {lab_pin.sym} 20 2870 0 1 {name=l1239 lab=nd}
C {lab_pin.sym} -20 2900 0 0 {name=l1240 lab=vbs}
C {lab_pin.sym} 20 2930 0 1 {name=l1241 lab=nds_1}
C {lab_pin.sym} 20 2900 0 1 {name=l1242 lab=vss}
T {64 units, each with its own threshold shift} 70 2890 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 0 3040 0 0 {name=NDSB[1:64] nfin=1}
C {lab_pin.sym} 20 3010 0 1 {name=l1495 lab=nds_1}
C {lab_pin.sym} -20 3040 0 0 {name=l1496 lab=vbs}
C {lab_pin.sym} 20 3070 0 1 {name=l1497 lab=nds_2}
C {lab_pin.sym} 20 3040 0 1 {name=l1498 lab=vss}
C {asap7/nmos_lvt.sym} 0 3180 0 0 {name=NDSC[1:64] nfin=1}
C {lab_pin.sym} 20 3150 0 1 {name=l1751 lab=nds_2}
C {lab_pin.sym} -20 3180 0 0 {name=l1752 lab=vbs}
C {lab_pin.sym} 20 3210 0 1 {name=l1753 lab=vss}
C {lab_pin.sym} 20 3180 0 1 {name=l1754 lab=vss}
T {Replica branch} 0 3440 0 0 0.3 0.3 {}
T {Full scale: a copy of the up and down paths held at vrep = vctrl} 0 3470 0 0 0.2 0.2 {}
T {replica up source, as NUS} -20 3530 0 0 0.2 0.2 {}
C {asap7/pmos_lvt.sym} 0 3600 0 0 {name=NRSA[1:64] nfin=1}
C {lab_pin.sym} 20 3570 0 1 {name=l2007 lab=vdd}
C {lab_pin.sym} -20 3600 0 0 {name=l2008 lab=vbp}
C {lab_pin.sym} 20 3630 0 1 {name=l2009 lab=nrs_1}
C {lab_pin.sym} 20 3600 0 1 {name=l2010 lab=vdd}
T {64 units, each with its own threshold shift} 70 3590 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 0 3740 0 0 {name=NRSB[1:64] nfin=1}
C {lab_pin.sym} 20 3710 0 1 {name=l2263 lab=nrs_1}
C {lab_pin.sym} -20 3740 0 0 {name=l2264 lab=vbp}
C {lab_pin.sym} 20 3770 0 1 {name=l2265 lab=nrs_2}
C {lab_pin.sym} 20 3740 0 1 {name=l2266 lab=vdd}
C {asap7/pmos_lvt.sym} 0 3880 0 0 {name=NRSC[1:64] nfin=1}
C {lab_pin.sym} 20 3850 0 1 {name=l2519 lab=nrs_2}
C {lab_pin.sym} -20 3880 0 0 {name=l2520 lab=vbp}
C {lab_pin.sym} 20 3910 0 1 {name=l2521 lab=rpu}
C {lab_pin.sym} 20 3880 0 1 {name=l2522 lab=vdd}
T {as NUV, always on} -20 4010 0 0 0.2 0.2 {}
C {asap7/pmos_lvt.sym} 0 4080 0 0 {name=NRUV[1:24] nfin=1}
C {lab_pin.sym} 20 4050 0 1 {name=l2775 lab=rpu}
C {lab_pin.sym} -20 4080 0 0 {name=l2776 lab=vss}
C {lab_pin.sym} 20 4110 0 1 {name=l2777 lab=vrep}
C {lab_pin.sym} 20 4080 0 1 {name=l2778 lab=vdd}
T {24 units, each with its own threshold shift} 70 4070 0 0 0.15 0.15 {}
T {as NDV, always on} -20 4210 0 0 0.2 0.2 {}
C {asap7/nmos_lvt.sym} 0 4280 0 0 {name=NRDV[1:8] nfin=1}
C {lab_pin.sym} 20 4250 0 1 {name=l2871 lab=vrep}
C {lab_pin.sym} -20 4280 0 0 {name=l2872 lab=vdd}
C {lab_pin.sym} 20 4310 0 1 {name=l2873 lab=rnd}
C {lab_pin.sym} 20 4280 0 1 {name=l2874 lab=vss}
T {8 units, each with its own threshold shift} 70 4270 0 0 0.15 0.15 {}
T {replica down source, as NDS} -20 4410 0 0 0.2 0.2 {}
C {asap7/nmos_lvt.sym} 0 4480 0 0 {name=NRKA[1:64] nfin=1}
C {lab_pin.sym} 20 4450 0 1 {name=l2903 lab=rnd}
C {lab_pin.sym} -20 4480 0 0 {name=l2904 lab=vtrk}
C {lab_pin.sym} 20 4510 0 1 {name=l2905 lab=nrk_1}
C {lab_pin.sym} 20 4480 0 1 {name=l2906 lab=vss}
T {64 units, each with its own threshold shift} 70 4470 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 0 4620 0 0 {name=NRKB[1:64] nfin=1}
C {lab_pin.sym} 20 4590 0 1 {name=l3159 lab=nrk_1}
C {lab_pin.sym} -20 4620 0 0 {name=l3160 lab=vtrk}
C {lab_pin.sym} 20 4650 0 1 {name=l3161 lab=nrk_2}
C {lab_pin.sym} 20 4620 0 1 {name=l3162 lab=vss}
C {asap7/nmos_lvt.sym} 0 4760 0 0 {name=NRKC[1:64] nfin=1}
C {lab_pin.sym} 20 4730 0 1 {name=l3415 lab=nrk_2}
C {lab_pin.sym} -20 4760 0 0 {name=l3416 lab=vtrk}
C {lab_pin.sym} 20 4790 0 1 {name=l3417 lab=vss}
C {lab_pin.sym} 20 4760 0 1 {name=l3418 lab=vss}
T {Replica amplifier pair and load} 0 5020 0 0 0.3 0.3 {}
T {pair, vrep side, 16 units: works with 70 mV on the tail at vctrl = 0.3 V} -20 5080 0 0 0.2 0.2 {}
C {asap7/nmos_lvt.sym} 0 5150 0 0 {name=NA1[1:16] nfin=1}
C {lab_pin.sym} 20 5120 0 1 {name=l3671 lab=ad1}
C {lab_pin.sym} -20 5150 0 0 {name=l3672 lab=vrep}
C {lab_pin.sym} 20 5180 0 1 {name=l3673 lab=atail}
C {lab_pin.sym} 20 5150 0 1 {name=l3674 lab=vss}
T {16 units, each with its own threshold shift} 70 5140 0 0 0.15 0.15 {}
T {pair, vsense side: matches NA1} -20 5280 0 0 0.2 0.2 {}
C {asap7/nmos_lvt.sym} 0 5350 0 0 {name=NA2[1:16] nfin=1}
C {lab_pin.sym} 20 5320 0 1 {name=l3735 lab=vbp}
C {lab_pin.sym} -20 5350 0 0 {name=l3736 lab=vsense}
C {lab_pin.sym} 20 5380 0 1 {name=l3737 lab=atail}
C {lab_pin.sym} 20 5350 0 1 {name=l3738 lab=vss}
T {16 units, each with its own threshold shift} 70 5340 0 0 0.15 0.15 {}
T {load diode, 4 units, matches NAM} -20 5480 0 0 0.2 0.2 {}
C {asap7/pmos_lvt.sym} 0 5550 0 0 {name=NALA[1:4] nfin=1}
C {lab_pin.sym} 20 5520 0 1 {name=l3799 lab=vdd}
C {lab_pin.sym} -20 5550 0 0 {name=l3800 lab=ad1}
C {lab_pin.sym} 20 5580 0 1 {name=l3801 lab=nal_1}
C {lab_pin.sym} 20 5550 0 1 {name=l3802 lab=vdd}
T {4 units, each with its own threshold shift} 70 5540 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 0 5690 0 0 {name=NALB[1:4] nfin=1}
C {lab_pin.sym} 20 5660 0 1 {name=l3815 lab=nal_1}
C {lab_pin.sym} -20 5690 0 0 {name=l3816 lab=ad1}
C {lab_pin.sym} 20 5720 0 1 {name=l3817 lab=ad1}
C {lab_pin.sym} 20 5690 0 1 {name=l3818 lab=vdd}
T {diode load: low gain, fast loop} -20 5820 0 0 0.2 0.2 {}
C {asap7/pmos_lvt.sym} 0 5890 0 0 {name=NAMA[1:4] nfin=1}
C {lab_pin.sym} 20 5860 0 1 {name=l3831 lab=vdd}
C {lab_pin.sym} -20 5890 0 0 {name=l3832 lab=vbp}
C {lab_pin.sym} 20 5920 0 1 {name=l3833 lab=nam_1}
C {lab_pin.sym} 20 5890 0 1 {name=l3834 lab=vdd}
T {4 units, each with its own threshold shift} 70 5880 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 0 6030 0 0 {name=NAMB[1:4] nfin=1}
C {lab_pin.sym} 20 6000 0 1 {name=l3847 lab=nam_1}
C {lab_pin.sym} -20 6030 0 0 {name=l3848 lab=vbp}
C {lab_pin.sym} 20 6060 0 1 {name=l3849 lab=vbp}
C {lab_pin.sym} 20 6030 0 1 {name=l3850 lab=vdd}
T {Tracking reference} 0 6290 0 0 0.3 0.3 {}
T {Follower, mirror and tracking stack of 64 units each, at the full pump current} 0 6320 0 0 0.2 0.2 {}
T {ring NMOS stack as a follower: vrp sits one ring threshold below vctrl} -20 6380 0 0 0.2 0.2 {}
C {asap7/nmos_lvt.sym} 0 6450 0 0 {name=NTFA[1:64] nfin=2}
C {lab_pin.sym} 20 6420 0 1 {name=l3863 lab=tdrain}
C {lab_pin.sym} -20 6450 0 0 {name=l3864 lab=vsense}
C {lab_pin.sym} 20 6480 0 1 {name=l3865 lab=ntf_1}
C {lab_pin.sym} 20 6450 0 1 {name=l3866 lab=vss}
T {64 units, each with its own threshold shift} 70 6440 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 0 6590 0 0 {name=NTFB[1:64] nfin=2}
C {lab_pin.sym} 20 6560 0 1 {name=l4119 lab=ntf_1}
C {lab_pin.sym} -20 6590 0 0 {name=l4120 lab=vsense}
C {lab_pin.sym} 20 6620 0 1 {name=l4121 lab=vrp}
C {lab_pin.sym} 20 6590 0 1 {name=l4122 lab=vss}
T {mirror diode} -20 6720 0 0 0.2 0.2 {}
C {asap7/pmos_lvt.sym} 0 6790 0 0 {name=NTDA[1:64] nfin=1}
C {lab_pin.sym} 20 6760 0 1 {name=l4375 lab=vdd}
C {lab_pin.sym} -20 6790 0 0 {name=l4376 lab=tdiode}
C {lab_pin.sym} 20 6820 0 1 {name=l4377 lab=ntd_1}
C {lab_pin.sym} 20 6790 0 1 {name=l4378 lab=vdd}
T {64 units, each with its own threshold shift} 70 6780 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 0 6930 0 0 {name=NTDB[1:64] nfin=1}
C {lab_pin.sym} 20 6900 0 1 {name=l4631 lab=ntd_1}
C {lab_pin.sym} -20 6930 0 0 {name=l4632 lab=tdiode}
C {lab_pin.sym} 20 6960 0 1 {name=l4633 lab=tdiode}
C {lab_pin.sym} 20 6930 0 1 {name=l4634 lab=vdd}
T {1:1 into the tracking stack} -20 7060 0 0 0.2 0.2 {}
C {asap7/pmos_lvt.sym} 0 7130 0 0 {name=NTMA[1:64] nfin=1}
C {lab_pin.sym} 20 7100 0 1 {name=l4887 lab=vdd}
C {lab_pin.sym} -20 7130 0 0 {name=l4888 lab=tdiode}
C {lab_pin.sym} 20 7160 0 1 {name=l4889 lab=ntm_1}
C {lab_pin.sym} 20 7130 0 1 {name=l4890 lab=vdd}
T {64 units, each with its own threshold shift} 70 7120 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 0 7270 0 0 {name=NTMB[1:64] nfin=1}
C {lab_pin.sym} 20 7240 0 1 {name=l5143 lab=ntm_1}
C {lab_pin.sym} -20 7270 0 0 {name=l5144 lab=tdiode}
C {lab_pin.sym} 20 7300 0 1 {name=l5145 lab=vtrk}
C {lab_pin.sym} 20 7270 0 1 {name=l5146 lab=vdd}
T {tracking stack: same unit as NRK and NDS} -20 7400 0 0 0.2 0.2 {}
C {asap7/nmos_lvt.sym} 0 7470 0 0 {name=NTKA[1:64] nfin=1}
C {lab_pin.sym} 20 7440 0 1 {name=l5399 lab=vtrk}
C {lab_pin.sym} -20 7470 0 0 {name=l5400 lab=vtrk}
C {lab_pin.sym} 20 7500 0 1 {name=l5401 lab=ntk_1}
C {lab_pin.sym} 20 7470 0 1 {name=l5402 lab=vss}
T {64 units, each with its own threshold shift} 70 7460 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 0 7610 0 0 {name=NTKB[1:64] nfin=1}
C {lab_pin.sym} 20 7580 0 1 {name=l5655 lab=ntk_1}
C {lab_pin.sym} -20 7610 0 0 {name=l5656 lab=vtrk}
C {lab_pin.sym} 20 7640 0 1 {name=l5657 lab=ntk_2}
C {lab_pin.sym} 20 7610 0 1 {name=l5658 lab=vss}
C {asap7/nmos_lvt.sym} 0 7750 0 0 {name=NTKC[1:64] nfin=1}
C {lab_pin.sym} 20 7720 0 1 {name=l5911 lab=ntk_2}
C {lab_pin.sym} -20 7750 0 0 {name=l5912 lab=vtrk}
C {lab_pin.sym} 20 7780 0 1 {name=l5913 lab=vss}
C {lab_pin.sym} 20 7750 0 1 {name=l5914 lab=vss}
