# Narrow bands (step 1.45, Sv 3 /V): 2.4 GHz only in band 0, which counts 34 at vmid.
# Stated parameter set of the logic bench, not a fit. Written by tb/logic_cases.py, which is the place to change it.
corner = "band0"
fref = 400000000.0
vdd = 0.7
vmid = 0.4
vlow = 0.32
vhigh = 0.48
span_low = 0.3
span_high = 0.5
tune_vctrl = [0.0, 0.02, 0.04, 0.06, 0.08, 0.1, 0.12, 0.14, 0.16, 0.18, 0.2, 0.22, 0.24, 0.26, 0.28, 0.3, 0.32, 0.34, 0.36, 0.38, 0.4, 0.42, 0.44, 0.46, 0.48, 0.5, 0.52, 0.54, 0.56, 0.58, 0.6, 0.62, 0.64, 0.66, 0.68, 0.7]
tune_freq = [[55169800.0, 84125700.0, 123231000.0, 174074000.0, 237943000.0, 315714000.0, 407780000.0, 514024000.0, 633829000.0, 766128000.0, 909486000.0, 1062190000.0, 1222340000.0, 1387970000.0, 1557100000.0, 1727820000.0, 1898380000.0, 2067160000.0, 2232790000.0, 2394060000.0, 2550000000.0, 2699840000.0, 2842990000.0, 2979040000.0, 3107760000.0, 3229010000.0, 3342790000.0, 3449200000.0, 3548400000.0, 3640610000.0, 3726110000.0, 3805210000.0, 3878220000.0, 3945490000.0, 4007370000.0, 4064190000.0], [79996200.0, 121982000.0, 178685000.0, 252407000.0, 345017000.0, 457785000.0, 591281000.0, 745335000.0, 919051000.0, 1110890000.0, 1318750000.0, 1540170000.0, 1772400000.0, 2012560000.0, 2257790000.0, 2505340000.0, 2752640000.0, 2997390000.0, 3237540000.0, 3471390000.0, 3697500000.0, 3914760000.0, 4122330000.0, 4319610000.0, 4506250000.0, 4682060000.0, 4847050000.0, 5001340000.0, 5145180000.0, 5278890000.0, 5402860000.0, 5517550000.0, 5623420000.0, 5720970000.0, 5810690000.0, 5893080000.0], [115994000.0, 176874000.0, 259093000.0, 365990000.0, 500274000.0, 663788000.0, 857358000.0, 1080740000.0, 1332620000.0, 1610780000.0, 1912190000.0, 2233250000.0, 2569970000.0, 2918210000.0, 3273790000.0, 3632740000.0, 3991330000.0, 4346210000.0, 4694440000.0, 5033510000.0, 5361380000.0, 5676400000.0, 5977380000.0, 6263440000.0, 6534060000.0, 6788990000.0, 7028220000.0, 7251940000.0, 7460500000.0, 7654380000.0, 7834150000.0, 8000450000.0, 8153960000.0, 8295400000.0, 8425500000.0, 8544970000.0], [168192000.0, 256468000.0, 375685000.0, 530686000.0, 725398000.0, 962492000.0, 1243170000.0, 1567070000.0, 1932310000.0, 2335640000.0, 2772680000.0, 3238210000.0, 3726460000.0, 4231400000.0, 4747000000.0, 5267480000.0, 5787440000.0, 6302010000.0, 6806940000.0, 7298590000.0, 7773990000.0, 8230790000.0, 8667200000.0, 9081990000.0, 9474390000.0, 9844030000.0, 10190900000.0, 10515300000.0, 10817700000.0, 11098900000.0, 11359500000.0, 11600700000.0, 11823200000.0, 12028300000.0, 12217000000.0, 12390200000.0], [243878000.0, 371878000.0, 544743000.0, 769495000.0, 1051830000.0, 1395610000.0, 1802600000.0, 2272250000.0, 2801840000.0, 3386670000.0, 4020390000.0, 4695410000.0, 5403370000.0, 6135530000.0, 6883150000.0, 7637840000.0, 8391780000.0, 9137920000.0, 9870060000.0, 10583000000.0, 11272300000.0, 11934600000.0, 12567400000.0, 13168900000.0, 13737900000.0, 14273800000.0, 14776800000.0, 15247200000.0, 15685700000.0, 16093300000.0, 16471300000.0, 16820900000.0, 17143700000.0, 17441100000.0, 17714600000.0, 17965800000.0], [353623000.0, 539223000.0, 789878000.0, 1115770000.0, 1525150000.0, 2023640000.0, 2613760000.0, 3294760000.0, 4062670000.0, 4910680000.0, 5829560000.0, 6808350000.0, 7834890000.0, 8896510000.0, 9980570000.0, 11074900000.0, 12168100000.0, 13250000000.0, 14311600000.0, 15345300000.0, 16344800000.0, 17305200000.0, 18222800000.0, 19094900000.0, 19919900000.0, 20697100000.0, 21426400000.0, 22108500000.0, 22744300000.0, 23335300000.0, 23883400000.0, 24390400000.0, 24858400000.0, 25289600000.0, 25686200000.0, 26050400000.0], [512754000.0, 781874000.0, 1145320000.0, 1617860000.0, 2211470000.0, 2934280000.0, 3789960000.0, 4777400000.0, 5890880000.0, 7120480000.0, 8452870000.0, 9872100000.0, 11360600000.0, 12899900000.0, 14471800000.0, 16058600000.0, 17643700000.0, 19212500000.0, 20751800000.0, 22250700000.0, 23700000000.0, 25092600000.0, 26423000000.0, 27687600000.0, 28883900000.0, 30010800000.0, 31068300000.0, 32057300000.0, 32979200000.0, 33836300000.0, 34630900000.0, 35366000000.0, 36044600000.0, 36669900000.0, 37245000000.0, 37773100000.0], [743493000.0, 1133720000.0, 1660720000.0, 2345900000.0, 3206620000.0, 4254700000.0, 5495440000.0, 6927230000.0, 8541770000.0, 10324700000.0, 12256700000.0, 14314500000.0, 16472900000.0, 18704900000.0, 20984100000.0, 23284900000.0, 25583400000.0, 27858100000.0, 30090100000.0, 32263500000.0, 34365000000.0, 36384200000.0, 38313400000.0, 40147000000.0, 41881600000.0, 43515600000.0, 45049000000.0, 46483000000.0, 47819900000.0, 49062600000.0, 50214800000.0, 51280800000.0, 52264700000.0, 53171300000.0, 54005200000.0, 54771000000.0]]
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
