# ------------------------------------------------------------------------------
# config.mk : OpenROAD flow settings for the wake-up sequencer
# ------------------------------------------------------------------------------

SEQUENCER_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT  := $(abspath $(SEQUENCER_DIR)/../..)
KIT_LIBERTY   := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# ==============================================================================
# Design
# ==============================================================================

export DESIGN_NAME        = wake_sequencer
export DESIGN_NICKNAME    = sequencer
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/wake_sequencer.sv $(PROJECT_ROOT)/rtl/wake_control.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(SEQUENCER_DIR)/constraint.sdc

# SDC_FILE is unset once the tree is built, so the post-tree hook reads it
# under this name.
export SEQUENCER_SDC      = $(SEQUENCER_DIR)/constraint.sdc

# ==============================================================================
# Liberty, slow and fast corners of the kit
# ==============================================================================

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIBERTY)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIBERTY)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES  = $(KIT_LIBERTY)/sg13g2_stdcell_typ_1p20V_25C.lib

# Synthesis at the slow corner
export LIB_FILES      = $(SLOW_LIB_FILES)

# ==============================================================================
# Floorplan and placement
# ==============================================================================

# The platform's grid places TopMetal1 and TopMetal2 straps 13.6 um into the
# core and needs a core about 54 um wide and tall, so the utilisation is low.
export CORE_UTILIZATION  = 20
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY     = 0.65

# The platform's tracks miss the cell grid, so Metal1 to Metal5 get tracks on
# the site pitch (0.48 um) and a ninth of the row height (0.42 um).
export MAKE_TRACKS = $(SEQUENCER_DIR)/make_tracks.tcl

# ==============================================================================
# Clock tree and timing repair
# ==============================================================================

# The Liberty fanout limit of 8 holds on the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The port delays follow the built tree, so timing is repaired after the SDC
# has been read again in the post-tree hook.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(SEQUENCER_DIR)/post_cts.tcl

# The flow repairs both corners in one session and the bench judges one
# corner at a time, so hold is repaired with some margin.
export HOLD_SLACK_MARGIN      = 0.1

# ==============================================================================
# Routing and fill
# ==============================================================================

export FASTROUTE_TCL = $(SEQUENCER_DIR)/fastroute.tcl
export OR_SEED       = 1

# Decap cells are left out of the fill.
export FILL_CELLS           = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(SEQUENCER_DIR)/pre_route.tcl
