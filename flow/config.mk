# ----------------------------------------------------------------------
# config.mk  stock-flow setup of chuq_ctrl on ihp-sg13g2
# ----------------------------------------------------------------------

CHUQ_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
CHUQ_ROOT := $(abspath $(CHUQ_FLOW)/..)

# ======================================================================
# Design
# ======================================================================

export DESIGN_NAME     = chuq_ctrl
export DESIGN_NICKNAME = chuq_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(CHUQ_ROOT)/rtl/chuq_ctrl.sv
export SDC_FILE      = $(CHUQ_FLOW)/constraint.sdc

# ======================================================================
# Corners
# ======================================================================
# The cells run on VTEST (1.08 to 1.32 V, -20 to 85 C), which the kit's
# slow and fast Liberty bound, so the flow repairs both at once.

export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# ======================================================================
# Floorplan and place
# ======================================================================

# The stock grid needs a core over 54 um wide for its TopMetal1 straps,
# so the fourteen cells sit in a fixed, mostly empty core.
export DIE_AREA      = 0 0 100 100
export CORE_AREA     = 20 20 80 80
export PLACE_DENSITY = 0.60

# Plain fillers only, as signoff's closing notes advise for this kit.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# ======================================================================
# Route
# ======================================================================
# The platform's tracks miss the cell grid. These match it, with the
# layer adjustment that signoff's closing notes give.

export MAKE_TRACKS   = $(CHUQ_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(CHUQ_FLOW)/fastroute.tcl
