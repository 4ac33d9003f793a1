# ============================================================================
# config.mk: OpenROAD flow settings of balpfm_logic on sky130hd
# ============================================================================

BALPFM_ROOT ?= $(abspath $(dir $(DESIGN_CONFIG))/..)
HD_LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------
export DESIGN_NAME        = balpfm_logic
export DESIGN_NICKNAME    = balpfm_logic
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(BALPFM_ROOT)/rtl/balpfm_sequencer.sv \
                            $(BALPFM_ROOT)/rtl/balpfm_trim.sv \
                            $(BALPFM_ROOT)/rtl/balpfm_logic.sv
export SDC_FILE           = $(BALPFM_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ----------------------------------------------------------------------------
# Corners repaired by the flow
# ----------------------------------------------------------------------------
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(HD_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SETUP_SLACK_MARGIN = 1.0
export HOLD_SLACK_MARGIN  = 0.2

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
export CORE_UTILIZATION   = 65
export CORE_ASPECT_RATIO  = 1
export CORE_MARGIN        = 2
export PLACE_DENSITY      = 0.75
