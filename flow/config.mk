# eggwake_cal on ihp-sg13g2

FLOW_SOURCE := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
PROJECT_ROOT := $(abspath $(FLOW_SOURCE)/..)

export DESIGN_NAME = eggwake_cal
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/eggwake_cal.sv
export SDC_FILE      = $(FLOW_SOURCE)/eggwake_cal.sdc

# Repair both corners. SLOW_LIB_FILES and FAST_LIB_FILES stay the platform's
# 1.08 V and 1.32 V views of the 1.2 V cells.
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(FLOW_SOURCE)/make_tracks.tcl

# Clock tree
# Liberty limits every net to a fanout of 8, the tree's leaves included.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Repair timing after the tree from the project's SDC, which ORFS no longer
# names at that stage.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_SOURCE)/post_cts.tcl
export CAL_SDC_FILE           = $(SDC_FILE)

# Routing
export FASTROUTE_TCL = $(FLOW_SOURCE)/fastroute.tcl

# Fill with filler cells only, because the router never sees the decap cells
# that the fill step places after detailed routing.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
