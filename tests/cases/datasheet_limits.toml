# Excerpt of the limits for the datasheet tests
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

[[spec]]
name = "reg_phase_margin"
figure = "blocks.reg_pm_deg"
min = 50
unit = "deg"
about = "Regulator loop phase margin, every band and the tuning span"

[[spec]]
name = "duty_cycle"
figure = "buffer.duty_pct"
min = 48
max = 52
unit = "%"
about = "Output duty cycle under mismatch"

[[spec]]
name = "reg_phase_margin_mismatch"
figure = "mismatch.reg_pm_deg"
min = 50
unit = "deg"
about = "Regulator loop phase margin at the span's ends, worst of the mismatch seeds"

[[spec]]
name = "power_analog"
figure = "loop.power_mw"
max = 12
unit = "mW"
corners = ["tt"]
about = "Supply power of the transistor circuit"

[[spec]]
name = "power_logic"
figure = "flow.power_mw"
unit = "mW"
stretch = true
corners = ["tt"]
about = "Power of the routed logic"

[[goal]]
figure = "ip_power_mw"
value = "spec.power_analog + spec.power_logic"
max = 12
