# =============================================================================
# config.mk : OpenROAD flow settings of ltia_trim
# =============================================================================

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)

# -----------------------------------------------------------------------------
# Design
# -----------------------------------------------------------------------------

export DESIGN_NAME        = ltia_trim
export DESIGN_NICKNAME    = ltia_trim
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(ROOT_DIR)/rtl/ltia_trim.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# -----------------------------------------------------------------------------
# Corners
# -----------------------------------------------------------------------------

# Both corners are loaded in every step, so repair sees the slow setup and the
# fast hold paths at once.
export CORNERS            = slow fast
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# -----------------------------------------------------------------------------
# Floorplan
# -----------------------------------------------------------------------------

# The stock power ring needs a core of 100 um or more, 20 um inside the die,
# whatever the cell count.
export DIE_AREA           = 0 0 140 140
export CORE_AREA          = 20 20 120 120
export PLACE_DENSITY      = 0.50

export MAKE_TRACKS        = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL      = $(FLOW_DIR)/fastroute.tcl

# -----------------------------------------------------------------------------
# Clock tree
# -----------------------------------------------------------------------------

# Liberty allows a fanout of 8, which the tree's leaves must keep too.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# -----------------------------------------------------------------------------
# Route and finish
# -----------------------------------------------------------------------------

# The platform's decap cells are left out of the fill, as the tool notes on
# this kit ask.
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED            = 42

export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
