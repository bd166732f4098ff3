FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
RTL_DIR := $(abspath $(FLOW_DIR)/../rtl)

export DESIGN_NAME = bilfold_logic
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(RTL_DIR)/encoder.sv $(RTL_DIR)/trim_search.sv $(RTL_DIR)/bilfold_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# repair at both corners, not at the typical Liberty alone
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.05

# floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60

# The Liberty's fanout limit of 8 holds on the clock tree too, so the leaves are clustered by 8.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The platform's tracks miss the cells' grid, so Metal1 to Metal5 get tracks at 0.48 um across
# and 0.42 um up, and global routing leaves 30% of each layer free.
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# no decap cells among the fillers
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 2
