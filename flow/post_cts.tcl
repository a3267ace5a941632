# the stock repair after the tree runs with ideal port budgets, so it is done here on the built tree
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
