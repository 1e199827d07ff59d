# =============================================================================
# config.mk                ORFS design configuration of boost_cal
# =============================================================================
FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME       = boost_cal
export DESIGN_NICKNAME   = boost_cal
export PLATFORM          = sky130hd

export VERILOG_FILES     = $(FLOW_DIR)/../rtl/boost_cal.sv
export SDC_FILE          = $(FLOW_DIR)/constraint.sdc

# floorplan and placement; a few hundred cells need neither timing- nor
# routability-driven placement
export CORE_UTILIZATION  = 20
export PLACE_DENSITY     = 0.45
export GPL_TIMING_DRIVEN = 0
export GPL_ROUTABILITY_DRIVEN = 0

# slow and fast corners, repaired together
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES    = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
