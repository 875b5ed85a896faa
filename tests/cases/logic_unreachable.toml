# Ring too slow: band 7 tops out below 3.2 GHz even with vctrl at the supply.
# Stated parameter set of the logic bench, not a fit. Written by tb/logic_cases.py, which is the place to change it.
corner = "unreachable"
fref = 400000000.0
vdd = 0.7
vmid = 0.4
vlow = 0.32
vhigh = 0.48
span_low = 0.3
span_high = 0.5
tune_vctrl = [0.0, 0.02, 0.04, 0.06, 0.08, 0.1, 0.12, 0.14, 0.16, 0.18, 0.2, 0.22, 0.24, 0.26, 0.28, 0.3, 0.32, 0.34, 0.36, 0.38, 0.4, 0.42, 0.44, 0.46, 0.48, 0.5, 0.52, 0.54, 0.56, 0.58, 0.6, 0.62, 0.64, 0.66, 0.68, 0.7]
tune_freq = [[6551050.0, 9989380.0, 14632900.0, 20670200.0, 28254100.0, 37488900.0, 48421300.0, 61037100.0, 75263000.0, 90972700.0, 107996000.0, 126128000.0, 145145000.0, 164812000.0, 184895000.0, 205167000.0, 225420000.0, 245462000.0, 265129000.0, 284279000.0, 302796000.0, 320588000.0, 337586000.0, 353742000.0, 369026000.0, 383424000.0, 396935000.0, 409570000.0, 421349000.0, 432299000.0, 442452000.0, 451844000.0, 460514000.0, 468502000.0, 475849000.0, 482597000.0], [8516370.0, 12986200.0, 19022700.0, 26871200.0, 36730400.0, 48735600.0, 62947700.0, 79348200.0, 97842000.0, 118265000.0, 140394000.0, 163966000.0, 188689000.0, 214256000.0, 240363000.0, 266718000.0, 293046000.0, 319101000.0, 344668000.0, 369563000.0, 393635000.0, 416764000.0, 438862000.0, 459865000.0, 479734000.0, 498451000.0, 516015000.0, 532441000.0, 547754000.0, 561989000.0, 575187000.0, 587397000.0, 598668000.0, 609053000.0, 618604000.0, 627376000.0], [11071300.0, 16882100.0, 24729600.0, 34932600.0, 47749500.0, 63356300.0, 81832000.0, 103153000.0, 127195000.0, 153744000.0, 182513000.0, 213156000.0, 245295000.0, 278533000.0, 312473000.0, 346733000.0, 380959000.0, 414832000.0, 448069000.0, 480432000.0, 511725000.0, 541794000.0, 570521000.0, 597824000.0, 623654000.0, 647986000.0, 670820000.0, 692174000.0, 712080000.0, 730585000.0, 747744000.0, 763616000.0, 778268000.0, 791768000.0, 804185000.0, 815588000.0], [14392700.0, 21946700.0, 32148400.0, 45412300.0, 62074300.0, 82363200.0, 106382000.0, 134098000.0, 165353000.0, 199867000.0, 237266000.0, 277103000.0, 318884000.0, 362093000.0, 406214000.0, 450753000.0, 495247000.0, 539281000.0, 582489000.0, 624561000.0, 665243000.0, 704332000.0, 741677000.0, 777172000.0, 810750000.0, 842382000.0, 872066000.0, 899826000.0, 925704000.0, 949761000.0, 972067000.0, 992701000.0, 1011750000.0, 1029300000.0, 1045440000.0, 1060260000.0], [18710500.0, 28530700.0, 41793000.0, 59036000.0, 80696600.0, 107072000.0, 138296000.0, 174328000.0, 214959000.0, 259827000.0, 308446000.0, 360234000.0, 414549000.0, 470721000.0, 528079000.0, 585979000.0, 643822000.0, 701065000.0, 757236000.0, 811930000.0, 864816000.0, 915631000.0, 964180000.0, 1010320000.0, 1053980000.0, 1095100000.0, 1133690000.0, 1169770000.0, 1203420000.0, 1234690000.0, 1263690000.0, 1290510000.0, 1315270000.0, 1338090000.0, 1359070000.0, 1378340000.0], [24323600.0, 37089900.0, 54330800.0, 76746800.0, 104906000.0, 139194000.0, 179785000.0, 226626000.0, 279446000.0, 337775000.0, 400980000.0, 468305000.0, 538914000.0, 611937000.0, 686502000.0, 761772000.0, 836968000.0, 911385000.0, 984407000.0, 1055510000.0, 1124260000.0, 1190320000.0, 1253430000.0, 1313420000.0, 1370170000.0, 1423630000.0, 1473790000.0, 1520710000.0, 1564440000.0, 1605100000.0, 1642790000.0, 1677660000.0, 1709860000.0, 1739510000.0, 1766800000.0, 1791850000.0], [31620700.0, 48216800.0, 70630100.0, 99770900.0, 136377000.0, 180952000.0, 233720000.0, 294614000.0, 363280000.0, 439108000.0, 521274000.0, 608796000.0, 700588000.0, 795518000.0, 892453000.0, 990304000.0, 1088060000.0, 1184800000.0, 1279730000.0, 1372160000.0, 1461540000.0, 1547420000.0, 1629460000.0, 1707450000.0, 1781220000.0, 1850710000.0, 1915930000.0, 1976920000.0, 2033770000.0, 2086620000.0, 2135630000.0, 2180960000.0, 2222810000.0, 2261370000.0, 2296830000.0, 2329400000.0], [41106900.0, 62681900.0, 91819100.0, 129702000.0, 177291000.0, 235238000.0, 303836000.0, 382999000.0, 472264000.0, 570840000.0, 677656000.0, 791435000.0, 910765000.0, 1034170000.0, 1160190000.0, 1287400000.0, 1414480000.0, 1540240000.0, 1663650000.0, 1783810000.0, 1900000000.0, 2011640000.0, 2118300000.0, 2219680000.0, 2315580000.0, 2405930000.0, 2490710000.0, 2569990000.0, 2643900000.0, 2712610000.0, 2776320000.0, 2835250000.0, 2889660000.0, 2939780000.0, 2985880000.0, 3028220000.0]]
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
