# Slow loop: ring 8 % slower, Sv 5 /V, 36 uA pump, passives 1.2 times, regulator pole at 105 MHz, 50 ps PFD reset and wide window.
# Stated parameter set of the logic bench, not a fit. Written by tb/logic_cases.py, which is the place to change it.
corner = "slow"
fref = 400000000.0
vdd = 0.7
vmid = 0.4
vlow = 0.32
vhigh = 0.48
span_low = 0.3
span_high = 0.5
tune_vctrl = [0.0, 0.02, 0.04, 0.06, 0.08, 0.1, 0.12, 0.14, 0.16, 0.18, 0.2, 0.22, 0.24, 0.26, 0.28, 0.3, 0.32, 0.34, 0.36, 0.38, 0.4, 0.42, 0.44, 0.46, 0.48, 0.5, 0.52, 0.54, 0.56, 0.58, 0.6, 0.62, 0.64, 0.66, 0.68, 0.7]
tune_freq = [[2296410.0, 4639050.0, 8764900.0, 15587300.0, 26242200.0, 42043900.0, 64405800.0, 94737200.0, 134328000.0, 184240000.0, 245212000.0, 317602000.0, 401361000.0, 496037000.0, 600813000.0, 714571000.0, 835958000.0, 963473000.0, 1095540000.0, 1230570000.0, 1367040000.0, 1503520000.0, 1638720000.0, 1771510000.0, 1900900000.0, 2026110000.0, 2146490000.0, 2261580000.0, 2371020000.0, 2474600000.0, 2572220000.0, 2663860000.0, 2749590000.0, 2829550000.0, 2903890000.0, 2972840000.0], [2870510.0, 5798810.0, 10956100.0, 19484100.0, 32802800.0, 52554900.0, 80507200.0, 118421000.0, 167910000.0, 230299000.0, 306514000.0, 397003000.0, 501702000.0, 620046000.0, 751017000.0, 893213000.0, 1044950000.0, 1204340000.0, 1369420000.0, 1538210000.0, 1708800000.0, 1879400000.0, 2048400000.0, 2214380000.0, 2376130000.0, 2532640000.0, 2683120000.0, 2826970000.0, 2963770000.0, 3093250000.0, 3215270000.0, 3329830000.0, 3436990000.0, 3536930000.0, 3629860000.0, 3716050000.0], [3588140.0, 7248510.0, 13695200.0, 24355100.0, 41003500.0, 65693600.0, 100634000.0, 148027000.0, 209888000.0, 287874000.0, 383143000.0, 496254000.0, 627127000.0, 775058000.0, 938771000.0, 1116520000.0, 1306180000.0, 1505430000.0, 1711780000.0, 1922760000.0, 2136000000.0, 2349250000.0, 2560500000.0, 2767980000.0, 2970160000.0, 3165800000.0, 3353900000.0, 3533710000.0, 3704710000.0, 3866560000.0, 4019090000.0, 4162280000.0, 4296240000.0, 4421160000.0, 4537330000.0, 4645060000.0], [4485180.0, 9060640.0, 17119000.0, 30443900.0, 51254400.0, 82117000.0, 125793000.0, 185034000.0, 262360000.0, 359843000.0, 478929000.0, 620317000.0, 783909000.0, 968822000.0, 1173460000.0, 1395650000.0, 1632730000.0, 1881780000.0, 2139720000.0, 2403460000.0, 2670000000.0, 2936570000.0, 3200630000.0, 3459970000.0, 3712700000.0, 3957240000.0, 4192370000.0, 4417140000.0, 4630890000.0, 4833200000.0, 5023860000.0, 5202850000.0, 5370300000.0, 5526460000.0, 5671660000.0, 5806330000.0], [5606470.0, 11325800.0, 21398700.0, 38054900.0, 64068000.0, 102646000.0, 157241000.0, 231292000.0, 327950000.0, 449804000.0, 598661000.0, 775396000.0, 979886000.0, 1211030000.0, 1466830000.0, 1744560000.0, 2040910000.0, 2352230000.0, 2674650000.0, 3004320000.0, 3337500000.0, 3670710000.0, 4000790000.0, 4324960000.0, 4640870000.0, 4946550000.0, 5240470000.0, 5521430000.0, 5788620000.0, 6041500000.0, 6279830000.0, 6503570000.0, 6712880000.0, 6908070000.0, 7089570000.0, 7257910000.0], [7008090.0, 14157200.0, 26748400.0, 47568600.0, 80085000.0, 128308000.0, 196551000.0, 289115000.0, 409937000.0, 562255000.0, 748326000.0, 969245000.0, 1224860000.0, 1513780000.0, 1833540000.0, 2180700000.0, 2551140000.0, 2940290000.0, 3343310000.0, 3755400000.0, 4171880000.0, 4588390000.0, 5000980000.0, 5406200000.0, 5801090000.0, 6183190000.0, 6550580000.0, 6901790000.0, 7235770000.0, 7551880000.0, 7849780000.0, 8129460000.0, 8391100000.0, 8635090000.0, 8861970000.0, 9072390000.0], [8760110.0, 17696600.0, 33435500.0, 59460800.0, 100106000.0, 160385000.0, 245688000.0, 361394000.0, 512421000.0, 702818000.0, 935408000.0, 1211560000.0, 1531070000.0, 1892230000.0, 2291920000.0, 2725870000.0, 3188930000.0, 3675360000.0, 4179140000.0, 4694250000.0, 5214840000.0, 5735480000.0, 6251230000.0, 6757760000.0, 7251360000.0, 7728990000.0, 8188230000.0, 8627230000.0, 9044710000.0, 9439840000.0, 9812230000.0, 10161800000.0, 10488900000.0, 10793900000.0, 11077500000.0, 11340500000.0], [10950100.0, 22120700.0, 41794300.0, 74326000.0, 125133000.0, 200481000.0, 307111000.0, 451742000.0, 640527000.0, 878523000.0, 1169260000.0, 1514450000.0, 1913840000.0, 2365290000.0, 2864900000.0, 3407340000.0, 3986160000.0, 4594200000.0, 5223930000.0, 5867810000.0, 6518550000.0, 7169350000.0, 7814040000.0, 8447200000.0, 9064200000.0, 9661240000.0, 10235300000.0, 10784000000.0, 11305900000.0, 11799800000.0, 12265300000.0, 12702300000.0, 13111100000.0, 13492300000.0, 13846800000.0, 14175600000.0]]
hreg_zeros = []
hreg_poles = [-659734457.2538565]
icp_vctrl = [0.0, 0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5, 0.55, 0.6, 0.65, 0.7]
icp_up = [3.636e-05, 3.636e-05, 3.636e-05, 3.636e-05, 3.636e-05, 3.636e-05, 3.636e-05, 3.636e-05, 3.636e-05, 3.636e-05, 3.636e-05, 3.636e-05, 2.424e-05, 1.212e-05, 1.818e-06]
icp_dn = [1.782e-06, 1.188e-05, 2.376e-05, 3.564e-05, 3.564e-05, 3.564e-05, 3.564e-05, 3.564e-05, 3.564e-05, 3.564e-05, 3.564e-05, 3.564e-05, 3.564e-05, 3.564e-05, 3.564e-05]
pfd_reset = 5e-11
wide_threshold = 5e-11
r_ohm = 1200.0
c1_f = 3.84e-11
c2_f = 3.84e-13
enable_time = 2e-07
hold_tau = 1.4e-08
reg_fall_rate = 0.0
