# Typical loop with band 3 at vmid 0.25 % below 3.2 GHz, for a loop held there.
# Stated parameter set of the logic bench, not a fit. Written by tb/logic_cases.py, which is the place to change it.
corner = "held"
fref = 400000000.0
vdd = 0.7
vmid = 0.4
vlow = 0.32
vhigh = 0.48
span_low = 0.3
span_high = 0.5
tune_vctrl = [0.0, 0.02, 0.04, 0.06, 0.08, 0.1, 0.12, 0.14, 0.16, 0.18, 0.2, 0.22, 0.24, 0.26, 0.28, 0.3, 0.32, 0.34, 0.36, 0.38, 0.4, 0.42, 0.44, 0.46, 0.48, 0.5, 0.52, 0.54, 0.56, 0.58, 0.6, 0.62, 0.64, 0.66, 0.68, 0.7]
tune_freq = [[764988.0, 1778730.0, 3816740.0, 7615880.0, 14229700.0, 25051800.0, 41793100.0, 66407900.0, 100971000.0, 147521000.0, 207895000.0, 283567000.0, 375524000.0, 484186000.0, 609373000.0, 750325000.0, 905768000.0, 1074000000.0, 1252990000.0, 1440530000.0, 1634300000.0, 1832010000.0, 2031430000.0, 2230520000.0, 2427430000.0, 2620540000.0, 2808480000.0, 2990120000.0, 3164590000.0, 3331200000.0, 3489510000.0, 3639230000.0, 3780230000.0, 3912510000.0, 4036190000.0, 4151460000.0], [956235.0, 2223410.0, 4770920.0, 9519850.0, 17787200.0, 31314700.0, 52241400.0, 83009900.0, 126214000.0, 184402000.0, 259869000.0, 354459000.0, 469405000.0, 605232000.0, 761716000.0, 937907000.0, 1132210000.0, 1342500000.0, 1566240000.0, 1800660000.0, 2042880000.0, 2290010000.0, 2539290000.0, 2788150000.0, 3034290000.0, 3275670000.0, 3510600000.0, 3737650000.0, 3955730000.0, 4164000000.0, 4361890000.0, 4549040000.0, 4725280000.0, 4890640000.0, 5045230000.0, 5189330000.0], [1195290.0, 2779260.0, 5963650.0, 11899800.0, 22234000.0, 39143400.0, 65301800.0, 103762000.0, 157767000.0, 230502000.0, 324836000.0, 443074000.0, 586757000.0, 756541000.0, 952145000.0, 1172380000.0, 1415260000.0, 1678120000.0, 1957800000.0, 2250830000.0, 2553600000.0, 2862510000.0, 3174110000.0, 3485190000.0, 3792860000.0, 4094590000.0, 4388250000.0, 4672070000.0, 4944670000.0, 5205000000.0, 5452360000.0, 5686290000.0, 5906600000.0, 6113300000.0, 6306540000.0, 6486660000.0], [1494120.0, 3474080.0, 7454560.0, 14874800.0, 27792400.0, 48929300.0, 81627200.0, 129703000.0, 197209000.0, 288128000.0, 406045000.0, 553842000.0, 733446000.0, 945676000.0, 1190180000.0, 1465480000.0, 1769080000.0, 2097650000.0, 2447250000.0, 2813540000.0, 3192000000.0, 3578140000.0, 3967640000.0, 4356490000.0, 4741070000.0, 5118240000.0, 5485310000.0, 5840080000.0, 6180830000.0, 6506260000.0, 6815450000.0, 7107870000.0, 7383260000.0, 7641620000.0, 7883180000.0, 8108330000.0], [1867650.0, 4342600.0, 9318200.0, 18593500.0, 34740600.0, 61161600.0, 102034000.0, 162129000.0, 246511000.0, 360160000.0, 507557000.0, 692302000.0, 916807000.0, 1182090000.0, 1487730000.0, 1831850000.0, 2211350000.0, 2622060000.0, 3059060000.0, 3516920000.0, 3990000000.0, 4472670000.0, 4959550000.0, 5445610000.0, 5926340000.0, 6397800000.0, 6856640000.0, 7300110000.0, 7726040000.0, 8132820000.0, 8519310000.0, 8884840000.0, 9229070000.0, 9552020000.0, 9853970000.0, 10135400000.0], [2334560.0, 5428250.0, 11647800.0, 23241800.0, 43425700.0, 76452000.0, 127543000.0, 202661000.0, 308139000.0, 450200000.0, 634446000.0, 865378000.0, 1146010000.0, 1477620000.0, 1859660000.0, 2289810000.0, 2764180000.0, 3277580000.0, 3823830000.0, 4396150000.0, 4987500000.0, 5590840000.0, 6199430000.0, 6807010000.0, 7407930000.0, 7997250000.0, 8570800000.0, 9125130000.0, 9657550000.0, 10166000000.0, 10649100000.0, 11106000000.0, 11536300000.0, 11940000000.0, 12317500000.0, 12669300000.0], [2918200.0, 6785310.0, 14559700.0, 29052300.0, 54282100.0, 95565000.0, 159428000.0, 253326000.0, 385173000.0, 562749000.0, 793057000.0, 1081720000.0, 1432510000.0, 1847020000.0, 2324570000.0, 2862260000.0, 3455230000.0, 4096970000.0, 4779780000.0, 5495190000.0, 6234380000.0, 6988550000.0, 7749290000.0, 8508760000.0, 9259910000.0, 9996570000.0, 10713500000.0, 11406400000.0, 12071900000.0, 12707500000.0, 13311400000.0, 13882600000.0, 14420400000.0, 14925000000.0, 15396800000.0, 15836600000.0], [3647750.0, 8481640.0, 18199600.0, 36315300.0, 67852600.0, 119456000.0, 199285000.0, 316658000.0, 481467000.0, 703437000.0, 991322000.0, 1352150000.0, 1790640000.0, 2308780000.0, 2905710000.0, 3577830000.0, 4319040000.0, 5121210000.0, 5974730000.0, 6868990000.0, 7792970000.0, 8735690000.0, 9686610000.0, 10636000000.0, 11574900000.0, 12495700000.0, 13391900000.0, 14258000000.0, 15089900000.0, 15884400000.0, 16639300000.0, 17353200000.0, 18025500000.0, 18656300000.0, 19246000000.0, 19795700000.0]]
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
