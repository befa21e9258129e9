FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = nentsd_trim
export PLATFORM    = sky130hd

# DESIGN
export VERILOG_FILES = $(PROJECT_DIR)/rtl/nentsd_trim.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# FLOORPLAN
export DIE_AREA  = 0 0 80 80
export CORE_AREA = 5.52 5.44 74.52 73.44

# CORNERS
# The flow repairs the slow and the fast library together. Note that the kit's libraries stop at
# 100 C and 1.95 V (ss_100C_1v60, ff_n40C_1v95), short of the part's 150 C and 1.98 V, so the
# slack of both corners stands for the kit's extremes and not for the part's own.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# TIMING REPAIR AFTER THE TREE
# Timing is repaired in post_cts.tcl with the SDC read again once the tree is built, so that its
# clocks are propagated. SDC_FILE is unset by then, so the path is passed as NENTSD_SDC.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export NENTSD_SDC = $(SDC_FILE)
