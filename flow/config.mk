# ==============================================================================
# config.mk            ORFS design setup for sh_ctrl on ihp-sg13g2
# ==============================================================================

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)
KIT_LIB  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

export DESIGN_NAME            = sh_ctrl
export DESIGN_NICKNAME        = sh_ctrl
export PLATFORM               = ihp-sg13g2
export VERILOG_FILES          = $(ROOT_DIR)/rtl/sh_ctrl.sv
export SDC_FILE               = $(FLOW_DIR)/sh_ctrl.sdc
export SYNTH_HDL_FRONTEND     = slang

# ------------------------------------------------------------------------------
# Library corners
# ------------------------------------------------------------------------------

export LIB_FILES              = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export CORNERS                = slow fast
export SLOW_LIB_FILES         = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES         = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# The stock power grid needs a core of about 54 um or more each way (PDN-0185)
export DIE_AREA               = 0 0 110 110
export CORE_AREA              = 20 20 90 90
export PLACE_DENSITY          = 0.60
export PRE_FLOORPLAN_TCL      = $(FLOW_DIR)/keep_cells.tcl

# ------------------------------------------------------------------------------
# Clock tree and repair
# ------------------------------------------------------------------------------

# Only ck1 gets a tree. Buffering the gated nets behind the dont_touch cells
# stops CTS (ODB-0370), and ck2 drives only its gating cell and cp2 driver.
# Clusters stay at 8 sinks because the Liberty fanout limit of 8 binds the tree.
export CTS_ARGS               = -clk_nets ck1 -sink_clustering_enable -repair_clock_nets \
                                -sink_clustering_size 8 -distance_between_buffers 100
export PRE_CTS_TCL            = $(FLOW_DIR)/cts_pre.tcl
export POST_CTS_TCL           = $(FLOW_DIR)/cts_post.tcl
export SKIP_CTS_REPAIR_TIMING = 1
export HOLD_SLACK_MARGIN      = 0.05

# ------------------------------------------------------------------------------
# Routing and finish
# ------------------------------------------------------------------------------

export OR_SEED                = 7
export FILL_CELLS             = sg13g2_fill_1 sg13g2_fill_2
