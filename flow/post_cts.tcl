# Port delays count from the mean clock arrival once the tree exists, so the
# constraints are read again before timing repair
set ::clock_tree_built 1
source $::env(AGREF_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
