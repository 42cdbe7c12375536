NECIA_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
NECIA_ROOT := $(patsubst %/,%,$(dir $(NECIA_FLOW)))

export DESIGN_NAME = necia_ctrl
export PLATFORM = ihp-sg13g2

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(NECIA_ROOT)/rtl/necia_ctrl.sv
export SDC_FILE = $(NECIA_FLOW)/necia_ctrl.sdc

# the platform reads the period out of the SDC with sed, which misses one held in a variable
export ABC_CLOCK_PERIOD_IN_PS = 1000000

# the 1 us period leaves hundreds of ns of slack, so synthesis maps for area
export ABC_AREA = 1

# timing at both Liberty corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan and placement
export CORE_UTILIZATION = 55
export PLACE_DENSITY = 0.65
export MAKE_TRACKS = $(NECIA_FLOW)/make_tracks.tcl

# the clock tree: the Liberty's fanout limit of 8 binds its leaves too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# the SDC is sourced again once the tree is built, so that port budgets follow it;
# SDC_FILE is unset by then, so it goes under a name of its own
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(NECIA_FLOW)/post_cts.tcl
export NECIA_SDC = $(NECIA_FLOW)/necia_ctrl.sdc
export HOLD_SLACK_MARGIN = 0.05

# routing
export FASTROUTE_TCL = $(NECIA_FLOW)/fastroute.tcl
export OR_SEED = 1

# filler without the platform's decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# slack of every check at both corners, after the flow's own final report
export POST_FINAL_REPORT_TCL = $(NECIA_FLOW)/corner_checks.tcl
