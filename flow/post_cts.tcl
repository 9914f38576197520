# ------------------------------------------------------------------------------
# post_cts.tcl    timing repair once the clock tree is built
# ------------------------------------------------------------------------------
# The SDC is read again here so that its port delays count from the built
# tree, and only then is timing repaired.
set ::clock_tree_built 1
source $::env(CAYLOCK_SDC)
estimate_parasitics -placement

repair_timing_helper

set_placement_padding -global \
  -left $::env(CELL_PAD_IN_SITES_DETAIL_PLACEMENT) \
  -right $::env(CELL_PAD_IN_SITES_DETAIL_PLACEMENT)
detailed_placement
check_placement -verbose
estimate_parasitics -placement
