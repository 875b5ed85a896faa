* riolock top level
* Kit inverters buffer the reference. Logic outputs (enable, hold, band, swallow) are ports.
.subckt riolock ref_in enable hold band0 band1 band2 swallow0 swallow1 clk_out clk_div wide below above vdd vss

* reference buffer
xrefbuf1 vss vdd ref_in ref_b INVx2_ASAP7_75t_L
xrefbuf2 vss vdd ref_b ref INVx2_ASAP7_75t_L

* bias and references
xbias enable ibias_reg ibias_buf vref_cp vmid vlow vhigh vdd vss bias

* phase detector, pump and filter
xpfd ref clk_div up up_b dn dn_b wide vdd vss pfd
xpump up up_b dn dn_b hold enable vref_cp vmid vctrl vdd vss charge_pump
xfilter vctrl vss loop_filter

* regulated ring
xreg vctrl vreg enable ibias_reg vdd vss regulator
xring vreg band0 band1 band2 ring_out vdd vss ring
xshift ring_out vreg clk_vco vdd vss level_shifter

* feedback divider, N = 6 + S
xdiv clk_vco swallow0 swallow1 clk_div vdd vss divider

* output buffer and control monitor
xbuf clk_vco enable ibias_buf clk_out vdd vss output_buffer
xmon vctrl vlow vhigh enable below above vdd vss vctrl_monitor
.ends riolock
