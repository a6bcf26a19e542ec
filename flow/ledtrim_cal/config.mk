# Ledtrim calibration logic flow

FLOW_DESIGN_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_ROOT := $(abspath $(FLOW_DESIGN_DIR)/../..)
SKY130HD_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = ledtrim_cal
export DESIGN_NICKNAME = ledtrim_cal
export PLATFORM = sky130hd
export WORK_HOME ?= $(PROJECT_ROOT)/build/flow

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/ledtrim_cal.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DESIGN_DIR)/constraint.sdc
export ABC_CLOCK_PERIOD_IN_PS = 200000

# Time both corners
# The slow Liberty is at the slow corner's -40 C and 1.60 V, just under its 1.62 V. The fast one is
# ff at -40 C and 1.95 V, whose registers and buffers are faster than at 100 C, so it bounds hold.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Size the die and core
export DIE_AREA = 0 0 80 80
export CORE_AREA = 10 10 70 70
export PLACE_DENSITY = 0.5

# Repair timing after the tree
# Port budgets count from the tree's mean arrival, so the constraints are read again once it is
# built. SDC_FILE is unset in that step, and the path goes under a name of its own.
export SKIP_CTS_REPAIR_TIMING = 1
export LEDTRIM_SDC = $(SDC_FILE)
export POST_CTS_TCL = $(FLOW_DESIGN_DIR)/post_cts.tcl

# Report the slack of each corner
export POST_FINAL_REPORT_TCL = $(FLOW_DESIGN_DIR)/final_report.tcl
