# Narrow bands (step 1.4, Sv 3 /V): 2.8 GHz lies 0.9 of a band step above band 3's vmid, beyond vhigh in band 3.
# Stated parameter set of the logic bench, not a fit. Written by tb/logic_cases.py, which is the place to change it.
corner = "step"
fref = 400000000.0
vdd = 0.7
vmid = 0.4
vlow = 0.32
vhigh = 0.48
span_low = 0.3
span_high = 0.5
tune_vctrl = [0.0, 0.02, 0.04, 0.06, 0.08, 0.1, 0.12, 0.14, 0.16, 0.18, 0.2, 0.22, 0.24, 0.26, 0.28, 0.3, 0.32, 0.34, 0.36, 0.38, 0.4, 0.42, 0.44, 0.46, 0.48, 0.5, 0.52, 0.54, 0.56, 0.58, 0.6, 0.62, 0.64, 0.66, 0.68, 0.7]
tune_freq = [[16308700.0, 24868400.0, 36428200.0, 51457900.0, 70338100.0, 93327900.0, 120544000.0, 151951000.0, 187366000.0, 226475000.0, 268853000.0, 313993000.0, 361336000.0, 410297000.0, 460292000.0, 510760000.0, 561178000.0, 611074000.0, 660034000.0, 707707000.0, 753804000.0, 798097000.0, 840414000.0, 880634000.0, 918683000.0, 954526000.0, 988161000.0, 1019620000.0, 1048940000.0, 1076200000.0, 1101470000.0, 1124860000.0, 1146440000.0, 1166330000.0, 1184620000.0, 1201410000.0], [22832200.0, 34815700.0, 50999500.0, 72041100.0, 98473300.0, 130659000.0, 168761000.0, 212731000.0, 262312000.0, 317065000.0, 376394000.0, 439590000.0, 505870000.0, 574416000.0, 644409000.0, 715064000.0, 785649000.0, 855503000.0, 924048000.0, 990790000.0, 1055330000.0, 1117340000.0, 1176580000.0, 1232890000.0, 1286160000.0, 1336340000.0, 1383430000.0, 1427460000.0, 1468520000.0, 1506680000.0, 1542060000.0, 1574800000.0, 1605020000.0, 1632860000.0, 1658460000.0, 1681980000.0], [31965100.0, 48742000.0, 71399400.0, 100858000.0, 137863000.0, 182923000.0, 236266000.0, 297823000.0, 367237000.0, 443890000.0, 526951000.0, 615427000.0, 708219000.0, 804182000.0, 902173000.0, 1001090000.0, 1099910000.0, 1197700000.0, 1293670000.0, 1387110000.0, 1477460000.0, 1564270000.0, 1647210000.0, 1726040000.0, 1800620000.0, 1870870000.0, 1936800000.0, 1998450000.0, 2055920000.0, 2109350000.0, 2158890000.0, 2204720000.0, 2247020000.0, 2286000000.0, 2321850000.0, 2354770000.0], [44751100.0, 68238800.0, 99959100.0, 141201000.0, 193008000.0, 256092000.0, 330772000.0, 416952000.0, 514132000.0, 621447000.0, 737732000.0, 861597000.0, 991506000.0, 1125860000.0, 1263040000.0, 1401530000.0, 1539870000.0, 1676790000.0, 1811130000.0, 1941950000.0, 2068440000.0, 2189980000.0, 2306100000.0, 2416460000.0, 2520870000.0, 2619220000.0, 2711510000.0, 2797830000.0, 2878290000.0, 2953090000.0, 3022450000.0, 3086600000.0, 3145830000.0, 3200400000.0, 3250590000.0, 3296680000.0], [62651500.0, 95534300.0, 139943000.0, 197681000.0, 270211000.0, 358529000.0, 463081000.0, 583733000.0, 719784000.0, 870025000.0, 1032820000.0, 1206240000.0, 1388110000.0, 1576200000.0, 1768260000.0, 1962140000.0, 2155820000.0, 2347500000.0, 2535590000.0, 2718730000.0, 2895820000.0, 3065970000.0, 3228530000.0, 3383040000.0, 3529210000.0, 3666910000.0, 3796120000.0, 3916960000.0, 4029610000.0, 4134330000.0, 4231430000.0, 4321250000.0, 4404160000.0, 4480560000.0, 4550820000.0, 4615350000.0], [87712200.0, 133748000.0, 195920000.0, 276753000.0, 378295000.0, 501940000.0, 648313000.0, 817226000.0, 1007700000.0, 1218040000.0, 1445950000.0, 1688730000.0, 1943350000.0, 2206680000.0, 2475560000.0, 2746990000.0, 3018150000.0, 3286500000.0, 3549820000.0, 3806220000.0, 4054140000.0, 4292360000.0, 4519950000.0, 4736260000.0, 4940900000.0, 5133670000.0, 5314570000.0, 5483740000.0, 5641450000.0, 5788060000.0, 5924000000.0, 6049750000.0, 6165830000.0, 6272780000.0, 6371150000.0, 6461500000.0], [122797000.0, 187247000.0, 274288000.0, 387454000.0, 529613000.0, 702716000.0, 907639000.0, 1144120000.0, 1410780000.0, 1705250000.0, 2024340000.0, 2364220000.0, 2720690000.0, 3089350000.0, 3465790000.0, 3845790000.0, 4225410000.0, 4601100000.0, 4969750000.0, 5328710000.0, 5675800000.0, 6009300000.0, 6327930000.0, 6630760000.0, 6917260000.0, 7187140000.0, 7440400000.0, 7677240000.0, 7898030000.0, 8103280000.0, 8293590000.0, 8469640000.0, 8632160000.0, 8781890000.0, 8919620000.0, 9046090000.0], [171916000.0, 262146000.0, 384003000.0, 542436000.0, 741458000.0, 983803000.0, 1270690000.0, 1601760000.0, 1975090000.0, 2387350000.0, 2834070000.0, 3309910000.0, 3808970000.0, 4325080000.0, 4852100000.0, 5384100000.0, 5915570000.0, 6441540000.0, 6957650000.0, 7460190000.0, 7946120000.0, 8413020000.0, 8859100000.0, 9283070000.0, 9684160000.0, 10062000000.0, 10416600000.0, 10748100000.0, 11057200000.0, 11344600000.0, 11611000000.0, 11857500000.0, 12085000000.0, 12294700000.0, 12487500000.0, 12664500000.0]]
hreg_zeros = []
hreg_poles = [-1570796326.7948966]
icp_vctrl = [0.0, 0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5, 0.55, 0.6, 0.65, 0.7]
icp_up = [8.08e-05, 8.08e-05, 8.08e-05, 8.08e-05, 8.08e-05, 8.08e-05, 8.08e-05, 8.08e-05, 8.08e-05, 8.08e-05, 8.08e-05, 8.08e-05, 5.387e-05, 2.693e-05, 4.04e-06]
icp_dn = [3.96e-06, 2.64e-05, 5.28e-05, 7.92e-05, 7.92e-05, 7.92e-05, 7.92e-05, 7.92e-05, 7.92e-05, 7.92e-05, 7.92e-05, 7.92e-05, 7.92e-05, 7.92e-05, 7.92e-05]
pfd_reset = 4e-11
wide_threshold = 3.8e-11
r_ohm = 1000.0
c1_f = 3.2e-11
c2_f = 3.2e-13
enable_time = 2e-07
hold_tau = 1e-08
reg_fall_rate = 0.0
