# Fast loop: ring 7 % faster, Sv 7.5 /V, 44 uA pump, passives 0.8 times, regulator pole at 600 MHz, 30 ps PFD reset and 32 ps wide window.
# Stated parameter set of the logic bench, not a fit. Written by tb/logic_cases.py, which is the place to change it.
corner = "fast"
fref = 400000000.0
vdd = 0.7
vmid = 0.4
vlow = 0.32
vhigh = 0.48
span_low = 0.3
span_high = 0.5
tune_vctrl = [0.0, 0.02, 0.04, 0.06, 0.08, 0.1, 0.12, 0.14, 0.16, 0.18, 0.2, 0.22, 0.24, 0.26, 0.28, 0.3, 0.32, 0.34, 0.36, 0.38, 0.4, 0.42, 0.44, 0.46, 0.48, 0.5, 0.52, 0.54, 0.56, 0.58, 0.6, 0.62, 0.64, 0.66, 0.68, 0.7]
tune_freq = [[109278.0, 313764.0, 814856.0, 1932480.0, 4221450.0, 8560800.0, 16231100.0, 28956100.0, 48888900.0, 78529800.0, 120579000.0, 177740000.0, 252501000.0, 346921000.0, 462455000.0, 599829000.0, 758991000.0, 939116000.0, 1138680000.0, 1355560000.0, 1587200000.0, 1830730000.0, 2083140000.0, 2341390000.0, 2602550000.0, 2863870000.0, 3122870000.0, 3377360000.0, 3625450000.0, 3865600000.0, 4096580000.0, 4317450000.0, 4527550000.0, 4726450000.0, 4913940000.0, 5089990000.0], [136598.0, 392205.0, 1018570.0, 2415600.0, 5276810.0, 10701000.0, 20288800.0, 36195200.0, 61111200.0, 98162200.0, 150724000.0, 222175000.0, 315626000.0, 433652000.0, 578068000.0, 749786000.0, 948739000.0, 1173890000.0, 1423350000.0, 1694450000.0, 1984000000.0, 2288410000.0, 2603920000.0, 2926740000.0, 3253190000.0, 3579840000.0, 3903590000.0, 4221700000.0, 4531810000.0, 4832000000.0, 5120720000.0, 5396810000.0, 5659430000.0, 5908060000.0, 6142420000.0, 6362490000.0], [170747.0, 490256.0, 1273210.0, 3019500.0, 6596010.0, 13376200.0, 25361000.0, 45243900.0, 76389000.0, 122703000.0, 188404000.0, 277719000.0, 394533000.0, 542064000.0, 722585000.0, 937233000.0, 1185920000.0, 1467370000.0, 1779180000.0, 2118060000.0, 2480000000.0, 2860520000.0, 3254900000.0, 3658420000.0, 4066480000.0, 4474800000.0, 4879490000.0, 5277120000.0, 5664760000.0, 6040000000.0, 6400910000.0, 6746010000.0, 7074290000.0, 7385070000.0, 7678030000.0, 7953110000.0], [213434.0, 612820.0, 1591510.0, 3774380.0, 8245010.0, 16720300.0, 31701300.0, 56554900.0, 95486200.0, 153378000.0, 235506000.0, 347149000.0, 493166000.0, 677580000.0, 903232000.0, 1171540000.0, 1482400000.0, 1834210000.0, 2223980000.0, 2647580000.0, 3100000000.0, 3575650000.0, 4068630000.0, 4573020000.0, 5083100000.0, 5593510000.0, 6099360000.0, 6596400000.0, 7080950000.0, 7550000000.0, 8001130000.0, 8432520000.0, 8842860000.0, 9231340000.0, 9597540000.0, 9941390000.0], [266793.0, 766025.0, 1989390.0, 4717980.0, 10306300.0, 20900400.0, 39626600.0, 70693700.0, 119358000.0, 191723000.0, 294382000.0, 433936000.0, 616458000.0, 846976000.0, 1129040000.0, 1464430000.0, 1853000000.0, 2292760000.0, 2779970000.0, 3309470000.0, 3875000000.0, 4469560000.0, 5085790000.0, 5716280000.0, 6353880000.0, 6991880000.0, 7624210000.0, 8245500000.0, 8851190000.0, 9437500000.0, 10001400000.0, 10540600000.0, 11053600000.0, 11539200000.0, 11996900000.0, 12426700000.0], [333491.0, 957531.0, 2486740.0, 5897470.0, 12882800.0, 26125500.0, 49533300.0, 88367100.0, 149197000.0, 239654000.0, 367977000.0, 542420000.0, 770572000.0, 1058720000.0, 1411300000.0, 1830530000.0, 2316260000.0, 2865950000.0, 3474970000.0, 4136840000.0, 4843750000.0, 5586950000.0, 6357230000.0, 7145350000.0, 7942350000.0, 8739850000.0, 9530260000.0, 10306900000.0, 11064000000.0, 11796900000.0, 12501800000.0, 13175800000.0, 13817000000.0, 14424000000.0, 14996200000.0, 15533400000.0], [416864.0, 1196910.0, 3108430.0, 7371840.0, 16103500.0, 32656800.0, 61916600.0, 110459000.0, 186497000.0, 299567000.0, 459972000.0, 678024000.0, 963215000.0, 1323400000.0, 1764120000.0, 2288170000.0, 2895320000.0, 3582440000.0, 4343710000.0, 5171050000.0, 6054690000.0, 6983680000.0, 7946540000.0, 8931690000.0, 9927940000.0, 10924800000.0, 11912800000.0, 12883600000.0, 13830000000.0, 14746100000.0, 15627200000.0, 16469800000.0, 17271200000.0, 18030000000.0, 18745200000.0, 19416800000.0], [521080.0, 1496140.0, 3885530.0, 9214800.0, 20129400.0, 40821100.0, 77395700.0, 138074000.0, 233121000.0, 374459000.0, 574965000.0, 847531000.0, 1204020000.0, 1654250000.0, 2205160000.0, 2860210000.0, 3619150000.0, 4478050000.0, 5429640000.0, 6463820000.0, 7568360000.0, 8729610000.0, 9933180000.0, 11164600000.0, 12409900000.0, 13656000000.0, 14891000000.0, 16104500000.0, 17287500000.0, 18432600000.0, 19534000000.0, 20587200000.0, 21589000000.0, 22537500000.0, 23431500000.0, 24271000000.0]]
hreg_zeros = []
hreg_poles = [-3769911184.3077517]
icp_vctrl = [0.0, 0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5, 0.55, 0.6, 0.65, 0.7]
icp_up = [4.444e-05, 4.444e-05, 4.444e-05, 4.444e-05, 4.444e-05, 4.444e-05, 4.444e-05, 4.444e-05, 4.444e-05, 4.444e-05, 4.444e-05, 4.444e-05, 2.963e-05, 1.481e-05, 2.222e-06]
icp_dn = [2.178e-06, 1.452e-05, 2.904e-05, 4.356e-05, 4.356e-05, 4.356e-05, 4.356e-05, 4.356e-05, 4.356e-05, 4.356e-05, 4.356e-05, 4.356e-05, 4.356e-05, 4.356e-05, 4.356e-05]
pfd_reset = 3e-11
wide_threshold = 3.2e-11
r_ohm = 800.0
c1_f = 2.56e-11
c2_f = 2.56e-13
enable_time = 2e-07
hold_tau = 7e-09
reg_fall_rate = 0.0
