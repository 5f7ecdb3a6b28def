export DESIGN_NAME = sar_fsm
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/sar_fsm.sv
export SDC_FILE      = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# FLOORPLAN
# The platform's power ring needs a core of at least 100 um, 20 um inside the die,
# so the die is far larger than the FSM's few dozen cells.
export DIE_AREA  = 0 0 150 150
export CORE_AREA = 25 25 125 125
export PLACE_DENSITY = 0.35

# TRACKS AND ROUTING
export MAKE_TRACKS   = $(PROJECT_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl
export FILL_CELLS    = sg13g2_fill_1 sg13g2_fill_2

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05

# CLOCK TREE
# Liberty's fanout limit of 8 binds the tree's leaves as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing is repaired once the tree is built, with the SDC read again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT_ROOT)/flow/post_cts.tcl
export FSM_SDC      = $(SDC_FILE)
