# ==============================================================================
# config.mk: stock OpenROAD flow of biapa_ctrl on sky130hd
# ==============================================================================

# The flow runs inside $(FLOW_HOME), so every path is made absolute here.
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME       = biapa_ctrl
export PLATFORM          = sky130hd
export VERILOG_FILES     = $(abspath $(FLOW_DIR)/../rtl/biapa_ctrl.sv)
export SDC_FILE          = $(FLOW_DIR)/biapa_ctrl.sdc

# floorplan
export DIE_AREA          = 0 0 50 50
export CORE_AREA         = 5 5 45 45
export PLACE_DENSITY     = 0.60

# corners
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES    = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
