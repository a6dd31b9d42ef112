# Trim register on sky130hd

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = sapflat_trim
export DESIGN_NICKNAME = sapflat_trim
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/sapflat_trim.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
# SDC_FILE is unset by the clock tree step, so the post-tree script reads this name
export SAPFLAT_SDC = $(FLOW_DIR)/constraint.sdc

# small fixed die
export DIE_AREA = 0 0 80 80
export CORE_AREA = 10 10 70 70

# slow and fast corners, at the ends of VDDD
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# repair timing after the tree, against the SDC read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

export EQUIVALENCE_CHECK = 0
