# riolock logic on ASAP7

export PLATFORM      = asap7
export DESIGN_NAME   = riolock_logic
export RIOLOCK_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export RIOLOCK_RTL  := $(abspath $(RIOLOCK_FLOW)/../rtl)

# sources and constraints
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(addprefix $(RIOLOCK_RTL)/,clock_buffer.sv reset_sync.sv frequency_counter.sv \
                              wide_monitor.sv sequencer.sv registers.sv riolock_logic.sv)
export SDC_FILE           = $(RIOLOCK_FLOW)/riolock_logic.sdc

# The post-CTS hook reads the SDC again, and ORFS clears SDC_FILE before that step.
export RIOLOCK_SDC        = $(SDC_FILE)

# synthesis at the slow corner, repair at both
export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# floorplan and placement
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN      = 2
export PLACE_DENSITY    = 0.60

# keep the divided clock's buffer out of buffer removal
export PRE_FLOORPLAN_TCL = $(RIOLOCK_FLOW)/keep_clock_buffer.tcl

# timing repair after the tree, against the SDC as read with the tree built
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(RIOLOCK_FLOW)/post_cts.tcl
export SETUP_SLACK_MARGIN     = 0
export HOLD_SLACK_MARGIN      = 30
