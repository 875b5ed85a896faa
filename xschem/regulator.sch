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
T {The 3-stack n1 diode and the 24-fin load hold n1 and d1 high enough that the input stacks stay saturated at the top of the span on 0.665 V.} 0 -196 0 0 0.25 0.25 {}
T {From enable until vreg first balances (run low), a follower holds stage 2's gate at a replica of the n1 diode, which bounds the pass current, and the bleed is off.} 0 -183 0 0 0.25 0.25 {}
T {run latches high once vreg is up and n1 has fallen below the clamp, which joins n1 to stage 2, turns the bleed on slowly and switches the replica off.} 0 -170 0 0 0.25 0.25 {}
T {vctrl is discharged while enable is low.} 0 -157 0 0 0.25 0.25 {}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=vctrl}
C {opin.sym} -300 -60 0 1 {name=p2 lab=vreg}
C {ipin.sym} -300 -20 0 0 {name=p3 lab=enable}
C {ipin.sym} -300 20 0 0 {name=p4 lab=ibias_reg}
C {iopin.sym} -300 60 0 1 {name=p5 lab=vdd}
C {iopin.sym} -300 100 0 1 {name=p6 lab=vss}
T {Enable} 0 -140 0 0 0.3 0.3 {}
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
T {Both are 3-stacks of one-fin units, so 15 and 45 instances set the 3:1 ratio, and the third level lifts n1 by 40 to 50 mV for the input pair's drain room} 0 3310 0 0 0.2 0.2 {}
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
C {asap7/nmos_lvt.sym} 0 3940 0 0 {name=Nstage2[1:15] nfin=1}
C {lab_pin.sym} 20 3910 0 1 {name=l1661 lab=pg}
C {lab_pin.sym} -20 3940 0 0 {name=l1662 lab=n1s}
C {lab_pin.sym} 20 3970 0 1 {name=l1663 lab=ns}
C {lab_pin.sym} 20 3940 0 1 {name=l1664 lab=vss}
T {15 units a position: 3x Ndiode; gates on n1s, which the start clamp holds below n1} 50 3930 0 0 0.15 0.15 {}
T {Nstage2, middle} -20 4060 0 0 0.2 0.2 {}
C {asap7/nmos_lvt.sym} 0 4120 0 0 {name=Nstage2mid[1:15] nfin=1}
C {lab_pin.sym} 20 4090 0 1 {name=l1721 lab=ns}
C {lab_pin.sym} -20 4120 0 0 {name=l1722 lab=n1s}
C {lab_pin.sym} 20 4150 0 1 {name=l1723 lab=ns2}
C {lab_pin.sym} 20 4120 0 1 {name=l1724 lab=vss}
T {15 units, each with its own threshold shift} 50 4110 0 0 0.15 0.15 {}
T {Nstage2, lower} -20 4240 0 0 0.2 0.2 {}
C {asap7/nmos_lvt.sym} 0 4300 0 0 {name=Nstage2low[1:15] nfin=1}
C {lab_pin.sym} 20 4270 0 1 {name=l1781 lab=ns2}
C {lab_pin.sym} -20 4300 0 0 {name=l1782 lab=n1s}
C {lab_pin.sym} 20 4330 0 1 {name=l1783 lab=vss}
C {lab_pin.sym} 20 4300 0 1 {name=l1784 lab=vss}
T {15 units, each with its own threshold shift} 50 4290 0 0 0.15 0.15 {}
T {Pass device and its diode} 0 4420 0 0 0.3 0.3 {}
T {Nmirror} -20 4450 0 0 0.2 0.2 {}
C {asap7/pmos_lvt.sym} 0 4510 0 0 {name=Nmirror[1:24] nfin=1}
C {lab_pin.sym} 20 4480 0 1 {name=l889 lab=vdd}
C {lab_pin.sym} -20 4510 0 0 {name=l890 lab=pg}
C {lab_pin.sym} 20 4540 0 1 {name=l891 lab=pg}
C {lab_pin.sym} 20 4510 0 1 {name=l892 lab=vdd}
T {24 units of 1 fin: diode ties the pass gate to vdd} 50 4500 0 0 0.15 0.15 {}
T {Npass} -20 4630 0 0 0.2 0.2 {}
C {asap7/pmos_lvt.sym} 0 4690 0 0 {name=Npass[1:48] nfin=30}
C {lab_pin.sym} 20 4660 0 1 {name=l985 lab=vdd}
C {lab_pin.sym} -20 4690 0 0 {name=l986 lab=pg}
C {lab_pin.sym} 20 4720 0 1 {name=l987 lab=vreg}
C {lab_pin.sym} 20 4690 0 1 {name=l988 lab=vdd}
T {nfin 30: 48 units give 60x the diode, low Vsg leaves drain room at ss} 50 4680 0 0 0.15 0.15 {}
T {Tail and bleed mirrors} 0 4930 0 0 0.3 0.3 {}
T {Nref} -20 4960 0 0 0.2 0.2 {}
C {asap7/nmos_lvt.sym} 0 5020 0 0 {name=Nref[1:32] nfin=1}
C {lab_pin.sym} 20 4990 0 1 {name=l1177 lab=ibias_reg}
C {lab_pin.sym} -20 5020 0 0 {name=l1178 lab=ibias_reg}
C {lab_pin.sym} 20 5050 0 1 {name=l1179 lab=vss}
C {lab_pin.sym} 20 5020 0 1 {name=l1180 lab=vss}
T {32 units of 1 fin take the 10 uA} 50 5010 0 0 0.15 0.15 {}
T {Ntail} -20 5140 0 0 0.2 0.2 {}
C {asap7/nmos_lvt.sym} 0 5200 0 0 {name=Ntail[1:32] nfin=16}
C {lab_pin.sym} 20 5170 0 1 {name=l1305 lab=tail}
C {lab_pin.sym} -20 5200 0 0 {name=l1306 lab=ibias_reg}
C {lab_pin.sym} 20 5230 0 1 {name=l1307 lab=vss}
C {lab_pin.sym} 20 5200 0 1 {name=l1308 lab=vss}
T {nfin 16: 16x Nref, 160 uA} 50 5190 0 0 0.15 0.15 {}
T {Nbleed} -20 5320 0 0 0.2 0.2 {}
C {asap7/nmos_lvt.sym} 0 5380 0 0 {name=Nbleed[1:32] nfin=100}
C {lab_pin.sym} 20 5350 0 1 {name=l1433 lab=vreg}
C {lab_pin.sym} -20 5380 0 0 {name=l1434 lab=bleedg}
C {lab_pin.sym} 20 5410 0 1 {name=l1435 lab=vss}
C {lab_pin.sym} 20 5380 0 1 {name=l1436 lab=vss}
T {nfin 100: 100x Nref, 1 mA bleed; gate on bleedg, off until the start ends} 50 5370 0 0 0.15 0.15 {}
T {Soft start} 0 5560 0 0 0.3 0.3 {}
T {vctrl discharge} 0 5600 0 0 0.25 0.25 {}
T {Both devices are off while enable is high, and the stack keeps their leakage on vctrl to a few nA} 0 5625 0 0 0.2 0.2 {}
C {asap7/nmos_lvt.sym} 0 5720 0 0 {name=Ndis nfin=3}
C {lab_pin.sym} 20 5690 0 1 {name=l3000 lab=vctrl}
C {lab_pin.sym} -20 5720 0 0 {name=l3001 lab=enable_b}
C {lab_pin.sym} 20 5750 0 1 {name=l3002 lab=dism}
C {lab_pin.sym} 20 5720 0 1 {name=l3003 lab=vss}
T {nfin 3: drains C1 through the filter resistor while enable is low} 50 5710 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 0 5840 0 0 {name=Ndis2 nfin=3}
C {lab_pin.sym} 20 5810 0 1 {name=l3004 lab=dism}
C {lab_pin.sym} -20 5840 0 0 {name=l3005 lab=enable_b}
C {lab_pin.sym} 20 5870 0 1 {name=l3006 lab=vss}
C {lab_pin.sym} 20 5840 0 1 {name=l3007 lab=vss}
T {stack of 2: less leakage on vctrl when on} 50 5830 0 0 0.15 0.15 {}
T {Start latch} 0 5960 0 0 0.25 0.25 {}
T {run is low from enable low until vreg first balances, and stays high after} 0 5985 0 0 0.2 0.2 {}
C {asap7/nmos_lvt.sym} 0 6080 0 0 {name=Nrst nfin=2}
C {lab_pin.sym} 20 6050 0 1 {name=l3008 lab=run}
C {lab_pin.sym} -20 6080 0 0 {name=l3009 lab=enable_b}
C {lab_pin.sym} 20 6110 0 1 {name=l3010 lab=vss}
C {lab_pin.sym} 20 6080 0 1 {name=l3011 lab=vss}
T {nfin 2: clears run while enable is low, stronger than Npb} 50 6070 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 0 6200 0 0 {name=Npa nfin=1}
C {lab_pin.sym} 20 6170 0 1 {name=l3012 lab=vdd}
C {lab_pin.sym} -20 6200 0 0 {name=l3013 lab=run}
C {lab_pin.sym} 20 6230 0 1 {name=l3014 lab=run_b}
C {lab_pin.sym} 20 6200 0 1 {name=l3015 lab=vdd}
T {nfin 1: weak, so that the set path can pull run_b low} 50 6190 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 0 6320 0 0 {name=Na nfin=1}
C {lab_pin.sym} 20 6290 0 1 {name=l3016 lab=run_b}
C {lab_pin.sym} -20 6320 0 0 {name=l3017 lab=run}
C {lab_pin.sym} 20 6350 0 1 {name=l3018 lab=vss}
C {lab_pin.sym} 20 6320 0 1 {name=l3019 lab=vss}
T {nfin 1: latch inverter} 50 6310 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 0 6440 0 0 {name=Npb nfin=1}
C {lab_pin.sym} 20 6410 0 1 {name=l3020 lab=vdd}
C {lab_pin.sym} -20 6440 0 0 {name=l3021 lab=run_b}
C {lab_pin.sym} 20 6470 0 1 {name=l3022 lab=run}
C {lab_pin.sym} 20 6440 0 1 {name=l3023 lab=vdd}
T {nfin 1: latch inverter} 50 6430 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 0 6560 0 0 {name=Nb nfin=1}
C {lab_pin.sym} 20 6530 0 1 {name=l3024 lab=run}
C {lab_pin.sym} -20 6560 0 0 {name=l3025 lab=run_b}
C {lab_pin.sym} 20 6590 0 1 {name=l3026 lab=vss}
C {lab_pin.sym} 20 6560 0 1 {name=l3027 lab=vss}
T {nfin 1: latch inverter} 50 6550 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 0 6680 0 0 {name=Nset1 nfin=6}
C {lab_pin.sym} 20 6650 0 1 {name=l3028 lab=run_b}
C {lab_pin.sym} -20 6680 0 0 {name=l3029 lab=vreg}
C {lab_pin.sym} 20 6710 0 1 {name=l3030 lab=setm}
C {lab_pin.sym} 20 6680 0 1 {name=l3031 lab=vss}
T {nfin 6: needs vreg up, so no set while the first stage is still asleep} 50 6670 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 0 6800 0 0 {name=Nset2 nfin=6}
C {lab_pin.sym} 20 6770 0 1 {name=l3032 lab=setm}
C {lab_pin.sym} -20 6800 0 0 {name=l3033 lab=unclamped}
C {lab_pin.sym} 20 6830 0 1 {name=l3034 lab=vss}
C {lab_pin.sym} 20 6800 0 1 {name=l3035 lab=vss}
T {nfin 6: with Nset1, overpowers Npa once n1 leaves the clamp} 50 6790 0 0 0.15 0.15 {}
T {Clamp release detector} 0 6920 0 0 0.25 0.25 {}
T {det falls once n1 is below the clamp level, where stage 2 no longer follows the follower} 0 6945 0 0 0.2 0.2 {}
C {asap7/pmos_lvt.sym} 0 7040 0 0 {name=Npdet nfin=1}
C {lab_pin.sym} 20 7010 0 1 {name=l3036 lab=vdd}
C {lab_pin.sym} -20 7040 0 0 {name=l3037 lab=repg}
C {lab_pin.sym} 20 7070 0 1 {name=l3038 lab=det}
C {lab_pin.sym} 20 7040 0 1 {name=l3039 lab=vdd}
T {nfin 1: the same current as Npd, so det flips where the clamp lets go} 50 7030 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 0 7160 0 0 {name=Ndet nfin=1}
C {lab_pin.sym} 20 7130 0 1 {name=l3040 lab=det}
C {lab_pin.sym} -20 7160 0 0 {name=l3041 lab=clampg}
C {lab_pin.sym} 20 7190 0 1 {name=l3042 lab=n1}
C {lab_pin.sym} 20 7160 0 1 {name=l3043 lab=vss}
T {nfin 1: copy of Nfol with its source on n1} 50 7150 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 0 7280 0 0 {name=Npx nfin=9}
C {lab_pin.sym} 20 7250 0 1 {name=l3044 lab=vdd}
C {lab_pin.sym} -20 7280 0 0 {name=l3045 lab=det}
C {lab_pin.sym} 20 7310 0 1 {name=l3046 lab=unclamped}
C {lab_pin.sym} 20 7280 0 1 {name=l3047 lab=vdd}
T {nfin 9: with the 3-stack below it switches near 0.46 V, above det's low level at n1} 50 7270 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 0 7400 0 0 {name=Nnx nfin=1}
C {lab_pin.sym} 20 7370 0 1 {name=l3048 lab=unclamped}
C {lab_pin.sym} -20 7400 0 0 {name=l3049 lab=det}
C {lab_pin.sym} 20 7430 0 1 {name=l3050 lab=unx}
C {lab_pin.sym} 20 7400 0 1 {name=l3051 lab=vss}
T {stack of 3 one-fin devices: raises the threshold} 50 7390 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 0 7520 0 0 {name=Nnx2 nfin=1}
C {lab_pin.sym} 20 7490 0 1 {name=l3052 lab=unx}
C {lab_pin.sym} -20 7520 0 0 {name=l3053 lab=det}
C {lab_pin.sym} 20 7550 0 1 {name=l3054 lab=unx2}
C {lab_pin.sym} 20 7520 0 1 {name=l3055 lab=vss}
T {stack of 3} 50 7510 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 0 7640 0 0 {name=Nnx3 nfin=1}
C {lab_pin.sym} 20 7610 0 1 {name=l3056 lab=unx2}
C {lab_pin.sym} -20 7640 0 0 {name=l3057 lab=det}
C {lab_pin.sym} 20 7670 0 1 {name=l3058 lab=vss}
C {lab_pin.sym} 20 7640 0 1 {name=l3059 lab=vss}
T {stack of 3} 50 7630 0 0 0.15 0.15 {}
T {Stage 2 gate} 0 7760 0 0 0.25 0.25 {}
T {A follower at start and a transmission gate once running, so n1s equals n1 in normal operation} 0 7785 0 0 0.2 0.2 {}
C {asap7/nmos_lvt.sym} 0 7880 0 0 {name=Nfol nfin=1}
C {lab_pin.sym} 20 7850 0 1 {name=l3060 lab=n1}
C {lab_pin.sym} -20 7880 0 0 {name=l3061 lab=clampg}
C {lab_pin.sym} 20 7910 0 1 {name=l3062 lab=n1s}
C {lab_pin.sym} 20 7880 0 1 {name=l3063 lab=vss}
T {nfin 1: holds n1s at the replica's level, which bounds stage 2 and the pass current} 50 7870 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 0 8000 0 0 {name=Npd nfin=1}
C {lab_pin.sym} 20 7970 0 1 {name=l3064 lab=n1s}
C {lab_pin.sym} -20 8000 0 0 {name=l3065 lab=ibias_reg}
C {lab_pin.sym} 20 8030 0 1 {name=l3066 lab=repsw}
C {lab_pin.sym} 20 8000 0 1 {name=l3067 lab=vss}
T {nfin 1: 0.3 uA through Nfol, the density of Nrf} 50 7990 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 0 8120 0 0 {name=Ntg nfin=4}
C {lab_pin.sym} 20 8090 0 1 {name=l3068 lab=n1}
C {lab_pin.sym} -20 8120 0 0 {name=l3069 lab=run}
C {lab_pin.sym} 20 8150 0 1 {name=l3070 lab=n1s}
C {lab_pin.sym} 20 8120 0 1 {name=l3071 lab=vss}
T {nfin 4: joins n1 to stage 2 once running} 50 8110 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 0 8240 0 0 {name=Nptg nfin=6}
C {lab_pin.sym} 20 8210 0 1 {name=l3072 lab=n1s}
C {lab_pin.sym} -20 8240 0 0 {name=l3073 lab=run_b}
C {lab_pin.sym} 20 8270 0 1 {name=l3074 lab=n1}
C {lab_pin.sym} 20 8240 0 1 {name=l3075 lab=vdd}
T {nfin 6: PMOS half, for n1 near the top of its range} 50 8230 0 0 0.15 0.15 {}
T {Clamp replica} 0 8360 0 0 0.25 0.25 {}
T {One unit a level of the n1 diode at 1.6 uA, so stage 2 can carry at most 15 times that and the pass device about 1.4 mA} 0 8385 0 0 0.2 0.2 {}
C {asap7/nmos_lvt.sym} 0 8480 0 0 {name=Nmir nfin=5}
C {lab_pin.sym} 20 8450 0 1 {name=l3076 lab=repg}
C {lab_pin.sym} -20 8480 0 0 {name=l3077 lab=ibias_reg}
C {lab_pin.sym} 20 8510 0 1 {name=l3078 lab=repsw}
C {lab_pin.sym} 20 8480 0 1 {name=l3079 lab=vss}
T {nfin 5: 1.6 uA from ibias_reg sets the start limit} 50 8470 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 0 8600 0 0 {name=Nmsw nfin=2}
C {lab_pin.sym} 20 8570 0 1 {name=l3080 lab=repsw}
C {lab_pin.sym} -20 8600 0 0 {name=l3081 lab=run_b}
C {lab_pin.sym} 20 8630 0 1 {name=l3082 lab=vss}
C {lab_pin.sym} 20 8600 0 1 {name=l3083 lab=vss}
T {nfin 2: switches the replica and Npd off once running} 50 8590 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 0 8720 0 0 {name=Nppd nfin=5}
C {lab_pin.sym} 20 8690 0 1 {name=l3084 lab=vdd}
C {lab_pin.sym} -20 8720 0 0 {name=l3085 lab=repg}
C {lab_pin.sym} 20 8750 0 1 {name=l3086 lab=repg}
C {lab_pin.sym} 20 8720 0 1 {name=l3087 lab=vdd}
T {nfin 5: mirror diode} 50 8710 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 0 8840 0 0 {name=Npref nfin=5}
C {lab_pin.sym} 20 8810 0 1 {name=l3088 lab=vdd}
C {lab_pin.sym} -20 8840 0 0 {name=l3089 lab=repg}
C {lab_pin.sym} 20 8870 0 1 {name=l3090 lab=clampg}
C {lab_pin.sym} 20 8840 0 1 {name=l3091 lab=vdd}
T {nfin 5: feeds the replica} 50 8830 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 0 8960 0 0 {name=Nrf nfin=5}
C {lab_pin.sym} 20 8930 0 1 {name=l3092 lab=clampg}
C {lab_pin.sym} -20 8960 0 0 {name=l3093 lab=clampg}
C {lab_pin.sym} 20 8990 0 1 {name=l3094 lab=rep}
C {lab_pin.sym} 20 8960 0 1 {name=l3095 lab=vss}
T {nfin 5: the follower's Vgs at Nfol's density} 50 8950 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 0 9080 0 0 {name=Nrd nfin=1}
C {lab_pin.sym} 20 9050 0 1 {name=l3096 lab=rep}
C {lab_pin.sym} -20 9080 0 0 {name=l3097 lab=rep}
C {lab_pin.sym} 20 9110 0 1 {name=l3098 lab=repm}
C {lab_pin.sym} 20 9080 0 1 {name=l3099 lab=vss}
T {nfin 1: one unit of the n1 diode's upper level} 50 9070 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 0 9200 0 0 {name=Nrd2 nfin=1}
C {lab_pin.sym} 20 9170 0 1 {name=l3100 lab=repm}
C {lab_pin.sym} -20 9200 0 0 {name=l3101 lab=rep}
C {lab_pin.sym} 20 9230 0 1 {name=l3102 lab=repm2}
C {lab_pin.sym} 20 9200 0 1 {name=l3103 lab=vss}
T {one unit of the middle level} 50 9190 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 0 9320 0 0 {name=Nrd3 nfin=1}
C {lab_pin.sym} 20 9290 0 1 {name=l3104 lab=repm2}
C {lab_pin.sym} -20 9320 0 0 {name=l3105 lab=rep}
C {lab_pin.sym} 20 9350 0 1 {name=l3106 lab=vss}
C {lab_pin.sym} 20 9320 0 1 {name=l3107 lab=vss}
T {one unit of the lower level} 50 9310 0 0 0.15 0.15 {}
T {Bleed gate} 0 9440 0 0 0.25 0.25 {}
T {The bleed is off at start and turns on over a few ns once running, so its 1 mA does not land on the pass device at once} 0 9465 0 0 0.2 0.2 {}
C {asap7/nmos_lvt.sym} 0 9560 0 0 {name=Nbgoff nfin=1}
C {lab_pin.sym} 20 9530 0 1 {name=l3108 lab=bleedg}
C {lab_pin.sym} -20 9560 0 0 {name=l3109 lab=run_b}
C {lab_pin.sym} 20 9590 0 1 {name=l3110 lab=vss}
C {lab_pin.sym} 20 9560 0 1 {name=l3111 lab=vss}
T {nfin 1: holds the bleed off until running} 50 9550 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 0 9680 0 0 {name=Nbgsw nfin=1}
C {lab_pin.sym} 20 9650 0 1 {name=l3112 lab=bleedg}
C {lab_pin.sym} -20 9680 0 0 {name=l3113 lab=run}
C {lab_pin.sym} 20 9710 0 1 {name=l3114 lab=bleedg1}
C {lab_pin.sym} 20 9680 0 1 {name=l3115 lab=vss}
T {stack of 3 one-fin devices: a slow join to ibias_reg, no DC drop} 50 9670 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 0 9800 0 0 {name=Nbgsw2 nfin=1}
C {lab_pin.sym} 20 9770 0 1 {name=l3116 lab=bleedg1}
C {lab_pin.sym} -20 9800 0 0 {name=l3117 lab=run}
C {lab_pin.sym} 20 9830 0 1 {name=l3118 lab=bleedg2}
C {lab_pin.sym} 20 9800 0 1 {name=l3119 lab=vss}
T {stack of 3} 50 9790 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 0 9920 0 0 {name=Nbgsw3 nfin=1}
C {lab_pin.sym} 20 9890 0 1 {name=l3120 lab=bleedg2}
C {lab_pin.sym} -20 9920 0 0 {name=l3121 lab=run}
C {lab_pin.sym} 20 9950 0 1 {name=l3122 lab=ibias_reg}
C {lab_pin.sym} 20 9920 0 1 {name=l3123 lab=vss}
T {stack of 3} 50 9910 0 0 0.15 0.15 {}
