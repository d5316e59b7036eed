# Timing repair after the clock tree

# Mark the tree built
set ::clock_tree_built 1

# Read the constraints again, so that port budgets count from the tree
source $::env(PLL_SDC)

# Repair and legalise
repair_timing_helper
detailed_placement
check_placement -verbose
