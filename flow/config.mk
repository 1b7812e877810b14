# ORFS design configuration of pufra_cal on sky130hd
FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = pufra_cal
export DESIGN_NICKNAME = pufra_cal
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/pufra_cal.sv
export SDC_FILE = $(FLOW_DIR)/pufra_cal.sdc

# slang elaborates the whole of SystemVerilog, where Yosys's own reader takes a subset.
export SYNTH_HDL_FRONTEND = slang

# slow and fast corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# tie cell padding in every legalisation
export PRE_DETAIL_PLACE_TCL = $(FLOW_DIR)/padding.tcl
export PRE_CTS_TCL = $(FLOW_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/padding.tcl

# per-corner slack for flow_report.py
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl

# detailed routing seed
export OR_SEED = 1
