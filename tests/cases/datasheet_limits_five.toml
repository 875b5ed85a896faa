# Excerpt of the limits at five corners for the datasheet tests
kind = "models"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.7
temp = 25

[[corner]]
name = "ss"
process = "ss"
vdd = 0.665
temp = 105

[[corner]]
name = "ff"
process = "ff"
vdd = 0.735
temp = -40

[[corner]]
name = "ff_hot_low"
process = "ff"
vdd = 0.665
temp = 105

[[corner]]
name = "ss_rc_low"
process = "ss"
vdd = 0.665
temp = 105

[[spec]]
name = "reg_bandwidth"
figure = "blocks.reg_bw_mhz"
min = 100
unit = "MHz"
about = "Regulator closed-loop bandwidth, every band and the tuning span"

[[spec]]
name = "duty_cycle_3sigma"
figure = "buffer.duty_3sigma_pct"
min = 48
max = 52
unit = "%"
about = "Output duty cycle under mismatch at the mean and three standard deviations over the seeds"

[[spec]]
name = "lock_phase_3sigma"
figure = "mismatch.static_phase_3sigma_ps"
max = 25
unit = "ps"
about = "Static phase error at lock, mean and three standard deviations over the seeds"

[[spec]]
name = "power_analog"
figure = "loop.power_mw"
max = 12
unit = "mW"
corners = ["tt"]
about = "Supply power of the transistor circuit"
