# Timing repair after the clock tree

# Read the constraints again, so the port delays count from the built tree
set ::clock_tree_built 1
source $::env(LNA_CTRL_SDC)
set_propagated_clock [all_clocks]

# Repair and legalise
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
