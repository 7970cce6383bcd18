# =============================================================================
# config.mk      OpenROAD flow settings of the wake-up sequencer
# =============================================================================
FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME     = wake_seq
export DESIGN_NICKNAME = wake_seq
export PLATFORM        = ihp-sg13g2

# -----------------------------------------------------------------------------
# Sources
# -----------------------------------------------------------------------------
export VERILOG_FILES      = $(FLOW_DIR)/../rtl/wake_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/wake_seq.sdc
export WAKE_SEQ_SDC       = $(FLOW_DIR)/wake_seq.sdc

# -----------------------------------------------------------------------------
# Corners
# -----------------------------------------------------------------------------
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# -----------------------------------------------------------------------------
# Floorplan
# -----------------------------------------------------------------------------
# The power ring needs a core of 100 um or more, 20 um inside the die.
export DIE_AREA    = 0 0 150 150
export CORE_AREA   = 22.5 22.5 127.5 127.5
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FILL_CELLS  = sg13g2_fill_1 sg13g2_fill_2
export PLACE_DENSITY = 0.35

# -----------------------------------------------------------------------------
# Clock tree and repair
# -----------------------------------------------------------------------------
# Liberty's fanout limit of 8 binds the tree's leaves as well.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export HOLD_SLACK_MARGIN      = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl

# -----------------------------------------------------------------------------
# Routing
# -----------------------------------------------------------------------------
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# -----------------------------------------------------------------------------
# Run
# -----------------------------------------------------------------------------
export OR_SEED   = 1
export NUM_CORES = 2
