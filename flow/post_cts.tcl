# Timing repair against the built tree

# Read the constraints again, so that the port budgets count from the tree's mean arrival
set ::clock_tree_built 1
source $::env(BLUME_SDC)

# Repair setup and hold at both corners
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
