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
C {asap7/res_ideal.sym} 960 840 0 0 {name=RCORE value=8.15k}
C {lab_pin.sym} 960 810 0 1 {name=l45 lab=vsrc}
C {lab_pin.sym} 960 870 0 1 {name=l46 lab=vss}
T {8.15k: 10 uA from the stacked core units, as 7.8k gave from single devices} 1050 830 0 0 0.2 0.2 {}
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
T {Core and output mirrors} 0 1200 0 0 0.3 0.3 {}
T {Every mirror device that sets a bias current is 8 one-fin units a stack position} 0 1230 0 0 0.2 0.2 {}
T {NPA1} -20 1260 0 0 0.2 0.2 {}
C {asap7/pmos_lvt.sym} 0 1320 0 0 {name=NPA1_1 nfin=1}
C {lab_pin.sym} 20 1290 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} -20 1320 0 0 {name=l128 lab=vpg}
C {lab_pin.sym} 20 1350 0 1 {name=l129 lab=npa_1}
C {lab_pin.sym} 20 1320 0 1 {name=l130 lab=vdd}
T {2-stack: evens out the Vds of both branches} 50 1310 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 300 1320 0 0 {name=NPA1_2 nfin=1}
C {lab_pin.sym} 320 1290 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 280 1320 0 0 {name=l132 lab=vpg}
C {lab_pin.sym} 320 1350 0 1 {name=l133 lab=npa_1}
C {lab_pin.sym} 320 1320 0 1 {name=l134 lab=vdd}
T {unit 2 of 8} 350 1310 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 600 1320 0 0 {name=NPA1_3 nfin=1}
C {lab_pin.sym} 620 1290 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 580 1320 0 0 {name=l136 lab=vpg}
C {lab_pin.sym} 620 1350 0 1 {name=l137 lab=npa_1}
C {lab_pin.sym} 620 1320 0 1 {name=l138 lab=vdd}
T {unit 3 of 8} 650 1310 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 900 1320 0 0 {name=NPA1_4 nfin=1}
C {lab_pin.sym} 920 1290 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 880 1320 0 0 {name=l140 lab=vpg}
C {lab_pin.sym} 920 1350 0 1 {name=l141 lab=npa_1}
C {lab_pin.sym} 920 1320 0 1 {name=l142 lab=vdd}
T {unit 4 of 8} 950 1310 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 1200 1320 0 0 {name=NPA1_5 nfin=1}
C {lab_pin.sym} 1220 1290 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 1180 1320 0 0 {name=l144 lab=vpg}
C {lab_pin.sym} 1220 1350 0 1 {name=l145 lab=npa_1}
C {lab_pin.sym} 1220 1320 0 1 {name=l146 lab=vdd}
T {unit 5 of 8} 1250 1310 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 1500 1320 0 0 {name=NPA1_6 nfin=1}
C {lab_pin.sym} 1520 1290 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 1480 1320 0 0 {name=l148 lab=vpg}
C {lab_pin.sym} 1520 1350 0 1 {name=l149 lab=npa_1}
C {lab_pin.sym} 1520 1320 0 1 {name=l150 lab=vdd}
T {unit 6 of 8} 1550 1310 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 1800 1320 0 0 {name=NPA1_7 nfin=1}
C {lab_pin.sym} 1820 1290 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 1780 1320 0 0 {name=l152 lab=vpg}
C {lab_pin.sym} 1820 1350 0 1 {name=l153 lab=npa_1}
C {lab_pin.sym} 1820 1320 0 1 {name=l154 lab=vdd}
T {unit 7 of 8} 1850 1310 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 2100 1320 0 0 {name=NPA1_8 nfin=1}
C {lab_pin.sym} 2120 1290 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 2080 1320 0 0 {name=l156 lab=vpg}
C {lab_pin.sym} 2120 1350 0 1 {name=l157 lab=npa_1}
C {lab_pin.sym} 2120 1320 0 1 {name=l158 lab=vdd}
T {unit 8 of 8} 2150 1310 0 0 0.15 0.15 {}
T {NPA2} -20 1440 0 0 0.2 0.2 {}
C {asap7/pmos_lvt.sym} 0 1500 0 0 {name=NPA2_1 nfin=1}
C {lab_pin.sym} 20 1470 0 1 {name=l159 lab=npa_1}
C {lab_pin.sym} -20 1500 0 0 {name=l160 lab=vpg}
C {lab_pin.sym} 20 1530 0 1 {name=l161 lab=ngate}
C {lab_pin.sym} 20 1500 0 1 {name=l162 lab=vdd}
T {unit 1 of 8} 50 1490 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 300 1500 0 0 {name=NPA2_2 nfin=1}
C {lab_pin.sym} 320 1470 0 1 {name=l163 lab=npa_1}
C {lab_pin.sym} 280 1500 0 0 {name=l164 lab=vpg}
C {lab_pin.sym} 320 1530 0 1 {name=l165 lab=ngate}
C {lab_pin.sym} 320 1500 0 1 {name=l166 lab=vdd}
T {unit 2 of 8} 350 1490 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 600 1500 0 0 {name=NPA2_3 nfin=1}
C {lab_pin.sym} 620 1470 0 1 {name=l167 lab=npa_1}
C {lab_pin.sym} 580 1500 0 0 {name=l168 lab=vpg}
C {lab_pin.sym} 620 1530 0 1 {name=l169 lab=ngate}
C {lab_pin.sym} 620 1500 0 1 {name=l170 lab=vdd}
T {unit 3 of 8} 650 1490 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 900 1500 0 0 {name=NPA2_4 nfin=1}
C {lab_pin.sym} 920 1470 0 1 {name=l171 lab=npa_1}
C {lab_pin.sym} 880 1500 0 0 {name=l172 lab=vpg}
C {lab_pin.sym} 920 1530 0 1 {name=l173 lab=ngate}
C {lab_pin.sym} 920 1500 0 1 {name=l174 lab=vdd}
T {unit 4 of 8} 950 1490 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 1200 1500 0 0 {name=NPA2_5 nfin=1}
C {lab_pin.sym} 1220 1470 0 1 {name=l175 lab=npa_1}
C {lab_pin.sym} 1180 1500 0 0 {name=l176 lab=vpg}
C {lab_pin.sym} 1220 1530 0 1 {name=l177 lab=ngate}
C {lab_pin.sym} 1220 1500 0 1 {name=l178 lab=vdd}
T {unit 5 of 8} 1250 1490 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 1500 1500 0 0 {name=NPA2_6 nfin=1}
C {lab_pin.sym} 1520 1470 0 1 {name=l179 lab=npa_1}
C {lab_pin.sym} 1480 1500 0 0 {name=l180 lab=vpg}
C {lab_pin.sym} 1520 1530 0 1 {name=l181 lab=ngate}
C {lab_pin.sym} 1520 1500 0 1 {name=l182 lab=vdd}
T {unit 6 of 8} 1550 1490 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 1800 1500 0 0 {name=NPA2_7 nfin=1}
C {lab_pin.sym} 1820 1470 0 1 {name=l183 lab=npa_1}
C {lab_pin.sym} 1780 1500 0 0 {name=l184 lab=vpg}
C {lab_pin.sym} 1820 1530 0 1 {name=l185 lab=ngate}
C {lab_pin.sym} 1820 1500 0 1 {name=l186 lab=vdd}
T {unit 7 of 8} 1850 1490 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 2100 1500 0 0 {name=NPA2_8 nfin=1}
C {lab_pin.sym} 2120 1470 0 1 {name=l187 lab=npa_1}
C {lab_pin.sym} 2080 1500 0 0 {name=l188 lab=vpg}
C {lab_pin.sym} 2120 1530 0 1 {name=l189 lab=ngate}
C {lab_pin.sym} 2120 1500 0 1 {name=l190 lab=vdd}
T {unit 8 of 8} 2150 1490 0 0 0.15 0.15 {}
T {NPB1} -20 1620 0 0 0.2 0.2 {}
C {asap7/pmos_lvt.sym} 0 1680 0 0 {name=NPB1_1 nfin=1}
C {lab_pin.sym} 20 1650 0 1 {name=l191 lab=vdd}
C {lab_pin.sym} -20 1680 0 0 {name=l192 lab=vpg}
C {lab_pin.sym} 20 1710 0 1 {name=l193 lab=npb_1}
C {lab_pin.sym} 20 1680 0 1 {name=l194 lab=vdd}
T {matches NPA} 50 1670 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 300 1680 0 0 {name=NPB1_2 nfin=1}
C {lab_pin.sym} 320 1650 0 1 {name=l195 lab=vdd}
C {lab_pin.sym} 280 1680 0 0 {name=l196 lab=vpg}
C {lab_pin.sym} 320 1710 0 1 {name=l197 lab=npb_1}
C {lab_pin.sym} 320 1680 0 1 {name=l198 lab=vdd}
T {unit 2 of 8} 350 1670 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 600 1680 0 0 {name=NPB1_3 nfin=1}
C {lab_pin.sym} 620 1650 0 1 {name=l199 lab=vdd}
C {lab_pin.sym} 580 1680 0 0 {name=l200 lab=vpg}
C {lab_pin.sym} 620 1710 0 1 {name=l201 lab=npb_1}
C {lab_pin.sym} 620 1680 0 1 {name=l202 lab=vdd}
T {unit 3 of 8} 650 1670 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 900 1680 0 0 {name=NPB1_4 nfin=1}
C {lab_pin.sym} 920 1650 0 1 {name=l203 lab=vdd}
C {lab_pin.sym} 880 1680 0 0 {name=l204 lab=vpg}
C {lab_pin.sym} 920 1710 0 1 {name=l205 lab=npb_1}
C {lab_pin.sym} 920 1680 0 1 {name=l206 lab=vdd}
T {unit 4 of 8} 950 1670 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 1200 1680 0 0 {name=NPB1_5 nfin=1}
C {lab_pin.sym} 1220 1650 0 1 {name=l207 lab=vdd}
C {lab_pin.sym} 1180 1680 0 0 {name=l208 lab=vpg}
C {lab_pin.sym} 1220 1710 0 1 {name=l209 lab=npb_1}
C {lab_pin.sym} 1220 1680 0 1 {name=l210 lab=vdd}
T {unit 5 of 8} 1250 1670 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 1500 1680 0 0 {name=NPB1_6 nfin=1}
C {lab_pin.sym} 1520 1650 0 1 {name=l211 lab=vdd}
C {lab_pin.sym} 1480 1680 0 0 {name=l212 lab=vpg}
C {lab_pin.sym} 1520 1710 0 1 {name=l213 lab=npb_1}
C {lab_pin.sym} 1520 1680 0 1 {name=l214 lab=vdd}
T {unit 6 of 8} 1550 1670 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 1800 1680 0 0 {name=NPB1_7 nfin=1}
C {lab_pin.sym} 1820 1650 0 1 {name=l215 lab=vdd}
C {lab_pin.sym} 1780 1680 0 0 {name=l216 lab=vpg}
C {lab_pin.sym} 1820 1710 0 1 {name=l217 lab=npb_1}
C {lab_pin.sym} 1820 1680 0 1 {name=l218 lab=vdd}
T {unit 7 of 8} 1850 1670 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 2100 1680 0 0 {name=NPB1_8 nfin=1}
C {lab_pin.sym} 2120 1650 0 1 {name=l219 lab=vdd}
C {lab_pin.sym} 2080 1680 0 0 {name=l220 lab=vpg}
C {lab_pin.sym} 2120 1710 0 1 {name=l221 lab=npb_1}
C {lab_pin.sym} 2120 1680 0 1 {name=l222 lab=vdd}
T {unit 8 of 8} 2150 1670 0 0 0.15 0.15 {}
T {NPB2} -20 1800 0 0 0.2 0.2 {}
C {asap7/pmos_lvt.sym} 0 1860 0 0 {name=NPB2_1 nfin=1}
C {lab_pin.sym} 20 1830 0 1 {name=l223 lab=npb_1}
C {lab_pin.sym} -20 1860 0 0 {name=l224 lab=vpg}
C {lab_pin.sym} 20 1890 0 1 {name=l225 lab=vpg}
C {lab_pin.sym} 20 1860 0 1 {name=l226 lab=vdd}
T {unit 1 of 8} 50 1850 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 300 1860 0 0 {name=NPB2_2 nfin=1}
C {lab_pin.sym} 320 1830 0 1 {name=l227 lab=npb_1}
C {lab_pin.sym} 280 1860 0 0 {name=l228 lab=vpg}
C {lab_pin.sym} 320 1890 0 1 {name=l229 lab=vpg}
C {lab_pin.sym} 320 1860 0 1 {name=l230 lab=vdd}
T {unit 2 of 8} 350 1850 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 600 1860 0 0 {name=NPB2_3 nfin=1}
C {lab_pin.sym} 620 1830 0 1 {name=l231 lab=npb_1}
C {lab_pin.sym} 580 1860 0 0 {name=l232 lab=vpg}
C {lab_pin.sym} 620 1890 0 1 {name=l233 lab=vpg}
C {lab_pin.sym} 620 1860 0 1 {name=l234 lab=vdd}
T {unit 3 of 8} 650 1850 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 900 1860 0 0 {name=NPB2_4 nfin=1}
C {lab_pin.sym} 920 1830 0 1 {name=l235 lab=npb_1}
C {lab_pin.sym} 880 1860 0 0 {name=l236 lab=vpg}
C {lab_pin.sym} 920 1890 0 1 {name=l237 lab=vpg}
C {lab_pin.sym} 920 1860 0 1 {name=l238 lab=vdd}
T {unit 4 of 8} 950 1850 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 1200 1860 0 0 {name=NPB2_5 nfin=1}
C {lab_pin.sym} 1220 1830 0 1 {name=l239 lab=npb_1}
C {lab_pin.sym} 1180 1860 0 0 {name=l240 lab=vpg}
C {lab_pin.sym} 1220 1890 0 1 {name=l241 lab=vpg}
C {lab_pin.sym} 1220 1860 0 1 {name=l242 lab=vdd}
T {unit 5 of 8} 1250 1850 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 1500 1860 0 0 {name=NPB2_6 nfin=1}
C {lab_pin.sym} 1520 1830 0 1 {name=l243 lab=npb_1}
C {lab_pin.sym} 1480 1860 0 0 {name=l244 lab=vpg}
C {lab_pin.sym} 1520 1890 0 1 {name=l245 lab=vpg}
C {lab_pin.sym} 1520 1860 0 1 {name=l246 lab=vdd}
T {unit 6 of 8} 1550 1850 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 1800 1860 0 0 {name=NPB2_7 nfin=1}
C {lab_pin.sym} 1820 1830 0 1 {name=l247 lab=npb_1}
C {lab_pin.sym} 1780 1860 0 0 {name=l248 lab=vpg}
C {lab_pin.sym} 1820 1890 0 1 {name=l249 lab=vpg}
C {lab_pin.sym} 1820 1860 0 1 {name=l250 lab=vdd}
T {unit 7 of 8} 1850 1850 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 2100 1860 0 0 {name=NPB2_8 nfin=1}
C {lab_pin.sym} 2120 1830 0 1 {name=l251 lab=npb_1}
C {lab_pin.sym} 2080 1860 0 0 {name=l252 lab=vpg}
C {lab_pin.sym} 2120 1890 0 1 {name=l253 lab=vpg}
C {lab_pin.sym} 2120 1860 0 1 {name=l254 lab=vdd}
T {unit 8 of 8} 2150 1850 0 0 0.15 0.15 {}
T {NMA1, upper} -20 1980 0 0 0.2 0.2 {}
C {asap7/nmos_lvt.sym} 0 2040 0 0 {name=NMA1_1 nfin=1}
C {lab_pin.sym} 20 2010 0 1 {name=l255 lab=ngate}
C {lab_pin.sym} -20 2040 0 0 {name=l256 lab=ngate}
C {lab_pin.sym} 20 2070 0 1 {name=l257 lab=nma_1}
C {lab_pin.sym} 20 2040 0 1 {name=l258 lab=vss}
T {2-stack of one-fin units: unit diode, moderate inversion} 50 2030 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 300 2040 0 0 {name=NMA1_2 nfin=1}
C {lab_pin.sym} 320 2010 0 1 {name=l259 lab=ngate}
C {lab_pin.sym} 280 2040 0 0 {name=l260 lab=ngate}
C {lab_pin.sym} 320 2070 0 1 {name=l261 lab=nma_1}
C {lab_pin.sym} 320 2040 0 1 {name=l262 lab=vss}
T {unit 2 of 8} 350 2030 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 600 2040 0 0 {name=NMA1_3 nfin=1}
C {lab_pin.sym} 620 2010 0 1 {name=l263 lab=ngate}
C {lab_pin.sym} 580 2040 0 0 {name=l264 lab=ngate}
C {lab_pin.sym} 620 2070 0 1 {name=l265 lab=nma_1}
C {lab_pin.sym} 620 2040 0 1 {name=l266 lab=vss}
T {unit 3 of 8} 650 2030 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 900 2040 0 0 {name=NMA1_4 nfin=1}
C {lab_pin.sym} 920 2010 0 1 {name=l267 lab=ngate}
C {lab_pin.sym} 880 2040 0 0 {name=l268 lab=ngate}
C {lab_pin.sym} 920 2070 0 1 {name=l269 lab=nma_1}
C {lab_pin.sym} 920 2040 0 1 {name=l270 lab=vss}
T {unit 4 of 8} 950 2030 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1200 2040 0 0 {name=NMA1_5 nfin=1}
C {lab_pin.sym} 1220 2010 0 1 {name=l271 lab=ngate}
C {lab_pin.sym} 1180 2040 0 0 {name=l272 lab=ngate}
C {lab_pin.sym} 1220 2070 0 1 {name=l273 lab=nma_1}
C {lab_pin.sym} 1220 2040 0 1 {name=l274 lab=vss}
T {unit 5 of 8} 1250 2030 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1500 2040 0 0 {name=NMA1_6 nfin=1}
C {lab_pin.sym} 1520 2010 0 1 {name=l275 lab=ngate}
C {lab_pin.sym} 1480 2040 0 0 {name=l276 lab=ngate}
C {lab_pin.sym} 1520 2070 0 1 {name=l277 lab=nma_1}
C {lab_pin.sym} 1520 2040 0 1 {name=l278 lab=vss}
T {unit 6 of 8} 1550 2030 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1800 2040 0 0 {name=NMA1_7 nfin=1}
C {lab_pin.sym} 1820 2010 0 1 {name=l279 lab=ngate}
C {lab_pin.sym} 1780 2040 0 0 {name=l280 lab=ngate}
C {lab_pin.sym} 1820 2070 0 1 {name=l281 lab=nma_1}
C {lab_pin.sym} 1820 2040 0 1 {name=l282 lab=vss}
T {unit 7 of 8} 1850 2030 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 2100 2040 0 0 {name=NMA1_8 nfin=1}
C {lab_pin.sym} 2120 2010 0 1 {name=l283 lab=ngate}
C {lab_pin.sym} 2080 2040 0 0 {name=l284 lab=ngate}
C {lab_pin.sym} 2120 2070 0 1 {name=l285 lab=nma_1}
C {lab_pin.sym} 2120 2040 0 1 {name=l286 lab=vss}
T {unit 8 of 8} 2150 2030 0 0 0.15 0.15 {}
T {NMA1, lower} -20 2160 0 0 0.2 0.2 {}
C {asap7/nmos_lvt.sym} 0 2220 0 0 {name=NMA2_1 nfin=1}
C {lab_pin.sym} 20 2190 0 1 {name=l287 lab=nma_1}
C {lab_pin.sym} -20 2220 0 0 {name=l288 lab=ngate}
C {lab_pin.sym} 20 2250 0 1 {name=l289 lab=vss}
C {lab_pin.sym} 20 2220 0 1 {name=l290 lab=vss}
T {unit 1 of 8} 50 2210 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 300 2220 0 0 {name=NMA2_2 nfin=1}
C {lab_pin.sym} 320 2190 0 1 {name=l291 lab=nma_1}
C {lab_pin.sym} 280 2220 0 0 {name=l292 lab=ngate}
C {lab_pin.sym} 320 2250 0 1 {name=l293 lab=vss}
C {lab_pin.sym} 320 2220 0 1 {name=l294 lab=vss}
T {unit 2 of 8} 350 2210 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 600 2220 0 0 {name=NMA2_3 nfin=1}
C {lab_pin.sym} 620 2190 0 1 {name=l295 lab=nma_1}
C {lab_pin.sym} 580 2220 0 0 {name=l296 lab=ngate}
C {lab_pin.sym} 620 2250 0 1 {name=l297 lab=vss}
C {lab_pin.sym} 620 2220 0 1 {name=l298 lab=vss}
T {unit 3 of 8} 650 2210 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 900 2220 0 0 {name=NMA2_4 nfin=1}
C {lab_pin.sym} 920 2190 0 1 {name=l299 lab=nma_1}
C {lab_pin.sym} 880 2220 0 0 {name=l300 lab=ngate}
C {lab_pin.sym} 920 2250 0 1 {name=l301 lab=vss}
C {lab_pin.sym} 920 2220 0 1 {name=l302 lab=vss}
T {unit 4 of 8} 950 2210 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1200 2220 0 0 {name=NMA2_5 nfin=1}
C {lab_pin.sym} 1220 2190 0 1 {name=l303 lab=nma_1}
C {lab_pin.sym} 1180 2220 0 0 {name=l304 lab=ngate}
C {lab_pin.sym} 1220 2250 0 1 {name=l305 lab=vss}
C {lab_pin.sym} 1220 2220 0 1 {name=l306 lab=vss}
T {unit 5 of 8} 1250 2210 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1500 2220 0 0 {name=NMA2_6 nfin=1}
C {lab_pin.sym} 1520 2190 0 1 {name=l307 lab=nma_1}
C {lab_pin.sym} 1480 2220 0 0 {name=l308 lab=ngate}
C {lab_pin.sym} 1520 2250 0 1 {name=l309 lab=vss}
C {lab_pin.sym} 1520 2220 0 1 {name=l310 lab=vss}
T {unit 6 of 8} 1550 2210 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1800 2220 0 0 {name=NMA2_7 nfin=1}
C {lab_pin.sym} 1820 2190 0 1 {name=l311 lab=nma_1}
C {lab_pin.sym} 1780 2220 0 0 {name=l312 lab=ngate}
C {lab_pin.sym} 1820 2250 0 1 {name=l313 lab=vss}
C {lab_pin.sym} 1820 2220 0 1 {name=l314 lab=vss}
T {unit 7 of 8} 1850 2210 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 2100 2220 0 0 {name=NMA2_8 nfin=1}
C {lab_pin.sym} 2120 2190 0 1 {name=l315 lab=nma_1}
C {lab_pin.sym} 2080 2220 0 0 {name=l316 lab=ngate}
C {lab_pin.sym} 2120 2250 0 1 {name=l317 lab=vss}
C {lab_pin.sym} 2120 2220 0 1 {name=l318 lab=vss}
T {unit 8 of 8} 2150 2210 0 0 0.15 0.15 {}
T {NMB1, upper} -20 2340 0 0 0.2 0.2 {}
C {asap7/nmos_lvt.sym} 0 2400 0 0 {name=NMB1_1 nfin=8}
C {lab_pin.sym} 20 2370 0 1 {name=l319 lab=vpg}
C {lab_pin.sym} -20 2400 0 0 {name=l320 lab=ngate}
C {lab_pin.sym} 20 2430 0 1 {name=l321 lab=nmb_1}
C {lab_pin.sym} 20 2400 0 1 {name=l322 lab=vss}
T {nfin 8: 8x the diode sets the gm} 50 2390 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 300 2400 0 0 {name=NMB1_2 nfin=8}
C {lab_pin.sym} 320 2370 0 1 {name=l323 lab=vpg}
C {lab_pin.sym} 280 2400 0 0 {name=l324 lab=ngate}
C {lab_pin.sym} 320 2430 0 1 {name=l325 lab=nmb_1}
C {lab_pin.sym} 320 2400 0 1 {name=l326 lab=vss}
T {unit 2 of 8} 350 2390 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 600 2400 0 0 {name=NMB1_3 nfin=8}
C {lab_pin.sym} 620 2370 0 1 {name=l327 lab=vpg}
C {lab_pin.sym} 580 2400 0 0 {name=l328 lab=ngate}
C {lab_pin.sym} 620 2430 0 1 {name=l329 lab=nmb_1}
C {lab_pin.sym} 620 2400 0 1 {name=l330 lab=vss}
T {unit 3 of 8} 650 2390 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 900 2400 0 0 {name=NMB1_4 nfin=8}
C {lab_pin.sym} 920 2370 0 1 {name=l331 lab=vpg}
C {lab_pin.sym} 880 2400 0 0 {name=l332 lab=ngate}
C {lab_pin.sym} 920 2430 0 1 {name=l333 lab=nmb_1}
C {lab_pin.sym} 920 2400 0 1 {name=l334 lab=vss}
T {unit 4 of 8} 950 2390 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1200 2400 0 0 {name=NMB1_5 nfin=8}
C {lab_pin.sym} 1220 2370 0 1 {name=l335 lab=vpg}
C {lab_pin.sym} 1180 2400 0 0 {name=l336 lab=ngate}
C {lab_pin.sym} 1220 2430 0 1 {name=l337 lab=nmb_1}
C {lab_pin.sym} 1220 2400 0 1 {name=l338 lab=vss}
T {unit 5 of 8} 1250 2390 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1500 2400 0 0 {name=NMB1_6 nfin=8}
C {lab_pin.sym} 1520 2370 0 1 {name=l339 lab=vpg}
C {lab_pin.sym} 1480 2400 0 0 {name=l340 lab=ngate}
C {lab_pin.sym} 1520 2430 0 1 {name=l341 lab=nmb_1}
C {lab_pin.sym} 1520 2400 0 1 {name=l342 lab=vss}
T {unit 6 of 8} 1550 2390 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1800 2400 0 0 {name=NMB1_7 nfin=8}
C {lab_pin.sym} 1820 2370 0 1 {name=l343 lab=vpg}
C {lab_pin.sym} 1780 2400 0 0 {name=l344 lab=ngate}
C {lab_pin.sym} 1820 2430 0 1 {name=l345 lab=nmb_1}
C {lab_pin.sym} 1820 2400 0 1 {name=l346 lab=vss}
T {unit 7 of 8} 1850 2390 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 2100 2400 0 0 {name=NMB1_8 nfin=8}
C {lab_pin.sym} 2120 2370 0 1 {name=l347 lab=vpg}
C {lab_pin.sym} 2080 2400 0 0 {name=l348 lab=ngate}
C {lab_pin.sym} 2120 2430 0 1 {name=l349 lab=nmb_1}
C {lab_pin.sym} 2120 2400 0 1 {name=l350 lab=vss}
T {unit 8 of 8} 2150 2390 0 0 0.15 0.15 {}
T {NMB1, lower} -20 2520 0 0 0.2 0.2 {}
C {asap7/nmos_lvt.sym} 0 2580 0 0 {name=NMB2_1 nfin=8}
C {lab_pin.sym} 20 2550 0 1 {name=l351 lab=nmb_1}
C {lab_pin.sym} -20 2580 0 0 {name=l352 lab=ngate}
C {lab_pin.sym} 20 2610 0 1 {name=l353 lab=vsrc}
C {lab_pin.sym} 20 2580 0 1 {name=l354 lab=vss}
T {unit 1 of 8} 50 2570 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 300 2580 0 0 {name=NMB2_2 nfin=8}
C {lab_pin.sym} 320 2550 0 1 {name=l355 lab=nmb_1}
C {lab_pin.sym} 280 2580 0 0 {name=l356 lab=ngate}
C {lab_pin.sym} 320 2610 0 1 {name=l357 lab=vsrc}
C {lab_pin.sym} 320 2580 0 1 {name=l358 lab=vss}
T {unit 2 of 8} 350 2570 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 600 2580 0 0 {name=NMB2_3 nfin=8}
C {lab_pin.sym} 620 2550 0 1 {name=l359 lab=nmb_1}
C {lab_pin.sym} 580 2580 0 0 {name=l360 lab=ngate}
C {lab_pin.sym} 620 2610 0 1 {name=l361 lab=vsrc}
C {lab_pin.sym} 620 2580 0 1 {name=l362 lab=vss}
T {unit 3 of 8} 650 2570 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 900 2580 0 0 {name=NMB2_4 nfin=8}
C {lab_pin.sym} 920 2550 0 1 {name=l363 lab=nmb_1}
C {lab_pin.sym} 880 2580 0 0 {name=l364 lab=ngate}
C {lab_pin.sym} 920 2610 0 1 {name=l365 lab=vsrc}
C {lab_pin.sym} 920 2580 0 1 {name=l366 lab=vss}
T {unit 4 of 8} 950 2570 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1200 2580 0 0 {name=NMB2_5 nfin=8}
C {lab_pin.sym} 1220 2550 0 1 {name=l367 lab=nmb_1}
C {lab_pin.sym} 1180 2580 0 0 {name=l368 lab=ngate}
C {lab_pin.sym} 1220 2610 0 1 {name=l369 lab=vsrc}
C {lab_pin.sym} 1220 2580 0 1 {name=l370 lab=vss}
T {unit 5 of 8} 1250 2570 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1500 2580 0 0 {name=NMB2_6 nfin=8}
C {lab_pin.sym} 1520 2550 0 1 {name=l371 lab=nmb_1}
C {lab_pin.sym} 1480 2580 0 0 {name=l372 lab=ngate}
C {lab_pin.sym} 1520 2610 0 1 {name=l373 lab=vsrc}
C {lab_pin.sym} 1520 2580 0 1 {name=l374 lab=vss}
T {unit 6 of 8} 1550 2570 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1800 2580 0 0 {name=NMB2_7 nfin=8}
C {lab_pin.sym} 1820 2550 0 1 {name=l375 lab=nmb_1}
C {lab_pin.sym} 1780 2580 0 0 {name=l376 lab=ngate}
C {lab_pin.sym} 1820 2610 0 1 {name=l377 lab=vsrc}
C {lab_pin.sym} 1820 2580 0 1 {name=l378 lab=vss}
T {unit 7 of 8} 1850 2570 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 2100 2580 0 0 {name=NMB2_8 nfin=8}
C {lab_pin.sym} 2120 2550 0 1 {name=l379 lab=nmb_1}
C {lab_pin.sym} 2080 2580 0 0 {name=l380 lab=ngate}
C {lab_pin.sym} 2120 2610 0 1 {name=l381 lab=vsrc}
C {lab_pin.sym} 2120 2580 0 1 {name=l382 lab=vss}
T {unit 8 of 8} 2150 2570 0 0 0.15 0.15 {}
T {NPR1} -20 2700 0 0 0.2 0.2 {}
C {asap7/pmos_lvt.sym} 0 2760 0 0 {name=NPR1_1 nfin=1}
C {lab_pin.sym} 20 2730 0 1 {name=l383 lab=vdd}
C {lab_pin.sym} -20 2760 0 0 {name=l384 lab=vpg}
C {lab_pin.sym} 20 2790 0 1 {name=l385 lab=npr_1}
C {lab_pin.sym} 20 2760 0 1 {name=l386 lab=vdd}
T {10 uA into the regulator's own diode} 50 2750 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 300 2760 0 0 {name=NPR1_2 nfin=1}
C {lab_pin.sym} 320 2730 0 1 {name=l387 lab=vdd}
C {lab_pin.sym} 280 2760 0 0 {name=l388 lab=vpg}
C {lab_pin.sym} 320 2790 0 1 {name=l389 lab=npr_1}
C {lab_pin.sym} 320 2760 0 1 {name=l390 lab=vdd}
T {unit 2 of 8} 350 2750 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 600 2760 0 0 {name=NPR1_3 nfin=1}
C {lab_pin.sym} 620 2730 0 1 {name=l391 lab=vdd}
C {lab_pin.sym} 580 2760 0 0 {name=l392 lab=vpg}
C {lab_pin.sym} 620 2790 0 1 {name=l393 lab=npr_1}
C {lab_pin.sym} 620 2760 0 1 {name=l394 lab=vdd}
T {unit 3 of 8} 650 2750 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 900 2760 0 0 {name=NPR1_4 nfin=1}
C {lab_pin.sym} 920 2730 0 1 {name=l395 lab=vdd}
C {lab_pin.sym} 880 2760 0 0 {name=l396 lab=vpg}
C {lab_pin.sym} 920 2790 0 1 {name=l397 lab=npr_1}
C {lab_pin.sym} 920 2760 0 1 {name=l398 lab=vdd}
T {unit 4 of 8} 950 2750 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 1200 2760 0 0 {name=NPR1_5 nfin=1}
C {lab_pin.sym} 1220 2730 0 1 {name=l399 lab=vdd}
C {lab_pin.sym} 1180 2760 0 0 {name=l400 lab=vpg}
C {lab_pin.sym} 1220 2790 0 1 {name=l401 lab=npr_1}
C {lab_pin.sym} 1220 2760 0 1 {name=l402 lab=vdd}
T {unit 5 of 8} 1250 2750 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 1500 2760 0 0 {name=NPR1_6 nfin=1}
C {lab_pin.sym} 1520 2730 0 1 {name=l403 lab=vdd}
C {lab_pin.sym} 1480 2760 0 0 {name=l404 lab=vpg}
C {lab_pin.sym} 1520 2790 0 1 {name=l405 lab=npr_1}
C {lab_pin.sym} 1520 2760 0 1 {name=l406 lab=vdd}
T {unit 6 of 8} 1550 2750 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 1800 2760 0 0 {name=NPR1_7 nfin=1}
C {lab_pin.sym} 1820 2730 0 1 {name=l407 lab=vdd}
C {lab_pin.sym} 1780 2760 0 0 {name=l408 lab=vpg}
C {lab_pin.sym} 1820 2790 0 1 {name=l409 lab=npr_1}
C {lab_pin.sym} 1820 2760 0 1 {name=l410 lab=vdd}
T {unit 7 of 8} 1850 2750 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 2100 2760 0 0 {name=NPR1_8 nfin=1}
C {lab_pin.sym} 2120 2730 0 1 {name=l411 lab=vdd}
C {lab_pin.sym} 2080 2760 0 0 {name=l412 lab=vpg}
C {lab_pin.sym} 2120 2790 0 1 {name=l413 lab=npr_1}
C {lab_pin.sym} 2120 2760 0 1 {name=l414 lab=vdd}
T {unit 8 of 8} 2150 2750 0 0 0.15 0.15 {}
T {NPR2} -20 2880 0 0 0.2 0.2 {}
C {asap7/pmos_lvt.sym} 0 2940 0 0 {name=NPR2_1 nfin=1}
C {lab_pin.sym} 20 2910 0 1 {name=l415 lab=npr_1}
C {lab_pin.sym} -20 2940 0 0 {name=l416 lab=vpg}
C {lab_pin.sym} 20 2970 0 1 {name=l417 lab=ibias_reg}
C {lab_pin.sym} 20 2940 0 1 {name=l418 lab=vdd}
T {unit 1 of 8} 50 2930 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 300 2940 0 0 {name=NPR2_2 nfin=1}
C {lab_pin.sym} 320 2910 0 1 {name=l419 lab=npr_1}
C {lab_pin.sym} 280 2940 0 0 {name=l420 lab=vpg}
C {lab_pin.sym} 320 2970 0 1 {name=l421 lab=ibias_reg}
C {lab_pin.sym} 320 2940 0 1 {name=l422 lab=vdd}
T {unit 2 of 8} 350 2930 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 600 2940 0 0 {name=NPR2_3 nfin=1}
C {lab_pin.sym} 620 2910 0 1 {name=l423 lab=npr_1}
C {lab_pin.sym} 580 2940 0 0 {name=l424 lab=vpg}
C {lab_pin.sym} 620 2970 0 1 {name=l425 lab=ibias_reg}
C {lab_pin.sym} 620 2940 0 1 {name=l426 lab=vdd}
T {unit 3 of 8} 650 2930 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 900 2940 0 0 {name=NPR2_4 nfin=1}
C {lab_pin.sym} 920 2910 0 1 {name=l427 lab=npr_1}
C {lab_pin.sym} 880 2940 0 0 {name=l428 lab=vpg}
C {lab_pin.sym} 920 2970 0 1 {name=l429 lab=ibias_reg}
C {lab_pin.sym} 920 2940 0 1 {name=l430 lab=vdd}
T {unit 4 of 8} 950 2930 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 1200 2940 0 0 {name=NPR2_5 nfin=1}
C {lab_pin.sym} 1220 2910 0 1 {name=l431 lab=npr_1}
C {lab_pin.sym} 1180 2940 0 0 {name=l432 lab=vpg}
C {lab_pin.sym} 1220 2970 0 1 {name=l433 lab=ibias_reg}
C {lab_pin.sym} 1220 2940 0 1 {name=l434 lab=vdd}
T {unit 5 of 8} 1250 2930 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 1500 2940 0 0 {name=NPR2_6 nfin=1}
C {lab_pin.sym} 1520 2910 0 1 {name=l435 lab=npr_1}
C {lab_pin.sym} 1480 2940 0 0 {name=l436 lab=vpg}
C {lab_pin.sym} 1520 2970 0 1 {name=l437 lab=ibias_reg}
C {lab_pin.sym} 1520 2940 0 1 {name=l438 lab=vdd}
T {unit 6 of 8} 1550 2930 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 1800 2940 0 0 {name=NPR2_7 nfin=1}
C {lab_pin.sym} 1820 2910 0 1 {name=l439 lab=npr_1}
C {lab_pin.sym} 1780 2940 0 0 {name=l440 lab=vpg}
C {lab_pin.sym} 1820 2970 0 1 {name=l441 lab=ibias_reg}
C {lab_pin.sym} 1820 2940 0 1 {name=l442 lab=vdd}
T {unit 7 of 8} 1850 2930 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 2100 2940 0 0 {name=NPR2_8 nfin=1}
C {lab_pin.sym} 2120 2910 0 1 {name=l443 lab=npr_1}
C {lab_pin.sym} 2080 2940 0 0 {name=l444 lab=vpg}
C {lab_pin.sym} 2120 2970 0 1 {name=l445 lab=ibias_reg}
C {lab_pin.sym} 2120 2940 0 1 {name=l446 lab=vdd}
T {unit 8 of 8} 2150 2930 0 0 0.15 0.15 {}
T {NPF1} -20 3060 0 0 0.2 0.2 {}
C {asap7/pmos_lvt.sym} 0 3120 0 0 {name=NPF1_1 nfin=1}
C {lab_pin.sym} 20 3090 0 1 {name=l447 lab=vdd}
C {lab_pin.sym} -20 3120 0 0 {name=l448 lab=vpg}
C {lab_pin.sym} 20 3150 0 1 {name=l449 lab=npf_1}
C {lab_pin.sym} 20 3120 0 1 {name=l450 lab=vdd}
T {10 uA into the buffer's own diode} 50 3110 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 300 3120 0 0 {name=NPF1_2 nfin=1}
C {lab_pin.sym} 320 3090 0 1 {name=l451 lab=vdd}
C {lab_pin.sym} 280 3120 0 0 {name=l452 lab=vpg}
C {lab_pin.sym} 320 3150 0 1 {name=l453 lab=npf_1}
C {lab_pin.sym} 320 3120 0 1 {name=l454 lab=vdd}
T {unit 2 of 8} 350 3110 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 600 3120 0 0 {name=NPF1_3 nfin=1}
C {lab_pin.sym} 620 3090 0 1 {name=l455 lab=vdd}
C {lab_pin.sym} 580 3120 0 0 {name=l456 lab=vpg}
C {lab_pin.sym} 620 3150 0 1 {name=l457 lab=npf_1}
C {lab_pin.sym} 620 3120 0 1 {name=l458 lab=vdd}
T {unit 3 of 8} 650 3110 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 900 3120 0 0 {name=NPF1_4 nfin=1}
C {lab_pin.sym} 920 3090 0 1 {name=l459 lab=vdd}
C {lab_pin.sym} 880 3120 0 0 {name=l460 lab=vpg}
C {lab_pin.sym} 920 3150 0 1 {name=l461 lab=npf_1}
C {lab_pin.sym} 920 3120 0 1 {name=l462 lab=vdd}
T {unit 4 of 8} 950 3110 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 1200 3120 0 0 {name=NPF1_5 nfin=1}
C {lab_pin.sym} 1220 3090 0 1 {name=l463 lab=vdd}
C {lab_pin.sym} 1180 3120 0 0 {name=l464 lab=vpg}
C {lab_pin.sym} 1220 3150 0 1 {name=l465 lab=npf_1}
C {lab_pin.sym} 1220 3120 0 1 {name=l466 lab=vdd}
T {unit 5 of 8} 1250 3110 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 1500 3120 0 0 {name=NPF1_6 nfin=1}
C {lab_pin.sym} 1520 3090 0 1 {name=l467 lab=vdd}
C {lab_pin.sym} 1480 3120 0 0 {name=l468 lab=vpg}
C {lab_pin.sym} 1520 3150 0 1 {name=l469 lab=npf_1}
C {lab_pin.sym} 1520 3120 0 1 {name=l470 lab=vdd}
T {unit 6 of 8} 1550 3110 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 1800 3120 0 0 {name=NPF1_7 nfin=1}
C {lab_pin.sym} 1820 3090 0 1 {name=l471 lab=vdd}
C {lab_pin.sym} 1780 3120 0 0 {name=l472 lab=vpg}
C {lab_pin.sym} 1820 3150 0 1 {name=l473 lab=npf_1}
C {lab_pin.sym} 1820 3120 0 1 {name=l474 lab=vdd}
T {unit 7 of 8} 1850 3110 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 2100 3120 0 0 {name=NPF1_8 nfin=1}
C {lab_pin.sym} 2120 3090 0 1 {name=l475 lab=vdd}
C {lab_pin.sym} 2080 3120 0 0 {name=l476 lab=vpg}
C {lab_pin.sym} 2120 3150 0 1 {name=l477 lab=npf_1}
C {lab_pin.sym} 2120 3120 0 1 {name=l478 lab=vdd}
T {unit 8 of 8} 2150 3110 0 0 0.15 0.15 {}
T {NPF2} -20 3240 0 0 0.2 0.2 {}
C {asap7/pmos_lvt.sym} 0 3300 0 0 {name=NPF2_1 nfin=1}
C {lab_pin.sym} 20 3270 0 1 {name=l479 lab=npf_1}
C {lab_pin.sym} -20 3300 0 0 {name=l480 lab=vpg}
C {lab_pin.sym} 20 3330 0 1 {name=l481 lab=ibias_buf}
C {lab_pin.sym} 20 3300 0 1 {name=l482 lab=vdd}
T {unit 1 of 8} 50 3290 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 300 3300 0 0 {name=NPF2_2 nfin=1}
C {lab_pin.sym} 320 3270 0 1 {name=l483 lab=npf_1}
C {lab_pin.sym} 280 3300 0 0 {name=l484 lab=vpg}
C {lab_pin.sym} 320 3330 0 1 {name=l485 lab=ibias_buf}
C {lab_pin.sym} 320 3300 0 1 {name=l486 lab=vdd}
T {unit 2 of 8} 350 3290 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 600 3300 0 0 {name=NPF2_3 nfin=1}
C {lab_pin.sym} 620 3270 0 1 {name=l487 lab=npf_1}
C {lab_pin.sym} 580 3300 0 0 {name=l488 lab=vpg}
C {lab_pin.sym} 620 3330 0 1 {name=l489 lab=ibias_buf}
C {lab_pin.sym} 620 3300 0 1 {name=l490 lab=vdd}
T {unit 3 of 8} 650 3290 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 900 3300 0 0 {name=NPF2_4 nfin=1}
C {lab_pin.sym} 920 3270 0 1 {name=l491 lab=npf_1}
C {lab_pin.sym} 880 3300 0 0 {name=l492 lab=vpg}
C {lab_pin.sym} 920 3330 0 1 {name=l493 lab=ibias_buf}
C {lab_pin.sym} 920 3300 0 1 {name=l494 lab=vdd}
T {unit 4 of 8} 950 3290 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 1200 3300 0 0 {name=NPF2_5 nfin=1}
C {lab_pin.sym} 1220 3270 0 1 {name=l495 lab=npf_1}
C {lab_pin.sym} 1180 3300 0 0 {name=l496 lab=vpg}
C {lab_pin.sym} 1220 3330 0 1 {name=l497 lab=ibias_buf}
C {lab_pin.sym} 1220 3300 0 1 {name=l498 lab=vdd}
T {unit 5 of 8} 1250 3290 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 1500 3300 0 0 {name=NPF2_6 nfin=1}
C {lab_pin.sym} 1520 3270 0 1 {name=l499 lab=npf_1}
C {lab_pin.sym} 1480 3300 0 0 {name=l500 lab=vpg}
C {lab_pin.sym} 1520 3330 0 1 {name=l501 lab=ibias_buf}
C {lab_pin.sym} 1520 3300 0 1 {name=l502 lab=vdd}
T {unit 6 of 8} 1550 3290 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 1800 3300 0 0 {name=NPF2_7 nfin=1}
C {lab_pin.sym} 1820 3270 0 1 {name=l503 lab=npf_1}
C {lab_pin.sym} 1780 3300 0 0 {name=l504 lab=vpg}
C {lab_pin.sym} 1820 3330 0 1 {name=l505 lab=ibias_buf}
C {lab_pin.sym} 1820 3300 0 1 {name=l506 lab=vdd}
T {unit 7 of 8} 1850 3290 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 2100 3300 0 0 {name=NPF2_8 nfin=1}
C {lab_pin.sym} 2120 3270 0 1 {name=l507 lab=npf_1}
C {lab_pin.sym} 2080 3300 0 0 {name=l508 lab=vpg}
C {lab_pin.sym} 2120 3330 0 1 {name=l509 lab=ibias_buf}
C {lab_pin.sym} 2120 3300 0 1 {name=l510 lab=vdd}
T {unit 8 of 8} 2150 3290 0 0 0.15 0.15 {}
T {NPC1} -20 3420 0 0 0.2 0.2 {}
C {asap7/pmos_lvt.sym} 0 3480 0 0 {name=NPC1_1 nfin=1}
C {lab_pin.sym} 20 3450 0 1 {name=l511 lab=vdd}
C {lab_pin.sym} -20 3480 0 0 {name=l512 lab=vpg}
C {lab_pin.sym} 20 3510 0 1 {name=l513 lab=npc_1}
C {lab_pin.sym} 20 3480 0 1 {name=l514 lab=vdd}
T {10 uA into the vref_cp diode} 50 3470 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 300 3480 0 0 {name=NPC1_2 nfin=1}
C {lab_pin.sym} 320 3450 0 1 {name=l515 lab=vdd}
C {lab_pin.sym} 280 3480 0 0 {name=l516 lab=vpg}
C {lab_pin.sym} 320 3510 0 1 {name=l517 lab=npc_1}
C {lab_pin.sym} 320 3480 0 1 {name=l518 lab=vdd}
T {unit 2 of 8} 350 3470 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 600 3480 0 0 {name=NPC1_3 nfin=1}
C {lab_pin.sym} 620 3450 0 1 {name=l519 lab=vdd}
C {lab_pin.sym} 580 3480 0 0 {name=l520 lab=vpg}
C {lab_pin.sym} 620 3510 0 1 {name=l521 lab=npc_1}
C {lab_pin.sym} 620 3480 0 1 {name=l522 lab=vdd}
T {unit 3 of 8} 650 3470 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 900 3480 0 0 {name=NPC1_4 nfin=1}
C {lab_pin.sym} 920 3450 0 1 {name=l523 lab=vdd}
C {lab_pin.sym} 880 3480 0 0 {name=l524 lab=vpg}
C {lab_pin.sym} 920 3510 0 1 {name=l525 lab=npc_1}
C {lab_pin.sym} 920 3480 0 1 {name=l526 lab=vdd}
T {unit 4 of 8} 950 3470 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 1200 3480 0 0 {name=NPC1_5 nfin=1}
C {lab_pin.sym} 1220 3450 0 1 {name=l527 lab=vdd}
C {lab_pin.sym} 1180 3480 0 0 {name=l528 lab=vpg}
C {lab_pin.sym} 1220 3510 0 1 {name=l529 lab=npc_1}
C {lab_pin.sym} 1220 3480 0 1 {name=l530 lab=vdd}
T {unit 5 of 8} 1250 3470 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 1500 3480 0 0 {name=NPC1_6 nfin=1}
C {lab_pin.sym} 1520 3450 0 1 {name=l531 lab=vdd}
C {lab_pin.sym} 1480 3480 0 0 {name=l532 lab=vpg}
C {lab_pin.sym} 1520 3510 0 1 {name=l533 lab=npc_1}
C {lab_pin.sym} 1520 3480 0 1 {name=l534 lab=vdd}
T {unit 6 of 8} 1550 3470 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 1800 3480 0 0 {name=NPC1_7 nfin=1}
C {lab_pin.sym} 1820 3450 0 1 {name=l535 lab=vdd}
C {lab_pin.sym} 1780 3480 0 0 {name=l536 lab=vpg}
C {lab_pin.sym} 1820 3510 0 1 {name=l537 lab=npc_1}
C {lab_pin.sym} 1820 3480 0 1 {name=l538 lab=vdd}
T {unit 7 of 8} 1850 3470 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 2100 3480 0 0 {name=NPC1_8 nfin=1}
C {lab_pin.sym} 2120 3450 0 1 {name=l539 lab=vdd}
C {lab_pin.sym} 2080 3480 0 0 {name=l540 lab=vpg}
C {lab_pin.sym} 2120 3510 0 1 {name=l541 lab=npc_1}
C {lab_pin.sym} 2120 3480 0 1 {name=l542 lab=vdd}
T {unit 8 of 8} 2150 3470 0 0 0.15 0.15 {}
T {NPC2} -20 3600 0 0 0.2 0.2 {}
C {asap7/pmos_lvt.sym} 0 3660 0 0 {name=NPC2_1 nfin=1}
C {lab_pin.sym} 20 3630 0 1 {name=l543 lab=npc_1}
C {lab_pin.sym} -20 3660 0 0 {name=l544 lab=vpg}
C {lab_pin.sym} 20 3690 0 1 {name=l545 lab=vref_cp}
C {lab_pin.sym} 20 3660 0 1 {name=l546 lab=vdd}
T {unit 1 of 8} 50 3650 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 300 3660 0 0 {name=NPC2_2 nfin=1}
C {lab_pin.sym} 320 3630 0 1 {name=l547 lab=npc_1}
C {lab_pin.sym} 280 3660 0 0 {name=l548 lab=vpg}
C {lab_pin.sym} 320 3690 0 1 {name=l549 lab=vref_cp}
C {lab_pin.sym} 320 3660 0 1 {name=l550 lab=vdd}
T {unit 2 of 8} 350 3650 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 600 3660 0 0 {name=NPC2_3 nfin=1}
C {lab_pin.sym} 620 3630 0 1 {name=l551 lab=npc_1}
C {lab_pin.sym} 580 3660 0 0 {name=l552 lab=vpg}
C {lab_pin.sym} 620 3690 0 1 {name=l553 lab=vref_cp}
C {lab_pin.sym} 620 3660 0 1 {name=l554 lab=vdd}
T {unit 3 of 8} 650 3650 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 900 3660 0 0 {name=NPC2_4 nfin=1}
C {lab_pin.sym} 920 3630 0 1 {name=l555 lab=npc_1}
C {lab_pin.sym} 880 3660 0 0 {name=l556 lab=vpg}
C {lab_pin.sym} 920 3690 0 1 {name=l557 lab=vref_cp}
C {lab_pin.sym} 920 3660 0 1 {name=l558 lab=vdd}
T {unit 4 of 8} 950 3650 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 1200 3660 0 0 {name=NPC2_5 nfin=1}
C {lab_pin.sym} 1220 3630 0 1 {name=l559 lab=npc_1}
C {lab_pin.sym} 1180 3660 0 0 {name=l560 lab=vpg}
C {lab_pin.sym} 1220 3690 0 1 {name=l561 lab=vref_cp}
C {lab_pin.sym} 1220 3660 0 1 {name=l562 lab=vdd}
T {unit 5 of 8} 1250 3650 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 1500 3660 0 0 {name=NPC2_6 nfin=1}
C {lab_pin.sym} 1520 3630 0 1 {name=l563 lab=npc_1}
C {lab_pin.sym} 1480 3660 0 0 {name=l564 lab=vpg}
C {lab_pin.sym} 1520 3690 0 1 {name=l565 lab=vref_cp}
C {lab_pin.sym} 1520 3660 0 1 {name=l566 lab=vdd}
T {unit 6 of 8} 1550 3650 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 1800 3660 0 0 {name=NPC2_7 nfin=1}
C {lab_pin.sym} 1820 3630 0 1 {name=l567 lab=npc_1}
C {lab_pin.sym} 1780 3660 0 0 {name=l568 lab=vpg}
C {lab_pin.sym} 1820 3690 0 1 {name=l569 lab=vref_cp}
C {lab_pin.sym} 1820 3660 0 1 {name=l570 lab=vdd}
T {unit 7 of 8} 1850 3650 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 2100 3660 0 0 {name=NPC2_8 nfin=1}
C {lab_pin.sym} 2120 3630 0 1 {name=l571 lab=npc_1}
C {lab_pin.sym} 2080 3660 0 0 {name=l572 lab=vpg}
C {lab_pin.sym} 2120 3690 0 1 {name=l573 lab=vref_cp}
C {lab_pin.sym} 2120 3660 0 1 {name=l574 lab=vdd}
T {unit 8 of 8} 2150 3650 0 0 0.15 0.15 {}
