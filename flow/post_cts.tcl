# timing repair on the built tree

# Reload the constraints so that the port delays and derates see the tree
set ::clock_tree_built 1
source $::env(SEROM_SDC)

# Repair setup and hold at both corners, then legalise
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
