# ORFS design configuration of the test sequencer, platform ihp-sg13g2
SEQUENCER_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
SEQUENCER_ROOT := $(abspath $(SEQUENCER_FLOW)/..)

export DESIGN_NAME = test_sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(SEQUENCER_ROOT)/rtl/test_sequencer.sv
export SDC_FILE = $(SEQUENCER_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# SDC_FILE is unset once the tree is built, so the repair after it reads the
# constraints under a name of our own.
export SEQUENCER_SDC = $(SDC_FILE)

# timing corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(SEQUENCER_FLOW)/make_tracks.tcl

# clock tree
# The Liberty fanout limit of 8 holds on the clock nets too, so the leaf
# clusters stay at 8 sinks and the root is buffered every 100 um.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SEQUENCER_FLOW)/post_cts.tcl

# routing
export FASTROUTE_TCL = $(SEQUENCER_FLOW)/fastroute.tcl

# The decap cells are left out of the fill, which keeps the routed block clean.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
