# ZEBIN control logic: ORFS design configuration
# Read by the kit's stock OpenROAD flow through flow/flow.sh, which sets DESIGN_CONFIG to this file.

# name the design
export DESIGN_NAME     = zebin_ctrl
export DESIGN_NICKNAME = zebin_ctrl
export PLATFORM        = ihp-sg13g2

ZEBIN_FLOW_DIR := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))
ZEBIN_ROOT     := $(abspath $(ZEBIN_FLOW_DIR)/../..)

# read the RTL with slang, as the lint does
export VERILOG_FILES      = $(ZEBIN_ROOT)/rtl/zebin_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(ZEBIN_FLOW_DIR)/constraint.sdc

# repair at both Liberty corners
# The stock flow repairs one corner unless CORNERS names both; the platform gives the two lists.
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# size a small core
# About 120 cells; the 17.5 um margin holds the platform's supply ring.
export CORE_UTILIZATION = 25
export PLACE_DENSITY    = 0.60

# keep the clock tree inside Liberty's fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# put the tracks on the cells' grid
# The platform's tracks miss it; 0.48 x 0.42 um on Metal1 to Metal5 routes in a third of the time.
export MAKE_TRACKS   = $(ZEBIN_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(ZEBIN_FLOW_DIR)/fastroute.tcl

# fill without decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
