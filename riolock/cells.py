"""Leaf cells and their port order."""

# Port order of each leaf subcircuit, as the blocks above them instantiate it
PORTS = {
    "bias": "enable ibias_reg ibias_buf vref_cp vmid vlow vhigh vdd vss",
    "pfd": "ref div up up_b dn dn_b wide vdd vss",
    "charge_pump": "up up_b dn dn_b hold enable vref_cp vmid vctrl vdd vss",
    "loop_filter": "vctrl vss",
    "regulator": "vctrl vreg enable ibias_reg vdd vss",
    "ring": "vreg band0 band1 band2 out vdd vss",
    "level_shifter": "in vreg out vdd vss",
    "prescaler": "clk mode out vdd vss",
    "counters": "clk swallow0 swallow1 mode out vdd vss",
    "output_buffer": "in enable ibias_buf out vdd vss",
    "vctrl_monitor": "vctrl vlow vhigh enable below above vdd vss",
}

CELLS = list(PORTS)
