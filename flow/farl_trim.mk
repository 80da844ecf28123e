# ORFS design configuration for the trim register, read in place from $FLOW_HOME

FARL_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
FARL_ROOT := $(abspath $(FARL_FLOW)/..)
FARL_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = farl_trim
export DESIGN_NICKNAME = farl_trim
export PLATFORM = sky130hd

export VERILOG_FILES = $(FARL_ROOT)/rtl/farl_trim.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FARL_FLOW)/farl_trim.sdc

# The port runs at 10 MHz, so synthesis maps for area.
export ABC_AREA = 1

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(FARL_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(FARL_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export CORE_UTILIZATION = 60
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.75

# timing repair
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1

# SDC_FILE is erased before CTS, so the post-CTS step finds the SDC under our own name.
export FARL_SDC = $(SDC_FILE)
export POST_CTS_TCL = $(FARL_FLOW)/post_cts.tcl
export POST_FINAL_REPORT_TCL = $(FARL_FLOW)/corners.tcl

# conb_1 padding before every legalisation
export PRE_DETAIL_PLACE_TCL = $(FARL_FLOW)/padding.tcl
export PRE_CTS_TCL = $(FARL_FLOW)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FARL_FLOW)/padding.tcl
