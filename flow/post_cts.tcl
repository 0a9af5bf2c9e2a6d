# port budgets move to the tree's mean arrival, so repair only once it is built
set ::clock_tree_built 1
source $::env(TEST_LOGIC_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
