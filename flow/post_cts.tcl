# SDC_FILE is unset in this step, so the SDC comes under a name of our own
set ::clock_tree_built 1
source $::env(LEAPS_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
