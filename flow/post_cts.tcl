# Port delays count from the registers' mean clock arrival, which only exists once the tree is
# built, so the SDC is read again before timing repair.
set ::clock_tree_built 1
source $::env(JAVAL_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
