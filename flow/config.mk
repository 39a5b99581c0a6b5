export PROJECT_DIR := $(abspath $(dir $(DESIGN_CONFIG))..)

export DESIGN_NAME = trim_search
export DESIGN_NICKNAME = trim_search
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_DIR)/rtl/trim_search.sv
export SDC_FILE = $(PROJECT_DIR)/flow/trim_search.sdc
export SYNTH_HDL_FRONTEND = slang

# floorplan
# a core of about 120 um, since the power grid fails near 50 um (PDN-0185)
export DIE_AREA = 0 0 160 160
export CORE_AREA = 20 20 140 140
export PLACE_DENSITY = 0.60
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# clock tree
# the Liberty fanout limit of 8 binds the tree's leaves
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# repair at both sign-off corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# The stock post-CTS repair is skipped and run from post_cts.tcl instead, after the SDC
# is read again with the tree built, so that hold is repaired against propagated clocks.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT_DIR)/flow/post_cts.tcl
export TRIM_SDC = $(SDC_FILE)

# routing
# The platform's tracks miss the cells' grid; on it the router needs about a third of the time.
export MAKE_TRACKS = $(PROJECT_DIR)/flow/tracks.tcl
export FASTROUTE_TCL = $(PROJECT_DIR)/flow/fastroute.tcl
