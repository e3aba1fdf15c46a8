SEQ_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = sh_sequencer
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(abspath $(SEQ_FLOW_DIR)/../rtl/sh_sequencer.sv)
export SDC_FILE      = $(SEQ_FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# area mapping gives 520 cells in place of 730, half the routing time and more setup
# slack after repair
export ABC_AREA = 1

# timing corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# floorplan and placement
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.65
export MAKE_TRACKS = $(SEQ_FLOW_DIR)/tracks.tcl

# clock tree: the Liberty fanout limit of 8 holds on the clock net too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing
export FASTROUTE_TCL = $(SEQ_FLOW_DIR)/fastroute.tcl
export OR_SEED = 7

# no decap cells: on this kit they can break M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL = 1
