# ----------------------------------------------------------------------------
# config.mk : OpenROAD flow settings for pigra_ctrl
# ----------------------------------------------------------------------------

FLOW_DIR                     := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR                  := $(abspath $(FLOW_DIR)/..)
KIT_LIB_DIR                  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# ---- Design ----
export DESIGN_NAME            = pigra_ctrl
export PLATFORM               = ihp-sg13g2
export VERILOG_FILES          = $(PROJECT_DIR)/rtl/pigra_ctrl.sv
export SYNTH_HDL_FRONTEND     = slang
export SDC_FILE               = $(FLOW_DIR)/pigra_ctrl.sdc

# The flow erases SDC_FILE before the clock tree stage. The post-CTS hook reads this name instead.
export PIGRA_SDC              = $(SDC_FILE)

# ---- Run ----
export NUM_CORES              = 2
export OR_SEED                = 1

# ---- Corners ----
# Liberty views come from the kit, because the platform's copies are an older release
export CORNERS                = slow fast
export SLOW_LIB_FILES         = $(KIT_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES         = $(KIT_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES          = $(KIT_LIB_DIR)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES              = $(TYP_LIB_FILES)

# ---- Floorplan and placement ----
export CORE_UTILIZATION       = 30
export PLACE_DENSITY          = 0.6
export MAKE_TRACKS            = $(FLOW_DIR)/make_tracks.tcl

# ---- Clock tree ----
# Liberty's fanout limit of 8 also binds the clock tree
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl

# ---- Timing repair ----
export HOLD_SLACK_MARGIN      = 0.1

# ---- Routing ----
export FASTROUTE_TCL          = $(FLOW_DIR)/fastroute.tcl

# Fill only, no decap cells
export FILL_CELLS             = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
