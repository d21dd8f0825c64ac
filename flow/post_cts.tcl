# port budgets move to the tree's mean arrival, then hold and setup are repaired
set ::clock_tree_built 1
source $::env(RUBIS_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
