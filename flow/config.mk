FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)
export PDK_ROOT ?= /opt/pdk
KIT_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = sar_cal
export PLATFORM = sky130hd

# SOURCES
export VERILOG_FILES = $(ROOT_DIR)/rtl/sar_cal.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/sar_cal.sdc
export ABC_AREA = 1

# CORNERS
# The slow view (1.60 V, 100 C) lies beyond the slow end of the readout's
# range. The kit has no fast view above 1.95 V, so the fast corner is the one
# at 1.95 V and -40 C, nearest the 1.98 V top of the range.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.55

# LEGALISATION
# The tie cell breaks npc.2 beside some cells, so every stage that legalises
# keeps a site free on each side of it.
export PRE_DETAIL_PLACE_TCL = $(FLOW_DIR)/tie_padding.tcl
export PRE_CTS_TCL = $(FLOW_DIR)/tie_padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/tie_padding.tcl

# TIMING REPAIR
# The stock repair after the tree would see port delays from before it. The
# hook takes the SDC again with the built tree and repairs from there, and it
# finds the SDC under its own name because SDC_FILE is gone by then.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export CAL_SDC = $(SDC_FILE)
export HOLD_SLACK_MARGIN = 0.2
export SETUP_SLACK_MARGIN = 0.2
export TNS_END_PERCENT = 100

# REPORTS
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
