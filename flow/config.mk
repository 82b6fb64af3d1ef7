# ----------------------------------------------------------------------------
# config.mk    Slot sequencer design for the stock ORFS flow
# ----------------------------------------------------------------------------

export DESIGN_NAME        = slot_seq
export DESIGN_NICKNAME    = slot_seq
export PLATFORM           = ihp-sg13g2

HUNVOX_FLOW              := $(abspath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES      = $(HUNVOX_FLOW)/../rtl/slot_seq.sv
export SDC_FILE           = $(HUNVOX_FLOW)/slot_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

# Liberty lists come from the platform
export CORNERS            = slow fast
export HOLD_SLACK_MARGIN  = 0.1

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

# The platform's power ring needs a core of 100 um or more with 20 um around it.
export DIE_AREA           = 0 0 140 140
export CORE_AREA          = 20 20 120 120
export PLACE_DENSITY      = 0.65
export MAKE_TRACKS        = $(HUNVOX_FLOW)/make_tracks.tcl

# ----------------------------------------------------------------------------
# Clock tree
# ----------------------------------------------------------------------------

# Liberty's fanout limit of 8 holds on the clock net too
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# ----------------------------------------------------------------------------
# Route and fill
# ----------------------------------------------------------------------------

export FASTROUTE_TCL      = $(HUNVOX_FLOW)/fastroute.tcl

# decap cells break the kit's rule M1.b
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL           = 1
