# BIST on the stock sky130hd flow
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
STDCELL_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = bist
export DESIGN_NICKNAME = bist
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/bist.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/bist.sdc

# Timing corners: the slowest and the fastest library of the PDK. None is near 0.6 V, so
# the BIST's supply and any level shifting at the macro's pins belong to the chip.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(STDCELL_LIB)/sky130_fd_sc_hd__ss_n40C_1v28.lib
export FAST_LIB_FILES = $(STDCELL_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6
