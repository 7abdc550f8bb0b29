export DESIGN_NAME     = tm_sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM        = ihp-sg13g2
export WORK_HOME       = build/flow

export VERILOG_FILES      = rtl/tm_sequencer.sv
export SDC_FILE           = flow/sequencer/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# FSM recoding is disabled as in scripts/synth_sequencer.ys, because the
# unused state codes are meant to fall into RESET.
export SYNTH_ARGS = -nofsm

# TIMING CORNERS
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
# Hold is repaired on global-route parasitics and the routed slack lands a few ps either side
# of the margin, so the margin sits 50 ps above the 0.2 ns that the routed slack must keep.
export HOLD_SLACK_MARGIN = 0.25

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.6
export MAKE_TRACKS      = flow/sequencer/make_tracks.tcl

# CLOCK TREE
# The Liberty fanout limit of 8 applies to the tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
export FASTROUTE_TCL = flow/sequencer/fastroute.tcl

# The flow places fill after detailed routing, and the decap cells carry Metal1
# inside the row that could short a route, so only the plain fillers are used.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 2
