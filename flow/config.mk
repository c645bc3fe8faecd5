# SAR control on sky130hd
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = sar_control
export DESIGN_NICKNAME = sar_control
export PLATFORM = sky130hd

# Read the SystemVerilog through slang
export VERILOG_FILES = $(PROJECT_DIR)/rtl/sar_control.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# Repair and time both corners
# ss at -40 C and 1.60 V is slower than ss at 100 C, and ff at -40 C and 1.95 V is the fastest view.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export DIE_AREA = 0 0 70 70
export CORE_AREA = 10 10 60 60
export PLACE_DENSITY = 0.5
