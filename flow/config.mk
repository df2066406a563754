FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = $(or $(FLOW_DESIGN),control)
export PLATFORM = sky130hd

# control_iq holds two instances of control
export VERILOG_FILES = $(sort $(abspath $(FLOW_DIR)/../rtl/control.sv $(FLOW_DIR)/../rtl/$(DESIGN_NAME).sv))
export SDC_FILE = $(or $(FLOW_SDC),$(FLOW_DIR)/constraint.sdc)

# CORNERS
# Repair runs against both corners, so hold is fixed at the fast one.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6

export NUM_CORES = 2
