# Typical loop: band step 1.25 at vmid, Sv 6 /V at vmid, 40 uA pump, passives as drawn, regulator pole at 250 MHz.
# Stated parameter set of the logic bench, not a fit. Written by tb/logic_cases.py, which is the place to change it.
corner = "typical"
fref = 400000000.0
vdd = 0.7
vmid = 0.4
vlow = 0.32
vhigh = 0.48
span_low = 0.3
span_high = 0.5
tune_vctrl = [0.0, 0.02, 0.04, 0.06, 0.08, 0.1, 0.12, 0.14, 0.16, 0.18, 0.2, 0.22, 0.24, 0.26, 0.28, 0.3, 0.32, 0.34, 0.36, 0.38, 0.4, 0.42, 0.44, 0.46, 0.48, 0.5, 0.52, 0.54, 0.56, 0.58, 0.6, 0.62, 0.64, 0.66, 0.68, 0.7]
tune_freq = [[695008.0, 1616010.0, 3467590.0, 6919190.0, 12928000.0, 22760100.0, 37970000.0, 60333000.0, 91734200.0, 134026000.0, 188877000.0, 257627000.0, 341172000.0, 439893000.0, 553628000.0, 681686000.0, 822909000.0, 975748000.0, 1138370000.0, 1308750000.0, 1484800000.0, 1664420000.0, 1845600000.0, 2026480000.0, 2205370000.0, 2380820000.0, 2551560000.0, 2716590000.0, 2875090000.0, 3026470000.0, 3170300000.0, 3306320000.0, 3434420000.0, 3554600000.0, 3666960000.0, 3771690000.0], [868760.0, 2020020.0, 4334480.0, 8648990.0, 16160000.0, 28450100.0, 47462500.0, 75416300.0, 114668000.0, 167533000.0, 236097000.0, 322033000.0, 426465000.0, 549867000.0, 692035000.0, 852108000.0, 1028640000.0, 1219690000.0, 1422960000.0, 1635940000.0, 1856000000.0, 2080520000.0, 2307000000.0, 2533090000.0, 2756710000.0, 2976020000.0, 3189450000.0, 3395740000.0, 3593870000.0, 3783090000.0, 3962870000.0, 4132900000.0, 4293020000.0, 4443250000.0, 4583700000.0, 4714620000.0], [1085950.0, 2525020.0, 5418100.0, 10811200.0, 20200000.0, 35562600.0, 59328100.0, 94270300.0, 143335000.0, 209416000.0, 295121000.0, 402542000.0, 533081000.0, 687333000.0, 865044000.0, 1065140000.0, 1285800000.0, 1524610000.0, 1778700000.0, 2044930000.0, 2320000000.0, 2600650000.0, 2883750000.0, 3166370000.0, 3445890000.0, 3720030000.0, 3986820000.0, 4244670000.0, 4492330000.0, 4728860000.0, 4953590000.0, 5166120000.0, 5366280000.0, 5554060000.0, 5729630000.0, 5893270000.0], [1357440.0, 3156280.0, 6772630.0, 13514000.0, 25250000.0, 44453300.0, 74160100.0, 117838000.0, 179168000.0, 261770000.0, 368901000.0, 503177000.0, 666351000.0, 859167000.0, 1081300000.0, 1331420000.0, 1607240000.0, 1905760000.0, 2223380000.0, 2556160000.0, 2900000000.0, 3250820000.0, 3604680000.0, 3957960000.0, 4307370000.0, 4650030000.0, 4983520000.0, 5305840000.0, 5615420000.0, 5911070000.0, 6191980000.0, 6457650000.0, 6707840000.0, 6942570000.0, 7162040000.0, 7366590000.0], [1696800.0, 3945340.0, 8465780.0, 16892600.0, 31562500.0, 55566600.0, 92700100.0, 147297000.0, 223960000.0, 327213000.0, 461126000.0, 628971000.0, 832939000.0, 1073960000.0, 1351630000.0, 1664270000.0, 2009060000.0, 2382200000.0, 2779220000.0, 3195200000.0, 3625000000.0, 4063520000.0, 4505850000.0, 4947450000.0, 5384210000.0, 5812540000.0, 6229400000.0, 6632300000.0, 7019270000.0, 7388840000.0, 7739980000.0, 8072060000.0, 8384810000.0, 8678220000.0, 8952550000.0, 9208230000.0], [2121000.0, 4931680.0, 10582200.0, 21115700.0, 39453200.0, 69458300.0, 115875000.0, 184122000.0, 279951000.0, 409016000.0, 576408000.0, 786214000.0, 1041170000.0, 1342450000.0, 1689540000.0, 2080340000.0, 2511320000.0, 2977750000.0, 3474030000.0, 3994000000.0, 4531250000.0, 5079400000.0, 5632320000.0, 6184310000.0, 6730260000.0, 7265670000.0, 7786750000.0, 8290380000.0, 8774090000.0, 9236050000.0, 9674970000.0, 10090100000.0, 10481000000.0, 10847800000.0, 11190700000.0, 11510300000.0], [2651250.0, 6164600.0, 13227800.0, 26394600.0, 49316500.0, 86822800.0, 144844000.0, 230152000.0, 349938000.0, 511270000.0, 720509000.0, 982768000.0, 1301470000.0, 1678060000.0, 2111920000.0, 2600430000.0, 3139150000.0, 3722180000.0, 4342530000.0, 4992500000.0, 5664060000.0, 6349250000.0, 7040400000.0, 7730390000.0, 8412830000.0, 9082090000.0, 9733440000.0, 10363000000.0, 10967600000.0, 11545100000.0, 12093700000.0, 12612600000.0, 13101300000.0, 13559700000.0, 13988400000.0, 14387900000.0], [3314060.0, 7705750.0, 16534700.0, 32993300.0, 61645600.0, 108529000.0, 181055000.0, 287690000.0, 437423000.0, 639087000.0, 900637000.0, 1228460000.0, 1626830000.0, 2097570000.0, 2639900000.0, 3250530000.0, 3923940000.0, 4652730000.0, 5428170000.0, 6240620000.0, 7080080000.0, 7936560000.0, 8800500000.0, 9662990000.0, 10516000000.0, 11352600000.0, 12166800000.0, 12953700000.0, 13709500000.0, 14431300000.0, 15117100000.0, 15765700000.0, 16376600000.0, 16949600000.0, 17485400000.0, 17984800000.0]]
hreg_zeros = []
hreg_poles = [-1570796326.7948966]
icp_vctrl = [0.0, 0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5, 0.55, 0.6, 0.65, 0.7]
icp_up = [4.04e-05, 4.04e-05, 4.04e-05, 4.04e-05, 4.04e-05, 4.04e-05, 4.04e-05, 4.04e-05, 4.04e-05, 4.04e-05, 4.04e-05, 4.04e-05, 2.693e-05, 1.347e-05, 2.02e-06]
icp_dn = [1.98e-06, 1.32e-05, 2.64e-05, 3.96e-05, 3.96e-05, 3.96e-05, 3.96e-05, 3.96e-05, 3.96e-05, 3.96e-05, 3.96e-05, 3.96e-05, 3.96e-05, 3.96e-05, 3.96e-05]
pfd_reset = 4e-11
wide_threshold = 3.8e-11
r_ohm = 1000.0
c1_f = 3.2e-11
c2_f = 3.2e-13
enable_time = 2e-07
hold_tau = 1e-08
reg_fall_rate = 0.0
