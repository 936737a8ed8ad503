# Control logic on sky130hd

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
SKY130HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = control
export DESIGN_NICKNAME = control
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/control.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Repair at both ends of the logic supply range
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

export DIE_AREA = 0 0 110 110
export CORE_AREA = 10 10 100 100
export PLACE_DENSITY = 0.5

export OR_SEED = 1
