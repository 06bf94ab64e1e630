LM_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
LM_ROOT := $(abspath $(LM_FLOW)/..)
LM_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = lm_trim
export PLATFORM = sky130hd

export VERILOG_FILES = $(LM_ROOT)/rtl/lm_trim.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(LM_FLOW)/lm_trim.sdc
# SDC_FILE is unset in the clock tree step: post_cts.tcl reads this one.
export LM_TRIM_SDC = $(SDC_FILE)

export CORNERS = slow fast
export SLOW_LIB_FILES = $(LM_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LM_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# About 40 cells: a 60 um square leaves room for two met4 and met5 straps of each supply.
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4
export PLACE_DENSITY = 0.35

export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(LM_FLOW)/post_cts.tcl
export POST_FINAL_REPORT_TCL = $(LM_FLOW)/corner_slack.tcl
