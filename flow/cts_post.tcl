# Clock tree hook

# Read the constraints again with the tree built
set ::clock_tree_built 1
read_sdc $::env(RAISTEP_SDC)

# Repair setup and hold on the propagated clocks
repair_timing_helper
detailed_placement
check_placement -verbose
