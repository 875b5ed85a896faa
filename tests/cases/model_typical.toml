# Stated typical-corner loop for the model tests. The filter and control window are the
# Params defaults. The ring is supply tuned, f = a (v - 0.1816)^2.024 / v rounded to 1 MHz,
# so Sv falls from 11.5 /V at 0.32 V to 4.7 /V at 0.48 V. Its eight bands are 12 % apart
# with band 3 at 2.8 GHz at vmid. The pump is matched at 40 uA and the regulator has one
# pole at 200 MHz.
corner = "tt"
fref = 400e6
vdd = 0.7
vmid = 0.40
vlow = 0.32
vhigh = 0.48
span_low = 0.32
span_high = 0.48
tune_vctrl = [0.32, 0.36, 0.40, 0.44, 0.48]
tune_freq = [
    [0.990e9, 1.470e9, 1.993e9, 2.547e9, 3.124e9],
    [1.108e9, 1.647e9, 2.232e9, 2.852e9, 3.499e9],
    [1.241e9, 1.844e9, 2.500e9, 3.194e9, 3.918e9],
    [1.390e9, 2.066e9, 2.800e9, 3.578e9, 4.389e9],
    [1.557e9, 2.314e9, 3.136e9, 4.007e9, 4.915e9],
    [1.744e9, 2.591e9, 3.512e9, 4.488e9, 5.505e9],
    [1.953e9, 2.902e9, 3.934e9, 5.026e9, 6.166e9],
    [2.188e9, 3.251e9, 4.406e9, 5.630e9, 6.905e9],
]
hreg_zeros = []
hreg_poles = [-1.2566370614359172e9]
icp_vctrl = [0.32, 0.48]
icp_up = [40e-6, 40e-6]
icp_dn = [40e-6, 40e-6]
pfd_reset = 40e-12
wide_threshold = 38e-12
r_ohm = 1e3
c1_f = 32e-12
c2_f = 320e-15
enable_time = 200e-9
hold_tau = 10e-9
