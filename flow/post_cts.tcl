# Repair after the clock tree

# Reload the constraints against the built tree
set ::clock_tree_built 1
source $::env(CONTROLLER_SDC)
estimate_parasitics -placement

# Repair setup and hold at both corners
repair_timing_helper
detailed_placement
check_placement -verbose
