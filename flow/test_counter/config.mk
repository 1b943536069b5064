# ==============================================================================
# config.mk : ORFS design configuration of the test counter
# ==============================================================================

FLOW_DESIGN_DIR := $(patsubst %/,%,$(dir $(realpath $(lastword $(MAKEFILE_LIST)))))
PROJECT_ROOT    := $(realpath $(FLOW_DESIGN_DIR)/../..)

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

export DESIGN_NAME        = test_counter
export DESIGN_NICKNAME    = test_counter
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/test_counter.sv
export SDC_FILE           = $(FLOW_DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

# Both corners are repaired, not just the typical one that LIB_FILES names.
export CORNERS            = slow fast
export HOLD_SLACK_MARGIN  = 0.1

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------

export CORE_UTILIZATION   = 20
export PLACE_DENSITY      = 0.60
export MAKE_TRACKS        = $(FLOW_DESIGN_DIR)/make_tracks.tcl

# ------------------------------------------------------------------------------
# Clock tree
# ------------------------------------------------------------------------------

# The Liberty fanout limit of 8 binds the tree's leaves as well.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# ------------------------------------------------------------------------------
# Routing and fill
# ------------------------------------------------------------------------------

export FASTROUTE_TCL      = $(FLOW_DESIGN_DIR)/fastroute.tcl

# Decap cells are left out because the fill step comes after detailed
# routing, where they break the routed result.
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
