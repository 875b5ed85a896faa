v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Five-stage ring on vreg with a 3-bit switched load} 0 -700 0 0 0.4 0.4 {}
T {A load is switched in while its band bit is low, so band 0 is the slowest} 0 -660 0 0 0.25 0.25 {}
T {Stage 1 returns its fixed load to vreg: the vreg ramp kicks the ring off its metastable point} 0 -630 0 0 0.25 0.25 {}
T {Stages 1 to 4 drive a dummy equal to the level shifter input that stage 5 drives} 0 -600 0 0 0.25 0.25 {}
T {Stages 2 to 5 repeat the sizes of stage 1} 0 -570 0 0 0.25 0.25 {}
C {iopin.sym} -400 -500 0 0 {name=p1 lab=vreg}
C {ipin.sym} -400 -450 0 0 {name=p2 lab=band0}
C {ipin.sym} -400 -400 0 0 {name=p3 lab=band1}
C {ipin.sym} -400 -350 0 0 {name=p4 lab=band2}
C {opin.sym} -400 -300 0 0 {name=p5 lab=out}
C {iopin.sym} -400 -250 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -200 0 0 {name=p7 lab=vss}
C {asap7/pmos_lvt.sym} -300 100 0 0 {name=Nbp0 nfin=4}
C {lab_pin.sym} -280 70 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -320 100 0 0 {name=l2 lab=band0}
C {lab_pin.sym} -280 130 0 1 {name=l3 lab=sw0}
C {lab_pin.sym} -280 100 0 1 {name=l4 lab=vdd}
T {nfin 4: settles the switch gates within a ns} -210 90 0 0 0.2 0.2 {}
C {asap7/nmos_lvt.sym} -300 220 0 0 {name=Nbn0 nfin=2}
C {lab_pin.sym} -280 190 0 1 {name=l5 lab=sw0}
C {lab_pin.sym} -320 220 0 0 {name=l6 lab=band0}
C {lab_pin.sym} -280 250 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -280 220 0 1 {name=l8 lab=vss}
T {nfin 2: holds sw low against ring coupling} -210 210 0 0 0.2 0.2 {}
C {asap7/pmos_lvt.sym} -300 400 0 0 {name=Nbp1 nfin=4}
C {lab_pin.sym} -280 370 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} -320 400 0 0 {name=l10 lab=band1}
C {lab_pin.sym} -280 430 0 1 {name=l11 lab=sw1}
C {lab_pin.sym} -280 400 0 1 {name=l12 lab=vdd}
C {asap7/nmos_lvt.sym} -300 520 0 0 {name=Nbn1 nfin=2}
C {lab_pin.sym} -280 490 0 1 {name=l13 lab=sw1}
C {lab_pin.sym} -320 520 0 0 {name=l14 lab=band1}
C {lab_pin.sym} -280 550 0 1 {name=l15 lab=vss}
C {lab_pin.sym} -280 520 0 1 {name=l16 lab=vss}
C {asap7/pmos_lvt.sym} -300 700 0 0 {name=Nbp2 nfin=4}
C {lab_pin.sym} -280 670 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} -320 700 0 0 {name=l18 lab=band2}
C {lab_pin.sym} -280 730 0 1 {name=l19 lab=sw2}
C {lab_pin.sym} -280 700 0 1 {name=l20 lab=vdd}
C {asap7/nmos_lvt.sym} -300 820 0 0 {name=Nbn2 nfin=2}
C {lab_pin.sym} -280 790 0 1 {name=l21 lab=sw2}
C {lab_pin.sym} -320 820 0 0 {name=l22 lab=band2}
C {lab_pin.sym} -280 850 0 1 {name=l23 lab=vss}
C {lab_pin.sym} -280 820 0 1 {name=l24 lab=vss}
T {stage 1} 200 -540 0 0 0.3 0.3 {}
C {asap7/pmos_lvt.sym} 200 -480 0 0 {name=Np1a nfin=280}
C {lab_pin.sym} 220 -510 0 1 {name=l25 lab=vreg}
C {lab_pin.sym} 180 -480 0 0 {name=l26 lab=out}
C {lab_pin.sym} 220 -450 0 1 {name=l27 lab=p1}
C {lab_pin.sym} 220 -480 0 1 {name=l28 lab=vreg}
T {nfin 280, two in series: 0.65 mA at 3.2 GHz (tt), stacked for flicker} 290 -490 0 0 0.2 0.2 {}
C {asap7/pmos_lvt.sym} 200 -380 0 0 {name=Np1b nfin=280}
C {lab_pin.sym} 220 -410 0 1 {name=l29 lab=p1}
C {lab_pin.sym} 180 -380 0 0 {name=l30 lab=out}
C {lab_pin.sym} 220 -350 0 1 {name=l31 lab=n1}
C {lab_pin.sym} 220 -380 0 1 {name=l32 lab=vreg}
T {p/n 1.4 balances rise and fall} 290 -390 0 0 0.2 0.2 {}
C {asap7/nmos_lvt.sym} 200 -260 0 0 {name=Nn1a nfin=200}
C {lab_pin.sym} 220 -290 0 1 {name=l33 lab=n1}
C {lab_pin.sym} 180 -260 0 0 {name=l34 lab=out}
C {lab_pin.sym} 220 -230 0 1 {name=l35 lab=m1}
C {lab_pin.sym} 220 -260 0 1 {name=l36 lab=vss}
T {nfin 200, two in series: matches the pull-up} 290 -270 0 0 0.2 0.2 {}
C {asap7/nmos_lvt.sym} 200 -160 0 0 {name=Nn1b nfin=200}
C {lab_pin.sym} 220 -190 0 1 {name=l37 lab=m1}
C {lab_pin.sym} 180 -160 0 0 {name=l38 lab=out}
C {lab_pin.sym} 220 -130 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 220 -160 0 1 {name=l40 lab=vss}
C {asap7/cap_ideal.sym} 200 -20 0 0 {name=C10 value=7f}
C {lab_pin.sym} 200 -50 0 1 {name=l41 lab=n1}
C {lab_pin.sym} 200 10 0 1 {name=l42 lab=b10}
T {1 x 7 fF unit: band step 7 to 13 %} 270 -10 0 0 0.2 0.2 {}
C {asap7/nmos_lvt.sym} 200 70 0 0 {name=Ns10 nfin=8}
C {lab_pin.sym} 220 40 0 1 {name=l43 lab=b10}
C {lab_pin.sym} 180 70 0 0 {name=l44 lab=sw0}
C {lab_pin.sym} 220 100 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 220 70 0 1 {name=l46 lab=vss}
T {nfin 8: Ron C 5 ps, an eighth of a stage delay} 290 60 0 0 0.2 0.2 {}
C {asap7/cap_ideal.sym} 200 170 0 0 {name=C11 value=14f}
C {lab_pin.sym} 200 140 0 1 {name=l47 lab=n1}
C {lab_pin.sym} 200 200 0 1 {name=l48 lab=b11}
T {2 x 7 fF unit: band step 7 to 13 %} 270 180 0 0 0.2 0.2 {}
C {asap7/nmos_lvt.sym} 200 260 0 0 {name=Ns11 nfin=16}
C {lab_pin.sym} 220 230 0 1 {name=l49 lab=b11}
C {lab_pin.sym} 180 260 0 0 {name=l50 lab=sw1}
C {lab_pin.sym} 220 290 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 220 260 0 1 {name=l52 lab=vss}
T {nfin 16: Ron C 5 ps, an eighth of a stage delay} 290 250 0 0 0.2 0.2 {}
C {asap7/cap_ideal.sym} 200 360 0 0 {name=C12 value=28f}
C {lab_pin.sym} 200 330 0 1 {name=l53 lab=n1}
C {lab_pin.sym} 200 390 0 1 {name=l54 lab=b12}
T {4 x 7 fF unit: band step 7 to 13 %} 270 370 0 0 0.2 0.2 {}
C {asap7/nmos_lvt.sym} 200 450 0 0 {name=Ns12 nfin=32}
C {lab_pin.sym} 220 420 0 1 {name=l55 lab=b12}
C {lab_pin.sym} 180 450 0 0 {name=l56 lab=sw2}
C {lab_pin.sym} 220 480 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 220 450 0 1 {name=l58 lab=vss}
T {nfin 32: Ron C 5 ps, an eighth of a stage delay} 290 440 0 0 0.2 0.2 {}
C {asap7/cap_ideal.sym} 500 -20 0 0 {name=Cf1 value=18f}
C {lab_pin.sym} 500 -50 0 1 {name=l59 lab=n1}
C {lab_pin.sym} 500 10 0 1 {name=l60 lab=vreg}
T {18 fF: band 7 stays near 3.6 GHz at vmid} 570 -10 0 0 0.2 0.2 {}
C {asap7/pmos_lvt.sym} 500 200 0 0 {name=Nd1p nfin=5}
C {lab_pin.sym} 520 170 0 1 {name=l61 lab=vreg}
C {lab_pin.sym} 480 200 0 0 {name=l62 lab=n1}
C {lab_pin.sym} 520 230 0 1 {name=l63 lab=d1}
C {lab_pin.sym} 520 200 0 1 {name=l64 lab=vreg}
T {dummy: copy of the level shifter input inverter} 590 190 0 0 0.2 0.2 {}
C {asap7/nmos_lvt.sym} 500 320 0 0 {name=Nd1n nfin=4}
C {lab_pin.sym} 520 290 0 1 {name=l65 lab=d1}
C {lab_pin.sym} 480 320 0 0 {name=l66 lab=n1}
C {lab_pin.sym} 520 350 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 520 320 0 1 {name=l68 lab=vss}
C {asap7/cap_ideal.sym} 500 450 0 0 {name=Cd1 value=1f}
C {lab_pin.sym} 500 420 0 1 {name=l69 lab=d1}
C {lab_pin.sym} 500 480 0 1 {name=l70 lab=vss}
T {load seen through the shifter coupling cap} 570 460 0 0 0.2 0.2 {}
T {stage 2} 900 -540 0 0 0.3 0.3 {}
C {asap7/pmos_lvt.sym} 900 -480 0 0 {name=Np2a nfin=280}
C {lab_pin.sym} 920 -510 0 1 {name=l71 lab=vreg}
C {lab_pin.sym} 880 -480 0 0 {name=l72 lab=n1}
C {lab_pin.sym} 920 -450 0 1 {name=l73 lab=p2}
C {lab_pin.sym} 920 -480 0 1 {name=l74 lab=vreg}
C {asap7/pmos_lvt.sym} 900 -380 0 0 {name=Np2b nfin=280}
C {lab_pin.sym} 920 -410 0 1 {name=l75 lab=p2}
C {lab_pin.sym} 880 -380 0 0 {name=l76 lab=n1}
C {lab_pin.sym} 920 -350 0 1 {name=l77 lab=n2}
C {lab_pin.sym} 920 -380 0 1 {name=l78 lab=vreg}
C {asap7/nmos_lvt.sym} 900 -260 0 0 {name=Nn2a nfin=200}
C {lab_pin.sym} 920 -290 0 1 {name=l79 lab=n2}
C {lab_pin.sym} 880 -260 0 0 {name=l80 lab=n1}
C {lab_pin.sym} 920 -230 0 1 {name=l81 lab=m2}
C {lab_pin.sym} 920 -260 0 1 {name=l82 lab=vss}
C {asap7/nmos_lvt.sym} 900 -160 0 0 {name=Nn2b nfin=200}
C {lab_pin.sym} 920 -190 0 1 {name=l83 lab=m2}
C {lab_pin.sym} 880 -160 0 0 {name=l84 lab=n1}
C {lab_pin.sym} 920 -130 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 920 -160 0 1 {name=l86 lab=vss}
C {asap7/cap_ideal.sym} 900 -20 0 0 {name=C20 value=7f}
C {lab_pin.sym} 900 -50 0 1 {name=l87 lab=n2}
C {lab_pin.sym} 900 10 0 1 {name=l88 lab=b20}
C {asap7/nmos_lvt.sym} 900 70 0 0 {name=Ns20 nfin=8}
C {lab_pin.sym} 920 40 0 1 {name=l89 lab=b20}
C {lab_pin.sym} 880 70 0 0 {name=l90 lab=sw0}
C {lab_pin.sym} 920 100 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 920 70 0 1 {name=l92 lab=vss}
C {asap7/cap_ideal.sym} 900 170 0 0 {name=C21 value=14f}
C {lab_pin.sym} 900 140 0 1 {name=l93 lab=n2}
C {lab_pin.sym} 900 200 0 1 {name=l94 lab=b21}
C {asap7/nmos_lvt.sym} 900 260 0 0 {name=Ns21 nfin=16}
C {lab_pin.sym} 920 230 0 1 {name=l95 lab=b21}
C {lab_pin.sym} 880 260 0 0 {name=l96 lab=sw1}
C {lab_pin.sym} 920 290 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 920 260 0 1 {name=l98 lab=vss}
C {asap7/cap_ideal.sym} 900 360 0 0 {name=C22 value=28f}
C {lab_pin.sym} 900 330 0 1 {name=l99 lab=n2}
C {lab_pin.sym} 900 390 0 1 {name=l100 lab=b22}
C {asap7/nmos_lvt.sym} 900 450 0 0 {name=Ns22 nfin=32}
C {lab_pin.sym} 920 420 0 1 {name=l101 lab=b22}
C {lab_pin.sym} 880 450 0 0 {name=l102 lab=sw2}
C {lab_pin.sym} 920 480 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 920 450 0 1 {name=l104 lab=vss}
C {asap7/cap_ideal.sym} 1200 -20 0 0 {name=Cf2 value=18f}
C {lab_pin.sym} 1200 -50 0 1 {name=l105 lab=n2}
C {lab_pin.sym} 1200 10 0 1 {name=l106 lab=vss}
C {asap7/pmos_lvt.sym} 1200 200 0 0 {name=Nd2p nfin=5}
C {lab_pin.sym} 1220 170 0 1 {name=l107 lab=vreg}
C {lab_pin.sym} 1180 200 0 0 {name=l108 lab=n2}
C {lab_pin.sym} 1220 230 0 1 {name=l109 lab=d2}
C {lab_pin.sym} 1220 200 0 1 {name=l110 lab=vreg}
C {asap7/nmos_lvt.sym} 1200 320 0 0 {name=Nd2n nfin=4}
C {lab_pin.sym} 1220 290 0 1 {name=l111 lab=d2}
C {lab_pin.sym} 1180 320 0 0 {name=l112 lab=n2}
C {lab_pin.sym} 1220 350 0 1 {name=l113 lab=vss}
C {lab_pin.sym} 1220 320 0 1 {name=l114 lab=vss}
C {asap7/cap_ideal.sym} 1200 450 0 0 {name=Cd2 value=1f}
C {lab_pin.sym} 1200 420 0 1 {name=l115 lab=d2}
C {lab_pin.sym} 1200 480 0 1 {name=l116 lab=vss}
T {stage 3} 1600 -540 0 0 0.3 0.3 {}
C {asap7/pmos_lvt.sym} 1600 -480 0 0 {name=Np3a nfin=280}
C {lab_pin.sym} 1620 -510 0 1 {name=l117 lab=vreg}
C {lab_pin.sym} 1580 -480 0 0 {name=l118 lab=n2}
C {lab_pin.sym} 1620 -450 0 1 {name=l119 lab=p3}
C {lab_pin.sym} 1620 -480 0 1 {name=l120 lab=vreg}
C {asap7/pmos_lvt.sym} 1600 -380 0 0 {name=Np3b nfin=280}
C {lab_pin.sym} 1620 -410 0 1 {name=l121 lab=p3}
C {lab_pin.sym} 1580 -380 0 0 {name=l122 lab=n2}
C {lab_pin.sym} 1620 -350 0 1 {name=l123 lab=n3}
C {lab_pin.sym} 1620 -380 0 1 {name=l124 lab=vreg}
C {asap7/nmos_lvt.sym} 1600 -260 0 0 {name=Nn3a nfin=200}
C {lab_pin.sym} 1620 -290 0 1 {name=l125 lab=n3}
C {lab_pin.sym} 1580 -260 0 0 {name=l126 lab=n2}
C {lab_pin.sym} 1620 -230 0 1 {name=l127 lab=m3}
C {lab_pin.sym} 1620 -260 0 1 {name=l128 lab=vss}
C {asap7/nmos_lvt.sym} 1600 -160 0 0 {name=Nn3b nfin=200}
C {lab_pin.sym} 1620 -190 0 1 {name=l129 lab=m3}
C {lab_pin.sym} 1580 -160 0 0 {name=l130 lab=n2}
C {lab_pin.sym} 1620 -130 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 1620 -160 0 1 {name=l132 lab=vss}
C {asap7/cap_ideal.sym} 1600 -20 0 0 {name=C30 value=7f}
C {lab_pin.sym} 1600 -50 0 1 {name=l133 lab=n3}
C {lab_pin.sym} 1600 10 0 1 {name=l134 lab=b30}
C {asap7/nmos_lvt.sym} 1600 70 0 0 {name=Ns30 nfin=8}
C {lab_pin.sym} 1620 40 0 1 {name=l135 lab=b30}
C {lab_pin.sym} 1580 70 0 0 {name=l136 lab=sw0}
C {lab_pin.sym} 1620 100 0 1 {name=l137 lab=vss}
C {lab_pin.sym} 1620 70 0 1 {name=l138 lab=vss}
C {asap7/cap_ideal.sym} 1600 170 0 0 {name=C31 value=14f}
C {lab_pin.sym} 1600 140 0 1 {name=l139 lab=n3}
C {lab_pin.sym} 1600 200 0 1 {name=l140 lab=b31}
C {asap7/nmos_lvt.sym} 1600 260 0 0 {name=Ns31 nfin=16}
C {lab_pin.sym} 1620 230 0 1 {name=l141 lab=b31}
C {lab_pin.sym} 1580 260 0 0 {name=l142 lab=sw1}
C {lab_pin.sym} 1620 290 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 1620 260 0 1 {name=l144 lab=vss}
C {asap7/cap_ideal.sym} 1600 360 0 0 {name=C32 value=28f}
C {lab_pin.sym} 1600 330 0 1 {name=l145 lab=n3}
C {lab_pin.sym} 1600 390 0 1 {name=l146 lab=b32}
C {asap7/nmos_lvt.sym} 1600 450 0 0 {name=Ns32 nfin=32}
C {lab_pin.sym} 1620 420 0 1 {name=l147 lab=b32}
C {lab_pin.sym} 1580 450 0 0 {name=l148 lab=sw2}
C {lab_pin.sym} 1620 480 0 1 {name=l149 lab=vss}
C {lab_pin.sym} 1620 450 0 1 {name=l150 lab=vss}
C {asap7/cap_ideal.sym} 1900 -20 0 0 {name=Cf3 value=18f}
C {lab_pin.sym} 1900 -50 0 1 {name=l151 lab=n3}
C {lab_pin.sym} 1900 10 0 1 {name=l152 lab=vss}
C {asap7/pmos_lvt.sym} 1900 200 0 0 {name=Nd3p nfin=5}
C {lab_pin.sym} 1920 170 0 1 {name=l153 lab=vreg}
C {lab_pin.sym} 1880 200 0 0 {name=l154 lab=n3}
C {lab_pin.sym} 1920 230 0 1 {name=l155 lab=d3}
C {lab_pin.sym} 1920 200 0 1 {name=l156 lab=vreg}
C {asap7/nmos_lvt.sym} 1900 320 0 0 {name=Nd3n nfin=4}
C {lab_pin.sym} 1920 290 0 1 {name=l157 lab=d3}
C {lab_pin.sym} 1880 320 0 0 {name=l158 lab=n3}
C {lab_pin.sym} 1920 350 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 1920 320 0 1 {name=l160 lab=vss}
C {asap7/cap_ideal.sym} 1900 450 0 0 {name=Cd3 value=1f}
C {lab_pin.sym} 1900 420 0 1 {name=l161 lab=d3}
C {lab_pin.sym} 1900 480 0 1 {name=l162 lab=vss}
T {stage 4} 2300 -540 0 0 0.3 0.3 {}
C {asap7/pmos_lvt.sym} 2300 -480 0 0 {name=Np4a nfin=280}
C {lab_pin.sym} 2320 -510 0 1 {name=l163 lab=vreg}
C {lab_pin.sym} 2280 -480 0 0 {name=l164 lab=n3}
C {lab_pin.sym} 2320 -450 0 1 {name=l165 lab=p4}
C {lab_pin.sym} 2320 -480 0 1 {name=l166 lab=vreg}
C {asap7/pmos_lvt.sym} 2300 -380 0 0 {name=Np4b nfin=280}
C {lab_pin.sym} 2320 -410 0 1 {name=l167 lab=p4}
C {lab_pin.sym} 2280 -380 0 0 {name=l168 lab=n3}
C {lab_pin.sym} 2320 -350 0 1 {name=l169 lab=n4}
C {lab_pin.sym} 2320 -380 0 1 {name=l170 lab=vreg}
C {asap7/nmos_lvt.sym} 2300 -260 0 0 {name=Nn4a nfin=200}
C {lab_pin.sym} 2320 -290 0 1 {name=l171 lab=n4}
C {lab_pin.sym} 2280 -260 0 0 {name=l172 lab=n3}
C {lab_pin.sym} 2320 -230 0 1 {name=l173 lab=m4}
C {lab_pin.sym} 2320 -260 0 1 {name=l174 lab=vss}
C {asap7/nmos_lvt.sym} 2300 -160 0 0 {name=Nn4b nfin=200}
C {lab_pin.sym} 2320 -190 0 1 {name=l175 lab=m4}
C {lab_pin.sym} 2280 -160 0 0 {name=l176 lab=n3}
C {lab_pin.sym} 2320 -130 0 1 {name=l177 lab=vss}
C {lab_pin.sym} 2320 -160 0 1 {name=l178 lab=vss}
C {asap7/cap_ideal.sym} 2300 -20 0 0 {name=C40 value=7f}
C {lab_pin.sym} 2300 -50 0 1 {name=l179 lab=n4}
C {lab_pin.sym} 2300 10 0 1 {name=l180 lab=b40}
C {asap7/nmos_lvt.sym} 2300 70 0 0 {name=Ns40 nfin=8}
C {lab_pin.sym} 2320 40 0 1 {name=l181 lab=b40}
C {lab_pin.sym} 2280 70 0 0 {name=l182 lab=sw0}
C {lab_pin.sym} 2320 100 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 2320 70 0 1 {name=l184 lab=vss}
C {asap7/cap_ideal.sym} 2300 170 0 0 {name=C41 value=14f}
C {lab_pin.sym} 2300 140 0 1 {name=l185 lab=n4}
C {lab_pin.sym} 2300 200 0 1 {name=l186 lab=b41}
C {asap7/nmos_lvt.sym} 2300 260 0 0 {name=Ns41 nfin=16}
C {lab_pin.sym} 2320 230 0 1 {name=l187 lab=b41}
C {lab_pin.sym} 2280 260 0 0 {name=l188 lab=sw1}
C {lab_pin.sym} 2320 290 0 1 {name=l189 lab=vss}
C {lab_pin.sym} 2320 260 0 1 {name=l190 lab=vss}
C {asap7/cap_ideal.sym} 2300 360 0 0 {name=C42 value=28f}
C {lab_pin.sym} 2300 330 0 1 {name=l191 lab=n4}
C {lab_pin.sym} 2300 390 0 1 {name=l192 lab=b42}
C {asap7/nmos_lvt.sym} 2300 450 0 0 {name=Ns42 nfin=32}
C {lab_pin.sym} 2320 420 0 1 {name=l193 lab=b42}
C {lab_pin.sym} 2280 450 0 0 {name=l194 lab=sw2}
C {lab_pin.sym} 2320 480 0 1 {name=l195 lab=vss}
C {lab_pin.sym} 2320 450 0 1 {name=l196 lab=vss}
C {asap7/cap_ideal.sym} 2600 -20 0 0 {name=Cf4 value=18f}
C {lab_pin.sym} 2600 -50 0 1 {name=l197 lab=n4}
C {lab_pin.sym} 2600 10 0 1 {name=l198 lab=vss}
C {asap7/pmos_lvt.sym} 2600 200 0 0 {name=Nd4p nfin=5}
C {lab_pin.sym} 2620 170 0 1 {name=l199 lab=vreg}
C {lab_pin.sym} 2580 200 0 0 {name=l200 lab=n4}
C {lab_pin.sym} 2620 230 0 1 {name=l201 lab=d4}
C {lab_pin.sym} 2620 200 0 1 {name=l202 lab=vreg}
C {asap7/nmos_lvt.sym} 2600 320 0 0 {name=Nd4n nfin=4}
C {lab_pin.sym} 2620 290 0 1 {name=l203 lab=d4}
C {lab_pin.sym} 2580 320 0 0 {name=l204 lab=n4}
C {lab_pin.sym} 2620 350 0 1 {name=l205 lab=vss}
C {lab_pin.sym} 2620 320 0 1 {name=l206 lab=vss}
C {asap7/cap_ideal.sym} 2600 450 0 0 {name=Cd4 value=1f}
C {lab_pin.sym} 2600 420 0 1 {name=l207 lab=d4}
C {lab_pin.sym} 2600 480 0 1 {name=l208 lab=vss}
T {stage 5} 3000 -540 0 0 0.3 0.3 {}
C {asap7/pmos_lvt.sym} 3000 -480 0 0 {name=Np5a nfin=280}
C {lab_pin.sym} 3020 -510 0 1 {name=l209 lab=vreg}
C {lab_pin.sym} 2980 -480 0 0 {name=l210 lab=n4}
C {lab_pin.sym} 3020 -450 0 1 {name=l211 lab=p5}
C {lab_pin.sym} 3020 -480 0 1 {name=l212 lab=vreg}
C {asap7/pmos_lvt.sym} 3000 -380 0 0 {name=Np5b nfin=280}
C {lab_pin.sym} 3020 -410 0 1 {name=l213 lab=p5}
C {lab_pin.sym} 2980 -380 0 0 {name=l214 lab=n4}
C {lab_pin.sym} 3020 -350 0 1 {name=l215 lab=out}
C {lab_pin.sym} 3020 -380 0 1 {name=l216 lab=vreg}
C {asap7/nmos_lvt.sym} 3000 -260 0 0 {name=Nn5a nfin=200}
C {lab_pin.sym} 3020 -290 0 1 {name=l217 lab=out}
C {lab_pin.sym} 2980 -260 0 0 {name=l218 lab=n4}
C {lab_pin.sym} 3020 -230 0 1 {name=l219 lab=m5}
C {lab_pin.sym} 3020 -260 0 1 {name=l220 lab=vss}
C {asap7/nmos_lvt.sym} 3000 -160 0 0 {name=Nn5b nfin=200}
C {lab_pin.sym} 3020 -190 0 1 {name=l221 lab=m5}
C {lab_pin.sym} 2980 -160 0 0 {name=l222 lab=n4}
C {lab_pin.sym} 3020 -130 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 3020 -160 0 1 {name=l224 lab=vss}
C {asap7/cap_ideal.sym} 3000 -20 0 0 {name=C50 value=7f}
C {lab_pin.sym} 3000 -50 0 1 {name=l225 lab=out}
C {lab_pin.sym} 3000 10 0 1 {name=l226 lab=b50}
C {asap7/nmos_lvt.sym} 3000 70 0 0 {name=Ns50 nfin=8}
C {lab_pin.sym} 3020 40 0 1 {name=l227 lab=b50}
C {lab_pin.sym} 2980 70 0 0 {name=l228 lab=sw0}
C {lab_pin.sym} 3020 100 0 1 {name=l229 lab=vss}
C {lab_pin.sym} 3020 70 0 1 {name=l230 lab=vss}
C {asap7/cap_ideal.sym} 3000 170 0 0 {name=C51 value=14f}
C {lab_pin.sym} 3000 140 0 1 {name=l231 lab=out}
C {lab_pin.sym} 3000 200 0 1 {name=l232 lab=b51}
C {asap7/nmos_lvt.sym} 3000 260 0 0 {name=Ns51 nfin=16}
C {lab_pin.sym} 3020 230 0 1 {name=l233 lab=b51}
C {lab_pin.sym} 2980 260 0 0 {name=l234 lab=sw1}
C {lab_pin.sym} 3020 290 0 1 {name=l235 lab=vss}
C {lab_pin.sym} 3020 260 0 1 {name=l236 lab=vss}
C {asap7/cap_ideal.sym} 3000 360 0 0 {name=C52 value=28f}
C {lab_pin.sym} 3000 330 0 1 {name=l237 lab=out}
C {lab_pin.sym} 3000 390 0 1 {name=l238 lab=b52}
C {asap7/nmos_lvt.sym} 3000 450 0 0 {name=Ns52 nfin=32}
C {lab_pin.sym} 3020 420 0 1 {name=l239 lab=b52}
C {lab_pin.sym} 2980 450 0 0 {name=l240 lab=sw2}
C {lab_pin.sym} 3020 480 0 1 {name=l241 lab=vss}
C {lab_pin.sym} 3020 450 0 1 {name=l242 lab=vss}
C {asap7/cap_ideal.sym} 3300 -20 0 0 {name=Cf5 value=18f}
C {lab_pin.sym} 3300 -50 0 1 {name=l243 lab=out}
C {lab_pin.sym} 3300 10 0 1 {name=l244 lab=vss}
