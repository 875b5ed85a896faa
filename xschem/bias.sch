v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Constant-gm bias} 0 -260 0 0 0.4 0.4 {}
T {PMOS mirror outputs of 10 uA, ladder at 3.2/7, 4/7 and 4.8/7 of vdd} 0 -220 0 0 0.25 0.25 {}
T {vref_cp is the gate of a 3-stack nfin 8 NMOS diode carrying 10 uA, the charge pump's unit sink} 0 -190 0 0 0.25 0.25 {}
C {ipin.sym} 0 0 0 1 {name=p1 lab=enable}
C {opin.sym} 0 40 0 0 {name=p2 lab=ibias_reg}
C {opin.sym} 0 80 0 0 {name=p3 lab=ibias_buf}
C {opin.sym} 0 120 0 0 {name=p4 lab=vref_cp}
C {opin.sym} 0 160 0 0 {name=p5 lab=vmid}
C {opin.sym} 0 200 0 0 {name=p6 lab=vlow}
C {opin.sym} 0 240 0 0 {name=p7 lab=vhigh}
C {iopin.sym} 0 280 0 0 {name=p8 lab=vdd}
C {iopin.sym} 0 320 0 0 {name=p9 lab=vss}
T {Enable} 300 -80 0 0 0.3 0.3 {}
C {asap7/pmos_lvt.sym} 360 0 0 0 {name=NEP nfin=2}
C {lab_pin.sym} 380 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 340 0 0 0 {name=l2 lab=enable}
C {lab_pin.sym} 380 30 0 1 {name=l3 lab=enable_b}
C {lab_pin.sym} 380 0 0 1 {name=l4 lab=vdd}
T {nfin 2: static control} 450 -10 0 0 0.2 0.2 {}
C {asap7/nmos_lvt.sym} 360 140 0 0 {name=NEN nfin=2}
C {lab_pin.sym} 380 110 0 1 {name=l5 lab=enable_b}
C {lab_pin.sym} 340 140 0 0 {name=l6 lab=enable}
C {lab_pin.sym} 380 170 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 380 140 0 1 {name=l8 lab=vss}
T {nfin 2: static control} 450 130 0 0 0.2 0.2 {}
C {asap7/pmos_lvt.sym} 360 280 0 0 {name=NOFFP nfin=2}
C {lab_pin.sym} 380 250 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 340 280 0 0 {name=l10 lab=enable}
C {lab_pin.sym} 380 310 0 1 {name=l11 lab=vpg}
C {lab_pin.sym} 380 280 0 1 {name=l12 lab=vdd}
T {nfin 2: holds the mirror off} 450 270 0 0 0.2 0.2 {}
C {asap7/nmos_lvt.sym} 360 420 0 0 {name=NOFFN nfin=2}
C {lab_pin.sym} 380 390 0 1 {name=l13 lab=ngate}
C {lab_pin.sym} 340 420 0 0 {name=l14 lab=enable_b}
C {lab_pin.sym} 380 450 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 380 420 0 1 {name=l16 lab=vss}
T {nfin 2: clamps the core off} 450 410 0 0 0.2 0.2 {}
C {asap7/nmos_lvt.sym} 360 560 0 0 {name=NOFFR nfin=2}
C {lab_pin.sym} 380 530 0 1 {name=l17 lab=vref_cp}
C {lab_pin.sym} 340 560 0 0 {name=l18 lab=enable_b}
C {lab_pin.sym} 380 590 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 380 560 0 1 {name=l20 lab=vss}
T {nfin 2: pump gate line to 0 when off} 450 550 0 0 0.2 0.2 {}
T {Beta multiplier core} 900 -80 0 0 0.3 0.3 {}
C {asap7/pmos_lvt.sym} 960 0 0 0 {name=NPA1 nfin=4}
C {lab_pin.sym} 980 -30 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 940 0 0 0 {name=l22 lab=vpg}
C {lab_pin.sym} 980 30 0 1 {name=l23 lab=npa_1}
C {lab_pin.sym} 980 0 0 1 {name=l24 lab=vdd}
T {2-stack: evens out the Vds of both branches} 1050 -10 0 0 0.2 0.2 {}
C {asap7/pmos_lvt.sym} 960 140 0 0 {name=NPA2 nfin=4}
C {lab_pin.sym} 980 110 0 1 {name=l25 lab=npa_1}
C {lab_pin.sym} 940 140 0 0 {name=l26 lab=vpg}
C {lab_pin.sym} 980 170 0 1 {name=l27 lab=ngate}
C {lab_pin.sym} 980 140 0 1 {name=l28 lab=vdd}
C {asap7/nmos_lvt.sym} 960 280 0 0 {name=NMA1 nfin=4}
C {lab_pin.sym} 980 250 0 1 {name=l29 lab=ngate}
C {lab_pin.sym} 940 280 0 0 {name=l30 lab=ngate}
C {lab_pin.sym} 980 310 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 980 280 0 1 {name=l32 lab=vss}
T {nfin 4: unit diode, moderate inversion} 1050 270 0 0 0.2 0.2 {}
C {asap7/pmos_lvt.sym} 960 420 0 0 {name=NPB1 nfin=4}
C {lab_pin.sym} 980 390 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 940 420 0 0 {name=l34 lab=vpg}
C {lab_pin.sym} 980 450 0 1 {name=l35 lab=npb_1}
C {lab_pin.sym} 980 420 0 1 {name=l36 lab=vdd}
T {matches NPA} 1050 410 0 0 0.2 0.2 {}
C {asap7/pmos_lvt.sym} 960 560 0 0 {name=NPB2 nfin=4}
C {lab_pin.sym} 980 530 0 1 {name=l37 lab=npb_1}
C {lab_pin.sym} 940 560 0 0 {name=l38 lab=vpg}
C {lab_pin.sym} 980 590 0 1 {name=l39 lab=vpg}
C {lab_pin.sym} 980 560 0 1 {name=l40 lab=vdd}
C {asap7/nmos_lvt.sym} 960 700 0 0 {name=NMB1 nfin=32}
C {lab_pin.sym} 980 670 0 1 {name=l41 lab=vpg}
C {lab_pin.sym} 940 700 0 0 {name=l42 lab=ngate}
C {lab_pin.sym} 980 730 0 1 {name=l43 lab=vsrc}
C {lab_pin.sym} 980 700 0 1 {name=l44 lab=vss}
T {nfin 32: 8x the diode sets the gm} 1050 690 0 0 0.2 0.2 {}
C {asap7/res_ideal.sym} 960 840 0 0 {name=RCORE value=7.8k}
C {lab_pin.sym} 960 810 0 1 {name=l45 lab=vsrc}
C {lab_pin.sym} 960 870 0 1 {name=l46 lab=vss}
T {sets 10 uA through gm = 1/R} 1050 830 0 0 0.2 0.2 {}
T {Start-up} 1500 -80 0 0 0.3 0.3 {}
C {asap7/pmos_lvt.sym} 1560 0 0 0 {name=NSE nfin=1}
C {lab_pin.sym} 1580 -30 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 1540 0 0 0 {name=l48 lab=enable_b}
C {lab_pin.sym} 1580 30 0 1 {name=l49 lab=sp_0}
C {lab_pin.sym} 1580 0 0 1 {name=l50 lab=vdd}
T {nfin 1: gates the start-up off} 1650 -10 0 0 0.2 0.2 {}
C {asap7/pmos_lvt.sym} 1560 140 0 0 {name=NSP1 nfin=1}
C {lab_pin.sym} 1580 110 0 1 {name=l51 lab=sp_0}
C {lab_pin.sym} 1540 140 0 0 {name=l52 lab=ngate}
C {lab_pin.sym} 1580 170 0 1 {name=l53 lab=sp_1}
C {lab_pin.sym} 1580 140 0 1 {name=l54 lab=vdd}
T {weak pull-up: trips below the working diode voltage} 1650 130 0 0 0.2 0.2 {}
C {asap7/pmos_lvt.sym} 1560 280 0 0 {name=NSP2 nfin=1}
C {lab_pin.sym} 1580 250 0 1 {name=l55 lab=sp_1}
C {lab_pin.sym} 1540 280 0 0 {name=l56 lab=ngate}
C {lab_pin.sym} 1580 310 0 1 {name=l57 lab=sp_2}
C {lab_pin.sym} 1580 280 0 1 {name=l58 lab=vdd}
C {asap7/pmos_lvt.sym} 1560 420 0 0 {name=NSP3 nfin=1}
C {lab_pin.sym} 1580 390 0 1 {name=l59 lab=sp_2}
C {lab_pin.sym} 1540 420 0 0 {name=l60 lab=ngate}
C {lab_pin.sym} 1580 450 0 1 {name=l61 lab=kick}
C {lab_pin.sym} 1580 420 0 1 {name=l62 lab=vdd}
C {asap7/nmos_lvt.sym} 1560 560 0 0 {name=NSN nfin=2}
C {lab_pin.sym} 1580 530 0 1 {name=l63 lab=kick}
C {lab_pin.sym} 1540 560 0 0 {name=l64 lab=ngate}
C {lab_pin.sym} 1580 590 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 1580 560 0 1 {name=l66 lab=vss}
T {nfin 2: wins once the core runs} 1650 550 0 0 0.2 0.2 {}
C {asap7/nmos_lvt.sym} 1560 700 0 0 {name=NSK nfin=2}
C {lab_pin.sym} 1580 670 0 1 {name=l67 lab=vpg}
C {lab_pin.sym} 1540 700 0 0 {name=l68 lab=kick}
C {lab_pin.sym} 1580 730 0 1 {name=l69 lab=ngate}
C {lab_pin.sym} 1580 700 0 1 {name=l70 lab=vss}
T {nfin 2: pulls vpg into the diode while the core is dead} 1650 690 0 0 0.2 0.2 {}
C {asap7/nmos_lvt.sym} 1560 840 0 0 {name=NSOFF nfin=2}
C {lab_pin.sym} 1580 810 0 1 {name=l71 lab=kick}
C {lab_pin.sym} 1540 840 0 0 {name=l72 lab=enable_b}
C {lab_pin.sym} 1580 870 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 1580 840 0 1 {name=l74 lab=vss}
T {nfin 2: start-up off when disabled} 1650 830 0 0 0.2 0.2 {}
T {Outputs} 2100 -80 0 0 0.3 0.3 {}
C {asap7/pmos_lvt.sym} 2160 0 0 0 {name=NPR1 nfin=4}
C {lab_pin.sym} 2180 -30 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 2140 0 0 0 {name=l76 lab=vpg}
C {lab_pin.sym} 2180 30 0 1 {name=l77 lab=npr_1}
C {lab_pin.sym} 2180 0 0 1 {name=l78 lab=vdd}
T {10 uA into the regulator's own diode} 2250 -10 0 0 0.2 0.2 {}
C {asap7/pmos_lvt.sym} 2160 140 0 0 {name=NPR2 nfin=4}
C {lab_pin.sym} 2180 110 0 1 {name=l79 lab=npr_1}
C {lab_pin.sym} 2140 140 0 0 {name=l80 lab=vpg}
C {lab_pin.sym} 2180 170 0 1 {name=l81 lab=ibias_reg}
C {lab_pin.sym} 2180 140 0 1 {name=l82 lab=vdd}
C {asap7/pmos_lvt.sym} 2160 280 0 0 {name=NPF1 nfin=4}
C {lab_pin.sym} 2180 250 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 2140 280 0 0 {name=l84 lab=vpg}
C {lab_pin.sym} 2180 310 0 1 {name=l85 lab=npf_1}
C {lab_pin.sym} 2180 280 0 1 {name=l86 lab=vdd}
T {10 uA into the buffer's own diode} 2250 270 0 0 0.2 0.2 {}
C {asap7/pmos_lvt.sym} 2160 420 0 0 {name=NPF2 nfin=4}
C {lab_pin.sym} 2180 390 0 1 {name=l87 lab=npf_1}
C {lab_pin.sym} 2140 420 0 0 {name=l88 lab=vpg}
C {lab_pin.sym} 2180 450 0 1 {name=l89 lab=ibias_buf}
C {lab_pin.sym} 2180 420 0 1 {name=l90 lab=vdd}
C {asap7/pmos_lvt.sym} 2160 560 0 0 {name=NPC1 nfin=4}
C {lab_pin.sym} 2180 530 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 2140 560 0 0 {name=l92 lab=vpg}
C {lab_pin.sym} 2180 590 0 1 {name=l93 lab=npc_1}
C {lab_pin.sym} 2180 560 0 1 {name=l94 lab=vdd}
T {10 uA into the vref_cp diode} 2250 550 0 0 0.2 0.2 {}
C {asap7/pmos_lvt.sym} 2160 700 0 0 {name=NPC2 nfin=4}
C {lab_pin.sym} 2180 670 0 1 {name=l95 lab=npc_1}
C {lab_pin.sym} 2140 700 0 0 {name=l96 lab=vpg}
C {lab_pin.sym} 2180 730 0 1 {name=l97 lab=vref_cp}
C {lab_pin.sym} 2180 700 0 1 {name=l98 lab=vdd}
C {asap7/nmos_lvt.sym} 2160 840 0 0 {name=NCP1 nfin=8}
C {lab_pin.sym} 2180 810 0 1 {name=l99 lab=vref_cp}
C {lab_pin.sym} 2140 840 0 0 {name=l100 lab=vref_cp}
C {lab_pin.sym} 2180 870 0 1 {name=l101 lab=ncp_1}
C {lab_pin.sym} 2180 840 0 1 {name=l102 lab=vss}
T {3-stack nfin 8: the pump's unit sink at 10 uA} 2250 830 0 0 0.2 0.2 {}
C {asap7/nmos_lvt.sym} 2160 980 0 0 {name=NCP2 nfin=8}
C {lab_pin.sym} 2180 950 0 1 {name=l103 lab=ncp_1}
C {lab_pin.sym} 2140 980 0 0 {name=l104 lab=vref_cp}
C {lab_pin.sym} 2180 1010 0 1 {name=l105 lab=ncp_2}
C {lab_pin.sym} 2180 980 0 1 {name=l106 lab=vss}
C {asap7/nmos_lvt.sym} 2680 0 0 0 {name=NCP3 nfin=8}
C {lab_pin.sym} 2700 -30 0 1 {name=l107 lab=ncp_2}
C {lab_pin.sym} 2660 0 0 0 {name=l108 lab=vref_cp}
C {lab_pin.sym} 2700 30 0 1 {name=l109 lab=vss}
C {lab_pin.sym} 2700 0 0 1 {name=l110 lab=vss}
C {asap7/cap_ideal.sym} 2680 140 0 0 {name=CREF value=200f}
C {lab_pin.sym} 2680 110 0 1 {name=l111 lab=vref_cp}
C {lab_pin.sym} 2680 170 0 1 {name=l112 lab=vss}
T {soaks up the pump's gate switching} 2770 130 0 0 0.2 0.2 {}
T {Reference ladder} 3220 -80 0 0 0.3 0.3 {}
C {asap7/pmos_lvt.sym} 3280 0 0 0 {name=NLAD nfin=32}
C {lab_pin.sym} 3300 -30 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 3260 0 0 0 {name=l114 lab=enable_b}
C {lab_pin.sym} 3300 30 0 1 {name=l115 lab=ltop}
C {lab_pin.sym} 3300 0 0 1 {name=l116 lab=vdd}
T {nfin 32: about 2 mV drop at 10 uA} 3370 -10 0 0 0.2 0.2 {}
C {asap7/res_ideal.sym} 3280 140 0 0 {name=RL1 value=21.8k}
C {lab_pin.sym} 3280 110 0 1 {name=l117 lab=ltop}
C {lab_pin.sym} 3280 170 0 1 {name=l118 lab=vhigh}
T {less the switch drop} 3370 130 0 0 0.2 0.2 {}
C {asap7/res_ideal.sym} 3280 280 0 0 {name=RL2 value=8k}
C {lab_pin.sym} 3280 250 0 1 {name=l119 lab=vhigh}
C {lab_pin.sym} 3280 310 0 1 {name=l120 lab=vmid}
T {0.8/7 of vdd per step} 3370 270 0 0 0.2 0.2 {}
C {asap7/res_ideal.sym} 3280 420 0 0 {name=RL3 value=8k}
C {lab_pin.sym} 3280 390 0 1 {name=l121 lab=vmid}
C {lab_pin.sym} 3280 450 0 1 {name=l122 lab=vlow}
T {0.8/7 of vdd per step} 3370 410 0 0 0.2 0.2 {}
C {asap7/res_ideal.sym} 3280 560 0 0 {name=RL4 value=32k}
C {lab_pin.sym} 3280 530 0 1 {name=l123 lab=vlow}
C {lab_pin.sym} 3280 590 0 1 {name=l124 lab=vss}
T {70k in all: 10 uA at 0.7 V} 3370 550 0 0 0.2 0.2 {}
C {asap7/cap_ideal.sym} 3280 700 0 0 {name=CMID value=100f}
C {lab_pin.sym} 3280 670 0 1 {name=l125 lab=vmid}
C {lab_pin.sym} 3280 730 0 1 {name=l126 lab=vss}
T {quiets vmid against the hold amplifier kick} 3370 690 0 0 0.2 0.2 {}
