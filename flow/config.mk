# ==============================================================================
# config.mk             mdll_ctrl on the stock ORFS asap7 flow
# ==============================================================================
# Read by $(FLOW_HOME)/Makefile through DESIGN_CONFIG; flow/flow.sh sets FLOW_DIR and WORK_HOME.

export PLATFORM           = asap7
export DESIGN_NAME        = mdll_ctrl
export DESIGN_NICKNAME    = mdll_ctrl

export VERILOG_FILES      = $(sort $(wildcard $(FLOW_DIR)/../rtl/*.sv))
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# synthesis at the slow corner; the flow repairs at both
export CORNER             = WC
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES     = $(BC_NLDM_LIB_FILES)

# 20 ps beyond zero, on top of the SDC's derate
export HOLD_SLACK_MARGIN  = 20
export SETUP_SLACK_MARGIN = 20

# floorplan: about 500 cells; a loose core for clean routing
export CORE_UTILIZATION   = 40
export CORE_ASPECT_RATIO  = 1
export CORE_MARGIN        = 2
export PLACE_DENSITY      = 0.60

export SKIP_LAST_GASP    ?= 1
