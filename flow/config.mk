export DESIGN_NAME = lonvet_sar
export PLATFORM = ihp-sg13g2

here := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))

export VERILOG_FILES = $(here)/../rtl/lonvet_sar.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(here)/lonvet_sar.sdc

# both corners are loaded and repaired
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan and placement
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6

# the Liberty fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing tracks on the cells' own grid
export MAKE_TRACKS = $(here)/make_tracks.tcl
export FASTROUTE_TCL = $(here)/fastroute.tcl

# decap cells are left out of the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export POST_FINAL_REPORT_TCL = $(here)/corners.tcl
