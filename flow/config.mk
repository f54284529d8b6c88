# ============================================================================
# config.mk  OpenROAD flow settings of the wake-up sequencer
# ============================================================================

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------
export DESIGN_NAME        = wakeup_sequencer
export DESIGN_NICKNAME    = wakeup_sequencer
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = rtl/wakeup_sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = flow/constraint.sdc

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------
# The platform grid's TopMetal stripes need a core about 55 um wide. The core
# edges sit on the grid of 0.48 um sites and 3.78 um rows, with the rings'
# 17.5 um margin around it.
export DIE_AREA      = 0 0 96.0 98.28
export CORE_AREA     = 17.76 18.9 78.24 79.38
export PLACE_DENSITY = 0.6
export MAKE_TRACKS   = flow/make_tracks.tcl

# ----------------------------------------------------------------------------
# Clock tree
# ----------------------------------------------------------------------------
# The kit's fanout limit of 8 binds the tree too, at the leaves and at the root.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing repair after the tree runs in the hook, which reads the SDC again
# with ::clock_tree_built set, so that it repairs against the constraints of
# the final timing. SDC_FILE is unset by that stage, hence a name of its own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = flow/post_cts.tcl
export SEQUENCER_SDC          = flow/constraint.sdc

# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------
export FASTROUTE_TCL = flow/fastroute.tcl

# The rows take plain fillers only, since the platform's decap cells, drawn
# in after detailed routing, can break its clean result.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
