export DESIGN_NAME = f0_tune
export DESIGN_NICKNAME = f0_tune
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/f0_tune.sv
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export ABC_CLOCK_PERIOD_IN_PS = 15000

export NUM_CORES = 2

export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6

# repair at both library corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# the Liberty fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' own grid, and a lighter layer adjustment
export MAKE_TRACKS = $(DESIGN_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

# fillers only, no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
