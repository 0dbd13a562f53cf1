# Repair timing on the built tree
set ::clock_tree_built 1
source $::env(TCTL_SDC)
repair_timing_helper

# Legalise the repaired placement
detailed_placement
check_placement -verbose
