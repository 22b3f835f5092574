export DESIGN_NAME = mustra_ctrl
export PLATFORM    = sky130hd

FLOW_DESIGN_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
MUSTRA_ROOT := $(abspath $(FLOW_DESIGN_DIR)/..)
KIT_LIBS = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export VERILOG_FILES = $(MUSTRA_ROOT)/rtl/mustra_ctrl.sv
export SDC_FILE      = $(FLOW_DESIGN_DIR)constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# the kit's half adders make a ripple counter that misses 4 ns at the slow corner
export ADDER_MAP_FILE :=

# repair and report at both ends of the range
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export POST_FINAL_REPORT_TCL = $(FLOW_DESIGN_DIR)corners.tcl

export DIE_AREA  = 0 0 70 70
export CORE_AREA = 5.52 5.44 64.4 62.56
export PLACE_DENSITY = 0.5
