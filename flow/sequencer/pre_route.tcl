# ------------------------------------------------------------------------------
# pre_route.tcl : fill cells ahead of detailed routing
# ------------------------------------------------------------------------------

# The stock flow fills after routing. Filled first, the router's own check
# covers the fill cells as well.
filler_placement $::env(FILL_CELLS)
check_placement
