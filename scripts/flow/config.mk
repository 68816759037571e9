# sar_logic on sky130hd through the stock ORFS flow

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
EISCAP_ROOT := $(abspath $(FLOW_DIR)/../..)
SKY130HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = sar_logic
export DESIGN_NICKNAME = sar_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(EISCAP_ROOT)/rtl/sar_logic.sv
export SDC_FILE = $(FLOW_DIR)/sar_logic.sdc

# CTS unsets SDC_FILE, so the hook finds the constraints under this name
export EISCAP_FLOW_SDC = $(FLOW_DIR)/sar_logic.sdc

# Corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.45

# Timing repair after the tree is done by the hook, with the SDC read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
