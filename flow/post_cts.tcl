# ports are timed against the built tree, so the constraints are read again before the repair
set ::clock_tree_built 1
source $::env(LWB_SDC)
repair_timing_helper
detailed_placement
