export DESIGN_NAME     = sinzero_cal
export DESIGN_NICKNAME = sinzero_cal
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(CAL_ROOT)/rtl/sinzero_cal.sv
export SDC_FILE      = $(CAL_ROOT)/flow/sinzero_cal.sdc
export CAL_SDC       = $(SDC_FILE)

# LIBERTY
KIT_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES  = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(CAL_ROOT)/flow/make_tracks.tcl

# Decap cells are kept out of the fill, which goes in after routing, where they were not clean.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# CLOCK TREE
# Liberty's fanout limit of 8 holds on the clock tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The port budgets count from the built tree, so timing is repaired after the SDC is read again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(CAL_ROOT)/flow/post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.1
export SETUP_SLACK_MARGIN     = 0.1

# ROUTING
export FASTROUTE_TCL = $(CAL_ROOT)/flow/fastroute.tcl

export NUM_CORES = 1
