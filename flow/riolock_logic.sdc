# riolock logic constraints (ps, fF)

current_design riolock_logic

# reference and its divided control clock
create_clock -name clk_ref -period 2500 [get_ports clk_ref]

# The divided clock sits on the buffer after the divider flop, because the tree builder
# crashes on a clock created on the flop's own output.
create_generated_clock -name clk_ctl -source [get_ports clk_ref] -divide_by 4 \
    [get_pins ctl_buffer.driver/Y]

# band-search counter clock
# The fastest ring that the divider must count is 10.35 GHz at ff (blocks bench, divider
# range row of the README's blocks table, CI run at 80f8446). Over N = 6 that is 1.725 GHz,
# and 500 ps (2 GHz) leaves 16 % margin. The search itself runs at vmid, below that ring.
create_clock -name clk_div -period 500 [get_ports clk_div]

set_clock_uncertainty -setup 50 [all_clocks]
set_clock_uncertainty -hold 20 [all_clocks]

# clk_div is asynchronous to the reference. The counter's gate and done flags cross through
# two-flop synchronisers, and its result is read only after done has crossed.
set_clock_groups -asynchronous -group {clk_ref clk_ctl} -group {clk_div}


# drivers and loads
set inputs [all_inputs -no_clocks]
set outputs [get_ports {read_data[*] enable hold band[*] swallow[*] lock}]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y $inputs
set_load 4 [all_outputs]

# register bus, 40 % of the clk_ctl period each way
# The bus and the analog controls are clocked by the clk_ctl port, so their delays count
# from the clock's arrival at that port.
set bus_inputs [get_ports {address[*] write_data[*] write_enable}]
set ctl_port [get_ports clk_ctl]
set_input_delay -clock clk_ctl -reference_pin $ctl_port -max 4000 $bus_inputs
set_input_delay -clock clk_ctl -reference_pin $ctl_port -min 0 $bus_inputs
set_output_delay -clock clk_ctl -reference_pin $ctl_port -max 4000 $outputs
set_output_delay -clock clk_ctl -reference_pin $ctl_port -min 0 $outputs

# PFD wide flag, from a flop on the reference edge through the analog reference path
set_input_delay -clock clk_ref -max 500 [get_ports wide]
set_input_delay -clock clk_ref -min 0 [get_ports wide]

# Reset and the monitor flags are asynchronous and each enters a two-flop synchroniser.
# They launch from a virtual clock, so that every domain times them, and their paths keep a
# bound of one reference period and no hold check.
create_clock -name async_inputs -period 2500
set async_inputs [get_ports {reset_n below above}]
set_input_delay -clock async_inputs 0 $async_inputs
set_max_delay -ignore_clock_latency -from $async_inputs 2500
set_false_path -hold -from $async_inputs

# propagated clocks once the tree is built
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks {clk_ref clk_ctl clk_div}]
}

# 5 % derate, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05
