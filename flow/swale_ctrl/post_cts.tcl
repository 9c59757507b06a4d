# ------------------------------------------------------------------------------
# post_cts.tcl  timing repair once the clock tree is built
# ------------------------------------------------------------------------------
# Stands in for the flow's own repair after clock tree synthesis, so that the
# constraints are read again with the tree in place.

set ::clock_tree_built 1
source $::env(CTRL_SDC_FILE)

repair_timing_helper
detailed_placement
check_placement -verbose
