# Megdel control logic on ihp-sg13g2

export DESIGN_NAME     = megdel_ctrl
export DESIGN_NICKNAME = megdel_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(sort $(wildcard $(ROOT)/rtl/*.sv))
export SDC_FILE           = $(ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# both timing corners in every step
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# The kit's Liberty sets a fanout limit of 8, which the clock tree must keep too.
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# The platform's tracks miss the cells' grid, so they are laid again on it.
export MAKE_TRACKS   = $(ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(ROOT)/flow/fastroute.tcl

# row fill without the platform's decap cells, and metal fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL   = 1
