# TIMING REPAIR ON THE BUILT TREE
set ::clock_tree_built 1
source $::env(GUEVO_SDC)
repair_timing_helper

source $::env(GUEVO_ROOT)/flow/padding.tcl
detailed_placement
check_placement -verbose
