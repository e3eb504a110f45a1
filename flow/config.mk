KENDUO_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
SKY130_HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = test_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(KENDUO_ROOT)/rtl/test_ctrl.sv
export SDC_FILE = $(KENDUO_ROOT)/flow/test_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# repair at both ends of the range, not at the platform's typical library
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export DIE_AREA = 0 0 80 80
export CORE_AREA = 10 10 70 70
export PLACE_DENSITY = 0.5

export OR_SEED = 1
export NUM_CORES = 2
