FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = daric_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/daric_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# The slow view lies past the supply and temperature range. The kit's fastest view stops at 1.95 V,
# 30 mV short of the top of the supply range, and the hold margin covers that difference.
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export DIE_AREA = 0 0 50 50
export CORE_AREA = 5.52 5.44 44.62 43.52
export PLACE_DENSITY = 0.5

# repair
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100
