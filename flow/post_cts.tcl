# port budgets count from the built tree, so the constraints are read again
# before the timing repair that the flow itself skips after the tree
set ::clock_tree_built 1
source $::env(RAJTIK_SDC)

repair_timing_helper

detailed_placement
check_placement -verbose
