# ------------------------------------------------------------------------------
# post_cts.tcl : port delays on the built tree, then timing repair
# ------------------------------------------------------------------------------

set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)

repair_timing_helper
detailed_placement
