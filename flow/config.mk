# nartune_cal through the stock flow on ihp-sg13g2

NARTUNE_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
NARTUNE_ROOT := $(patsubst %/,%,$(dir $(NARTUNE_FLOW_DIR)))

export DESIGN_NAME = nartune_cal
export DESIGN_NICKNAME = nartune_cal
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(NARTUNE_ROOT)/rtl/nartune_cal.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(NARTUNE_FLOW_DIR)/constraint.sdc

# The flow erases SDC_FILE before clock tree synthesis, so the SDC is passed
# again under this name for the timing repair after the tree.
export NARTUNE_SDC = $(NARTUNE_FLOW_DIR)/constraint.sdc

# ABC takes the first period of the SDC, which is the slow reference clock.
export ABC_CLOCK_PERIOD_IN_PS = 2500

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan and placement
# At 30% the router spent minutes on a last spacing error by a pin, and at
# 55% with density 0.75 on the crowded cells.
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.55

# clock tree
# The Liberty's fanout limit of 8 binds the tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing repair waits for the built tree, so that port budgets follow it.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(NARTUNE_FLOW_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

# routing
export MAKE_TRACKS = $(NARTUNE_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(NARTUNE_FLOW_DIR)/fastroute.tcl

# Fill cells only, no decaps, placed ahead of detailed routing so that the
# router sees them.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
export PRE_DETAIL_ROUTE_TCL = $(NARTUNE_FLOW_DIR)/fill.tcl

# per-corner slack after routing
export POST_FINAL_REPORT_TCL = $(NARTUNE_FLOW_DIR)/corner_report.tcl

export NUM_CORES = 2
