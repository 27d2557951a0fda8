# the flow's own repair after the tree is skipped, so that the constraints are read
# again with the tree in place before timing is repaired
set ::clock_tree_built 1
source $::env(BOD_DEBOUNCE_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
