# Repair after clock tree synthesis

# read the constraints again with propagated clocks
set ::clock_tree_built 1
source $::env(RIOLOCK_SDC)

# repair setup and hold, then legalise
# With both corners in one session, clk_ctl carries the slow corner's latency up to its
# divider at the fast corner too, so hold repair here overfixes the clk_ref to clk_ctl
# paths and needs more buffers than the resizer's default 20 % allows.
estimate_parasitics -placement
repair_timing_helper -max_buffer_percent 60
detailed_placement
check_placement -verbose
