# The stock repair after the tree, with the SDC read again once the tree is built
set ::clock_tree_built 1
source $::env(KREVAN_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
