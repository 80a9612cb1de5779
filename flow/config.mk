# SAR controller on sky130hd

CONTROLLER_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
CONTROLLER_ROOT := $(patsubst %/,%,$(dir $(CONTROLLER_FLOW_DIR)))
SKY130HD_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = sar_controller
export PLATFORM = sky130hd

# Sources
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(CONTROLLER_ROOT)/rtl/sar_controller.sv
export SDC_FILE = $(CONTROLLER_FLOW_DIR)/sar_controller.sdc

# Floorplan
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.60

# Timing corners
# The flow repairs at the slowest and fastest views of the macro's 1.62 V to 1.98 V range. At
# 1.60 V the cells are slower at -40 C than at 100 C. run.sh then times both temperature ends.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.15
export SETUP_SLACK_MARGIN = 0.2

# Repair after the clock tree
# The stock repair after the tree keeps the port delays taken before it. It is skipped, and
# post_cts.tcl reads the SDC again so that the port budgets count from the built tree.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(CONTROLLER_FLOW_DIR)/post_cts.tcl
export CONTROLLER_SDC = $(SDC_FILE)
