# Re-read the constraints on the built tree, then repair against them
set ::clock_tree_built 1
read_sdc $::env(BETAPIPE_SDC)
repair_timing_helper
detailed_placement
