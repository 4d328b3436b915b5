# =============================================================================
# cal_ctrl.mk  OpenROAD flow configuration of cal_ctrl
# =============================================================================

FLOW_DIR     := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR  := $(patsubst %/,%,$(dir $(FLOW_DIR)))
KIT_LIB_DIR  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# -----------------------------------------------------------------------------
# Design
# -----------------------------------------------------------------------------

export DESIGN_NAME        = cal_ctrl
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(PROJECT_DIR)/rtl/cal_ctrl.sv
export SDC_FILE           = $(FLOW_DIR)/cal_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# -----------------------------------------------------------------------------
# Corners
# -----------------------------------------------------------------------------

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES  = $(KIT_LIB_DIR)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES      = $(TYP_LIB_FILES)

# -----------------------------------------------------------------------------
# Floorplan and placement
# -----------------------------------------------------------------------------

export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY     = 0.60
export MAKE_TRACKS       = $(FLOW_DIR)/cal_ctrl_tracks.tcl

# -----------------------------------------------------------------------------
# Clock tree and repair
# -----------------------------------------------------------------------------

# Liberty's fanout limit of 8 holds on the clock nets too, so the leaf
# clusters stay at 8 sinks and the root gets buffers every 100 um.
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100
export HOLD_SLACK_MARGIN = 0.05

# -----------------------------------------------------------------------------
# Routing and finish
# -----------------------------------------------------------------------------

export FASTROUTE_TCL = $(FLOW_DIR)/cal_ctrl_fastroute.tcl

# Decap cells are left out of the fill, which then stays clean in detailed
# routing.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
