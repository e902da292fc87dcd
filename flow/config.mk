# Digital part on sky130hd

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Design
export DESIGN_NAME = digital
export PLATFORM = sky130hd
export VERILOG_FILES = $(abspath $(addprefix $(FLOW_DIR)/../rtl/,digital.sv selftest.sv sinc3.sv))
export SDC_FILE = $(FLOW_DIR)/digital.sdc
export SYNTH_HDL_FRONTEND = slang

# Floorplan and placement
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# Time and repair at both extremes
# The flow repairs only the typical library unless both corners are given.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Use one thread
export NUM_CORES = 1
