# Port delays are set against the built tree, so read the SDC again before the repair
set ::clock_tree_built 1
read_sdc $::env(BANDSEL_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
