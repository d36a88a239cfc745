# ============================================================================
# config.mk  --  stock-flow settings of ilot_cfg on ihp-sg13g2
# ============================================================================
CFG_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------
export DESIGN_NAME        = ilot_cfg
export DESIGN_NICKNAME    = ilot_cfg
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(CFG_FLOW_DIR)/../rtl/ilot_cfg.sv
export SDC_FILE           = $(CFG_FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ----------------------------------------------------------------------------
# Corners repaired by the flow
# ----------------------------------------------------------------------------
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# The core is far larger than the few cells need, because the platform's
# power ring and TopMetal stripes want a core of about 100 um.
export DIE_AREA      = 0 0 140 140
export CORE_AREA     = 20 20 120 120
export PLACE_DENSITY = 0.3

# ----------------------------------------------------------------------------
# Clock tree and fill
# ----------------------------------------------------------------------------
# Leaves stay within the Liberty fanout limit of 8.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# decap cells break rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------
export MAKE_TRACKS   = $(CFG_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(CFG_FLOW_DIR)/fastroute.tcl
