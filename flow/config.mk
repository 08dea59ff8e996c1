# kf_counter on the stock ORFS flow, platform ihp-sg13g2
export DESIGN_NAME = kf_counter
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(KF_ROOT)/rtl/kf_counter.sv
export SDC_FILE      = $(KF_ROOT)/flow/kf_counter.sdc
# synthesis aims at the faster clock, not the first period in the SDC
export ABC_CLOCK_PERIOD_IN_PS = 4900
export SYNTH_HDL_FRONTEND = slang

# repair at both corners, not only the typical one
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6

# Liberty's fanout limit of 8 binds the clock tree's leaves too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' own pin grid
export MAKE_TRACKS = $(KF_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(KF_ROOT)/flow/fastroute.tcl

# no decap cells among the fillers, because they break the rules next to routing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 2
