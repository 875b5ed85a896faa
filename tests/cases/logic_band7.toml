# Narrow bands (step 1.45, Sv 3 /V): 3.2 GHz only in band 7, which counts 30.5 at vmid.
# Stated parameter set of the logic bench, not a fit. Written by tb/logic_cases.py, which is the place to change it.
corner = "band7"
fref = 400000000.0
vdd = 0.7
vmid = 0.4
vlow = 0.32
vhigh = 0.48
span_low = 0.3
span_high = 0.5
tune_vctrl = [0.0, 0.02, 0.04, 0.06, 0.08, 0.1, 0.12, 0.14, 0.16, 0.18, 0.2, 0.22, 0.24, 0.26, 0.28, 0.3, 0.32, 0.34, 0.36, 0.38, 0.4, 0.42, 0.44, 0.46, 0.48, 0.5, 0.52, 0.54, 0.56, 0.58, 0.6, 0.62, 0.64, 0.66, 0.68, 0.7]
tune_freq = [[4896490.0, 7466420.0, 10937100.0, 15449600.0, 21118100.0, 28020600.0, 36191800.0, 45621300.0, 56254300.0, 67996200.0, 80719700.0, 94272600.0, 108487000.0, 123187000.0, 138197000.0, 153349000.0, 168487000.0, 183467000.0, 198167000.0, 212480000.0, 226320000.0, 239619000.0, 252324000.0, 264399000.0, 275823000.0, 286585000.0, 296683000.0, 306127000.0, 314931000.0, 323116000.0, 330704000.0, 337724000.0, 344204000.0, 350175000.0, 355667000.0, 360710000.0], [7099910.0, 10826300.0, 15858800.0, 22401900.0, 30621300.0, 40629800.0, 52478100.0, 66150800.0, 81568700.0, 98594500.0, 117044000.0, 136695000.0, 157306000.0, 178621000.0, 200386000.0, 222357000.0, 244306000.0, 266028000.0, 287342000.0, 308096000.0, 328165000.0, 347447000.0, 365870000.0, 383379000.0, 399944000.0, 415548000.0, 430191000.0, 443884000.0, 456650000.0, 468518000.0, 479521000.0, 489700000.0, 499096000.0, 507754000.0, 515717000.0, 523029000.0], [10294900.0, 15698100.0, 22995300.0, 32482800.0, 44400900.0, 58913200.0, 76093200.0, 95918700.0, 118275000.0, 142962000.0, 169713000.0, 198208000.0, 228093000.0, 259000000.0, 290559000.0, 322417000.0, 354243000.0, 385740000.0, 416646000.0, 446740000.0, 475839000.0, 503799000.0, 530511000.0, 555900000.0, 579918000.0, 602544000.0, 623776000.0, 643632000.0, 662143000.0, 679351000.0, 695306000.0, 710065000.0, 723690000.0, 736243000.0, 747789000.0, 758392000.0], [14927600.0, 22762300.0, 33343200.0, 47100100.0, 64381300.0, 85424200.0, 110335000.0, 139082000.0, 171498000.0, 207295000.0, 246084000.0, 287402000.0, 330735000.0, 375550000.0, 421311000.0, 467505000.0, 513653000.0, 559323000.0, 604137000.0, 647773000.0, 689966000.0, 730508000.0, 769241000.0, 806055000.0, 840881000.0, 873689000.0, 904476000.0, 933267000.0, 960108000.0, 985058000.0, 1008190000.0, 1029590000.0, 1049350000.0, 1067550000.0, 1084290000.0, 1099670000.0], [21645000.0, 33005300.0, 48347700.0, 68295100.0, 93352900.0, 123865000.0, 159986000.0, 201669000.0, 248672000.0, 300578000.0, 356822000.0, 416732000.0, 479566000.0, 544547000.0, 610901000.0, 677882000.0, 744797000.0, 811019000.0, 875999000.0, 939271000.0, 1000450000.0, 1059240000.0, 1115400000.0, 1168780000.0, 1219280000.0, 1266850000.0, 1311490000.0, 1353240000.0, 1392160000.0, 1428330000.0, 1461880000.0, 1492910000.0, 1521560000.0, 1547950000.0, 1572230000.0, 1594520000.0], [31385200.0, 47857800.0, 70104100.0, 99027900.0, 135362000.0, 179604000.0, 231980000.0, 292420000.0, 360575000.0, 435838000.0, 517392000.0, 604262000.0, 695371000.0, 789593000.0, 885806000.0, 982929000.0, 1079960000.0, 1175980000.0, 1270200000.0, 1361940000.0, 1450650000.0, 1535890000.0, 1617330000.0, 1694730000.0, 1767950000.0, 1836930000.0, 1901660000.0, 1962190000.0, 2018630000.0, 2071090000.0, 2119730000.0, 2164720000.0, 2206260000.0, 2244530000.0, 2279730000.0, 2312050000.0], [45508500.0, 69393700.0, 101651000.0, 143590000.0, 196274000.0, 260426000.0, 336371000.0, 424009000.0, 522834000.0, 631965000.0, 750218000.0, 876180000.0, 1008290000.0, 1144910000.0, 1284420000.0, 1425250000.0, 1565940000.0, 1705170000.0, 1841790000.0, 1974820000.0, 2103450000.0, 2227040000.0, 2345130000.0, 2457360000.0, 2563530000.0, 2663550000.0, 2757410000.0, 2845180000.0, 2927010000.0, 3003070000.0, 3073600000.0, 3138850000.0, 3199070000.0, 3254570000.0, 3305610000.0, 3352480000.0], [65987400.0, 100621000.0, 147394000.0, 208206000.0, 284598000.0, 377618000.0, 487737000.0, 614813000.0, 758109000.0, 916349000.0, 1087820000.0, 1270460000.0, 1462020000.0, 1660120000.0, 1862410000.0, 2066610000.0, 2270610000.0, 2472490000.0, 2670590000.0, 2863480000.0, 3050000000.0, 3229220000.0, 3400430000.0, 3563170000.0, 3717120000.0, 3862150000.0, 3998240000.0, 4125510000.0, 4244160000.0, 4354460000.0, 4456720000.0, 4551330000.0, 4638660000.0, 4719120000.0, 4793130000.0, 4861090000.0]]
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
