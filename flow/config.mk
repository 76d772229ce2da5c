# ctrl on ihp-sg13g2, run by flow/run_flow.py
export DESIGN_NAME = ctrl
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES      = $(abspath $(DESIGN_DIR)/../rtl/ctrl.sv)
export SDC_FILE           = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The platform reads the period out of the SDC with sed, which fails on our
# variables, so ABC gets the sclk period here.
export ABC_CLOCK_PERIOD_IN_PS = 1000000
# Area mapping, because every path has tens of ns to spare
export ABC_AREA = 1

# Timing repair at both ends of the library
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan and placement
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60

# The Liberty fanout limit of 8 applies to the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cells' grid and a routing layer adjustment of 0.3, both
# written by run_flow.py into the work folder
export MAKE_TRACKS   = $(WORK_HOME)/make_tracks.tcl
export FASTROUTE_TCL = $(WORK_HOME)/fastroute.tcl

# Decap cells are left out of the fill.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 2
