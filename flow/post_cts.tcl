# Timing repair after the clock tree

# read the constraints again on the built tree
set ::clock_tree_built 1
read_sdc $::env(SAPFLAT_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
