# OpenROAD flow for the conversion control on sky130hd

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = tomtick_ctrl
export PLATFORM    = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/tomtick_ctrl.sv
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Floorplan
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.55

# Corners
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# The flow repairs hold with both corners in one session, where sign-off
# loads one at a time, so it repairs to 0.1 ns rather than to zero.
export HOLD_SLACK_MARGIN = 0.1

# Port budgets after the tree
# The CTS step would repair against ideal-clock port budgets, so we skip its
# repair and run it from post_cts.tcl once the SDC has been read again with the
# tree built. SDC_FILE is unset by then, hence a name of our own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export TOMTICK_SDC = $(FLOW_DIR)/constraint.sdc
