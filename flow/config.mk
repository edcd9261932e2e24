# rx_core through the stock flow

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = rx_core
export DESIGN_NICKNAME = rx_core
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(sort $(wildcard $(PROJECT_DIR)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/rx_core.sdc
export RX_CORE_SDC = $(SDC_FILE)

# Time both corners of the kit's Liberty in every session
export CORNERS = slow fast
export LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl

# Keep one free site on each side of every cell. The cells' Metal1 pins sit on the 0.48 um grid of the
# Metal2 tracks, so abutting cells put their access vias on adjacent tracks, which costs Metal2 spacing faults
# in detailed routing and a joint access search over each run of abutting cells.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Clock tree within Liberty's fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Repair after the tree with the SDC read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# Route
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_report.tcl
