# Repair timing on the built clock tree
set ::clock_tree_built 1
source $::env(ARRAN_SDC)
repair_timing_helper
detailed_placement
