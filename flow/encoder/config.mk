export DESIGN_NAME     = encoder
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(DAUFLASH_ROOT)/rtl/encoder.sv
export SDC_FILE           = $(DAUFLASH_ROOT)/flow/encoder/encoder.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN  = 0.1

# FLOORPLAN
# The core is kept near 100 um, because the platform's power ring does not fit a smaller one.
export DIE_AREA      = 0 0 135 135
export CORE_AREA     = 17.5 17.5 117.5 117.5
export PLACE_DENSITY = 0.4
export MAKE_TRACKS   = $(DAUFLASH_ROOT)/flow/encoder/make_tracks.tcl
export FASTROUTE_TCL = $(DAUFLASH_ROOT)/flow/encoder/fastroute.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 binds the tree's leaves too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# FILL
# Fillers only. The platform's default list also places decap cells.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
