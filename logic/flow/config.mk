# ------------------------------------------------------------------------------
# config.mk    Sequencer settings for the ORFS flow
# ------------------------------------------------------------------------------

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
KIT_LIB  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

export DESIGN_NAME        = sequencer
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(FLOW_DIR)/../sequencer.sv
export SDC_FILE           = $(FLOW_DIR)/constraints.sdc
export SYNTH_HDL_FRONTEND = slang
export NUM_CORES          = 2

# ------------------------------------------------------------------------------
# Timing corners
# ------------------------------------------------------------------------------
# The kit's own Liberty is newer than the platform's copy, and it is the one
# the timing check reads, so repair works on the same tables.

export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES     = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT   = 100

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------

# The stock power grid's TopMetal1 stripes need a core wider than 53.6 um
# (PDN-0185 at 20% utilization), hence the sparse core.
export CORE_UTILIZATION = 10
export PLACE_DENSITY    = 0.60

# Tracks on the cells' grid (0.48 um pitch in x, 0.42 um in y)
export MAKE_TRACKS   = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# ------------------------------------------------------------------------------
# Clock tree
# ------------------------------------------------------------------------------
# Liberty limits every pin to a fanout of 8, clock nets included.

export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ------------------------------------------------------------------------------
# Filler
# ------------------------------------------------------------------------------
# No decap cells: each leaks 0.3 to 0.7 nA at typical, and they would fill
# most of this near-empty core against the rail's quiescent budget.

export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
