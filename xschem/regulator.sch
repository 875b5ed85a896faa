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
T {The 0.96 mA bleed and the decap hold the pass current within 3:1 over the ring's load.} 0 -209 0 0 0.25 0.25 {}
T {The 3-stack n1 diode and the 24-fin load hold n1 and d1 high enough that the input stacks stay saturated at the top of the span on 0.665 V.} 0 -196 0 0 0.25 0.25 {}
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
T {Sense and decap} 0 730 0 0 0.3 0.3 {}
C {asap7/res_ideal.sym} 840 800 0 0 {name=Rsense value=10}
C {lab_pin.sym} 840 770 0 0 {name=l81 lab=vreg}
C {lab_pin.sym} 840 830 0 0 {name=l82 lab=vsense}
T {10 ohm: loop break point for the ac testbench} 880 790 0 0 0.15 0.15 {}
C {asap7/cap_ideal.sym} 1260 800 0 0 {name=Cdec value=180p}
C {lab_pin.sym} 1260 770 0 0 {name=l83 lab=vreg}
C {lab_pin.sym} 1260 830 0 0 {name=l84 lab=vss}
T {180p: decap pole dominant, and 60 deg margin at ff with the 24-fin load on d1, which 130p left at 53 deg} 1300 790 0 0 0.15 0.15 {}
T {Input pair} 0 1000 0 0 0.3 0.3 {}
T {Each position of each 3-stack is 8 units, so the pair's offset averages 24 instances a side} 0 1030 0 0 0.2 0.2 {}
T {Nina, upper} -20 1060 0 0 0.2 0.2 {}
C {asap7/nmos_lvt.sym} 0 1120 0 0 {name=Nina[1:8] nfin=24}
C {lab_pin.sym} 20 1090 0 1 {name=l85 lab=d1}
C {lab_pin.sym} -20 1120 0 0 {name=l86 lab=vctrl}
C {lab_pin.sym} 20 1150 0 1 {name=l87 lab=ina}
C {lab_pin.sym} 20 1120 0 1 {name=l88 lab=vss}
T {nfin 24: 3-stack keeps the tail up at 0.30 V in} 50 1110 0 0 0.15 0.15 {}
T {Nina2, middle} -20 1240 0 0 0.2 0.2 {}
C {asap7/nmos_lvt.sym} 0 1300 0 0 {name=Nina2[1:8] nfin=24}
C {lab_pin.sym} 20 1270 0 1 {name=l117 lab=ina}
C {lab_pin.sym} -20 1300 0 0 {name=l118 lab=vctrl}
C {lab_pin.sym} 20 1330 0 1 {name=l119 lab=ina2}
C {lab_pin.sym} 20 1300 0 1 {name=l120 lab=vss}
T {stack of 3: low gds keeps the tail split from following d1} 50 1290 0 0 0.15 0.15 {}
T {Nina3, lower} -20 1420 0 0 0.2 0.2 {}
C {asap7/nmos_lvt.sym} 0 1480 0 0 {name=Nina3[1:8] nfin=24}
C {lab_pin.sym} 20 1450 0 1 {name=l149 lab=ina2}
C {lab_pin.sym} -20 1480 0 0 {name=l150 lab=vctrl}
C {lab_pin.sym} 20 1510 0 1 {name=l151 lab=tail}
C {lab_pin.sym} 20 1480 0 1 {name=l152 lab=vss}
T {8 units, each with its own threshold shift} 50 1470 0 0 0.15 0.15 {}
T {Ninb, upper} -20 1600 0 0 0.2 0.2 {}
C {asap7/nmos_lvt.sym} 0 1660 0 0 {name=Ninb[1:8] nfin=24}
C {lab_pin.sym} 20 1630 0 1 {name=l181 lab=n1}
C {lab_pin.sym} -20 1660 0 0 {name=l182 lab=vsense}
C {lab_pin.sym} 20 1690 0 1 {name=l183 lab=inb}
C {lab_pin.sym} 20 1660 0 1 {name=l184 lab=vss}
T {matches Nina} 50 1650 0 0 0.15 0.15 {}
T {Ninb2, middle} -20 1780 0 0 0.2 0.2 {}
C {asap7/nmos_lvt.sym} 0 1840 0 0 {name=Ninb2[1:8] nfin=24}
C {lab_pin.sym} 20 1810 0 1 {name=l213 lab=inb}
C {lab_pin.sym} -20 1840 0 0 {name=l214 lab=vsense}
C {lab_pin.sym} 20 1870 0 1 {name=l215 lab=inb2}
C {lab_pin.sym} 20 1840 0 1 {name=l216 lab=vss}
T {8 units, each with its own threshold shift} 50 1830 0 0 0.15 0.15 {}
T {Ninb3, lower} -20 1960 0 0 0.2 0.2 {}
C {asap7/nmos_lvt.sym} 0 2020 0 0 {name=Ninb3[1:8] nfin=24}
C {lab_pin.sym} 20 1990 0 1 {name=l245 lab=inb2}
C {lab_pin.sym} -20 2020 0 0 {name=l246 lab=vsense}
C {lab_pin.sym} 20 2050 0 1 {name=l247 lab=tail}
C {lab_pin.sym} 20 2020 0 1 {name=l248 lab=vss}
T {8 units, each with its own threshold shift} 50 2010 0 0 0.15 0.15 {}
T {Mirror load} 0 2140 0 0 0.3 0.3 {}
T {Units of 24, 24 and 6 fins, 16 on the d1 side and 19 on the n1 side, keep the 1.19 ratio exact} 0 2170 0 0 0.2 0.2 {}
T {Nlda, at d1} -20 2200 0 0 0.2 0.2 {}
C {asap7/pmos_lvt.sym} 0 2260 0 0 {name=Nlda[1:16] nfin=24}
C {lab_pin.sym} 20 2230 0 1 {name=l277 lab=lda}
C {lab_pin.sym} -20 2260 0 0 {name=l278 lab=d1}
C {lab_pin.sym} 20 2290 0 1 {name=l279 lab=d1}
C {lab_pin.sym} 20 2260 0 1 {name=l280 lab=vdd}
T {nfin 24: low Vsg lifts d1 for the d1-side pair's drain room at the top of the span} 50 2250 0 0 0.15 0.15 {}
T {Nlda2, middle} -20 2380 0 0 0.2 0.2 {}
C {asap7/pmos_lvt.sym} 0 2440 0 0 {name=Nlda2[1:16] nfin=24}
C {lab_pin.sym} 20 2410 0 1 {name=l341 lab=lda2}
C {lab_pin.sym} -20 2440 0 0 {name=l342 lab=d1}
C {lab_pin.sym} 20 2470 0 1 {name=l343 lab=lda}
C {lab_pin.sym} 20 2440 0 1 {name=l344 lab=vdd}
T {16 units, each with its own threshold shift} 50 2430 0 0 0.15 0.15 {}
T {Nlda3, at vdd} -20 2560 0 0 0.2 0.2 {}
C {asap7/pmos_lvt.sym} 0 2620 0 0 {name=Nlda3[1:16] nfin=6}
C {lab_pin.sym} 20 2590 0 1 {name=l405 lab=vdd}
C {lab_pin.sym} -20 2620 0 0 {name=l406 lab=d1}
C {lab_pin.sym} 20 2650 0 1 {name=l407 lab=lda2}
C {lab_pin.sym} 20 2620 0 1 {name=l408 lab=vdd}
T {nfin 6: degenerates the stack for the supply rejection at the bottom of the span; 3 fins put d1 too low at the top} 50 2610 0 0 0.15 0.15 {}
T {Nldb, at n1} -20 2740 0 0 0.2 0.2 {}
C {asap7/pmos_lvt.sym} 0 2800 0 0 {name=Nldb[1:19] nfin=24}
C {lab_pin.sym} 20 2770 0 1 {name=l469 lab=ldb}
C {lab_pin.sym} -20 2800 0 0 {name=l470 lab=d1}
C {lab_pin.sym} 20 2830 0 1 {name=l471 lab=n1}
C {lab_pin.sym} 20 2800 0 1 {name=l472 lab=vdd}
T {19 units: 1.19x Nlda leaves about 15 uA for the n1 diode at balance} 50 2790 0 0 0.15 0.15 {}
T {Nldb2, middle} -20 2920 0 0 0.2 0.2 {}
C {asap7/pmos_lvt.sym} 0 2980 0 0 {name=Nldb2[1:19] nfin=24}
C {lab_pin.sym} 20 2950 0 1 {name=l545 lab=ldb2}
C {lab_pin.sym} -20 2980 0 0 {name=l546 lab=d1}
C {lab_pin.sym} 20 3010 0 1 {name=l547 lab=ldb}
C {lab_pin.sym} 20 2980 0 1 {name=l548 lab=vdd}
T {19 units, each with its own threshold shift} 50 2970 0 0 0.15 0.15 {}
T {Nldb3, at vdd} -20 3100 0 0 0.2 0.2 {}
C {asap7/pmos_lvt.sym} 0 3160 0 0 {name=Nldb3[1:19] nfin=6}
C {lab_pin.sym} 20 3130 0 1 {name=l621 lab=vdd}
C {lab_pin.sym} -20 3160 0 0 {name=l622 lab=d1}
C {lab_pin.sym} 20 3190 0 1 {name=l623 lab=ldb2}
C {lab_pin.sym} 20 3160 0 1 {name=l624 lab=vdd}
T {matches Nlda3, 6 fins} 50 3150 0 0 0.15 0.15 {}
T {n1 diode and stage 2} 0 3280 0 0 0.3 0.3 {}
T {Both are 3-stacks of 15 and 5 units a position, of 2 and 1 fins, so the 6:1 ratio averages 45 and 15 instances, and the third level lifts n1 by 40 to 50 mV for the input pair's drain room} 0 3310 0 0 0.2 0.2 {}
T {Ndiode, upper} -20 3340 0 0 0.2 0.2 {}
C {asap7/nmos_lvt.sym} 0 3400 0 0 {name=Ndiode[1:5] nfin=1}
C {lab_pin.sym} 20 3370 0 1 {name=l1601 lab=n1}
C {lab_pin.sym} -20 3400 0 0 {name=l1602 lab=n1}
C {lab_pin.sym} 20 3430 0 1 {name=l1603 lab=nd}
C {lab_pin.sym} 20 3400 0 1 {name=l1604 lab=vss}
T {5 units a position: n1 high enough for the n1-side pair at the top of the span, low enough for Nldb} 50 3390 0 0 0.15 0.15 {}
T {Ndiode, middle} -20 3520 0 0 0.2 0.2 {}
C {asap7/nmos_lvt.sym} 0 3580 0 0 {name=Ndiodemid[1:5] nfin=1}
C {lab_pin.sym} 20 3550 0 1 {name=l1621 lab=nd}
C {lab_pin.sym} -20 3580 0 0 {name=l1622 lab=n1}
C {lab_pin.sym} 20 3610 0 1 {name=l1623 lab=nd2}
C {lab_pin.sym} 20 3580 0 1 {name=l1624 lab=vss}
T {5 units, each with its own threshold shift} 50 3570 0 0 0.15 0.15 {}
T {Ndiode, lower} -20 3700 0 0 0.2 0.2 {}
C {asap7/nmos_lvt.sym} 0 3760 0 0 {name=Ndiodelow[1:5] nfin=1}
C {lab_pin.sym} 20 3730 0 1 {name=l1641 lab=nd2}
C {lab_pin.sym} -20 3760 0 0 {name=l1642 lab=n1}
C {lab_pin.sym} 20 3790 0 1 {name=l1643 lab=vss}
C {lab_pin.sym} 20 3760 0 1 {name=l1644 lab=vss}
T {5 units, each with its own threshold shift} 50 3750 0 0 0.15 0.15 {}
T {Nstage2, upper} -20 3880 0 0 0.2 0.2 {}
C {asap7/nmos_lvt.sym} 0 3940 0 0 {name=Nstage2[1:15] nfin=2}
C {lab_pin.sym} 20 3910 0 1 {name=l1661 lab=pg}
C {lab_pin.sym} -20 3940 0 0 {name=l1662 lab=n1}
C {lab_pin.sym} 20 3970 0 1 {name=l1663 lab=ns}
C {lab_pin.sym} 20 3940 0 1 {name=l1664 lab=vss}
T {15 units of 2 fins a position: 6x Ndiode, so the n1 current stays where the 48-unit pass diode doubles stage 2} 50 3930 0 0 0.15 0.15 {}
T {Nstage2, middle} -20 4060 0 0 0.2 0.2 {}
C {asap7/nmos_lvt.sym} 0 4120 0 0 {name=Nstage2mid[1:15] nfin=2}
C {lab_pin.sym} 20 4090 0 1 {name=l1721 lab=ns}
C {lab_pin.sym} -20 4120 0 0 {name=l1722 lab=n1}
C {lab_pin.sym} 20 4150 0 1 {name=l1723 lab=ns2}
C {lab_pin.sym} 20 4120 0 1 {name=l1724 lab=vss}
T {15 units, each with its own threshold shift} 50 4110 0 0 0.15 0.15 {}
T {Nstage2, lower} -20 4240 0 0 0.2 0.2 {}
C {asap7/nmos_lvt.sym} 0 4300 0 0 {name=Nstage2low[1:15] nfin=2}
C {lab_pin.sym} 20 4270 0 1 {name=l1781 lab=ns2}
C {lab_pin.sym} -20 4300 0 0 {name=l1782 lab=n1}
C {lab_pin.sym} 20 4330 0 1 {name=l1783 lab=vss}
C {lab_pin.sym} 20 4300 0 1 {name=l1784 lab=vss}
T {15 units, each with its own threshold shift} 50 4290 0 0 0.15 0.15 {}
T {Pass device and its diode} 0 4420 0 0 0.3 0.3 {}
T {Nmirror} -20 4450 0 0 0.2 0.2 {}
C {asap7/pmos_lvt.sym} 0 4510 0 0 {name=Nmirror[1:48] nfin=1}
C {lab_pin.sym} 20 4480 0 1 {name=l889 lab=vdd}
C {lab_pin.sym} -20 4510 0 0 {name=l890 lab=pg}
C {lab_pin.sym} 20 4540 0 1 {name=l891 lab=pg}
C {lab_pin.sym} 20 4510 0 1 {name=l892 lab=vdd}
T {48 units of 1 fin: the pass ratio averages twice the units, and the doubled current lifts the pg pole for the margin at ff} 50 4500 0 0 0.15 0.15 {}
T {Npass} -20 4630 0 0 0.2 0.2 {}
C {asap7/pmos_lvt.sym} 0 4690 0 0 {name=Npass[1:48] nfin=30}
C {lab_pin.sym} 20 4660 0 1 {name=l985 lab=vdd}
C {lab_pin.sym} -20 4690 0 0 {name=l986 lab=pg}
C {lab_pin.sym} 20 4720 0 1 {name=l987 lab=vreg}
C {lab_pin.sym} 20 4690 0 1 {name=l988 lab=vdd}
T {nfin 30: 48 units give 30x the diode, low Vsg leaves drain room at ss} 50 4680 0 0 0.15 0.15 {}
T {Tail and bleed mirrors} 0 4930 0 0 0.3 0.3 {}
T {Nref} -20 4960 0 0 0.2 0.2 {}
C {asap7/nmos_lvt.sym} 0 5020 0 0 {name=Nref[1:32] nfin=1}
C {lab_pin.sym} 20 4990 0 1 {name=l1177 lab=ibias_reg}
C {lab_pin.sym} -20 5020 0 0 {name=l1178 lab=ibias_reg}
C {lab_pin.sym} 20 5050 0 1 {name=l1179 lab=vss}
C {lab_pin.sym} 20 5020 0 1 {name=l1180 lab=vss}
T {32 units of 1 fin take the 10 uA} 50 5010 0 0 0.15 0.15 {}
T {Ntail} -20 5140 0 0 0.2 0.2 {}
C {asap7/nmos_lvt.sym} 0 5200 0 0 {name=Ntail[1:64] nfin=8}
C {lab_pin.sym} 20 5170 0 1 {name=l1305 lab=tail}
C {lab_pin.sym} -20 5200 0 0 {name=l1306 lab=ibias_reg}
C {lab_pin.sym} 20 5230 0 1 {name=l1307 lab=vss}
C {lab_pin.sym} 20 5200 0 1 {name=l1308 lab=vss}
T {64 units of 8 fins: 16x Nref, 160 uA; twice the units of Nref average the tail's threshold shifts, which set the bandwidth over dies at ss} 50 5190 0 0 0.15 0.15 {}
T {Nbleed} -20 5320 0 0 0.2 0.2 {}
C {asap7/nmos_lvt.sym} 0 5380 0 0 {name=Nbleed[1:24] nfin=128}
C {lab_pin.sym} 20 5350 0 1 {name=l1433 lab=vreg}
C {lab_pin.sym} -20 5380 0 0 {name=l1434 lab=ibias_reg}
C {lab_pin.sym} 20 5410 0 1 {name=l1435 lab=vss}
C {lab_pin.sym} 20 5380 0 1 {name=l1436 lab=vss}
T {24 units of 128 fins: 96x Nref, 0.96 mA on whole fingers; the 4 % cut pays for stage 2's current and its units' area} 50 5370 0 0 0.15 0.15 {}
