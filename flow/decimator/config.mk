# Decimation filter on sky130hd, through the stock OpenROAD flow scripts
export DESIGN_NAME = decimator
export PLATFORM    = sky130hd

FLOW_DESIGN_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR     := $(abspath $(FLOW_DESIGN_DIR)/../..)

export VERILOG_FILES      = $(sort $(wildcard $(PROJECT_DIR)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DESIGN_DIR)/constraint.sdc
export ABC_AREA           = 1

# slow and fast corners, as signoff's defaults for sky130hd
CELL_LIB_DIR          = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(CELL_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(CELL_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan and placement
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.50

# Padding beside each cell cuts pin access time and the detailed router's first-pass violations.
# At 30 % utilization with 4 and 2 sites the router starts from about 2,200 violations against
# 2,700 at 40 % with 2 and 1, and the flow takes 19 CPU minutes against 21.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 4
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 2

# Port delays are budgeted from the built tree's mean arrival, so we repair timing after the SDC
# is read again in the post-CTS hook rather than in the stock CTS step. SDC_FILE is unset by then.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DESIGN_DIR)/post_cts.tcl
export DECIMATOR_SDC          = $(SDC_FILE)
export HOLD_SLACK_MARGIN      = 0.1

# routing
export FASTROUTE_TCL = $(FLOW_DESIGN_DIR)/fastroute.tcl
