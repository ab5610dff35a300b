# Timing repair on the built tree

# Read the SDC again to propagate the clocks through the tree
set ::clock_tree_built 1
source $::env(CAL_SDC_FILE)

repair_timing_helper

# Legalise the repair buffers
detailed_placement
check_placement -verbose
