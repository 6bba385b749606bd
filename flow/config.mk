export DESIGN_NAME = trim_search
export DESIGN_NICKNAME = trim_search
export PLATFORM = ihp-sg13g2

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/trim_search.sv)
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# repair and timing at both library corners, not at typical alone
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.60
export IO_CONSTRAINTS = $(FLOW_DIR)/pins.tcl

# the platform's tracks are off the cells' grid, which slows the router threefold
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# the library's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

export HOLD_SLACK_MARGIN = 0.1

# decap cells left out of the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
