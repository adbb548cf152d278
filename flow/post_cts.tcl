# Port delays follow the built tree, so the SDC is read again before the hold and setup repair.
set ::clock_tree_built 1
source $::env(CHOP_SEQ_SDC)
repair_timing_helper
detailed_placement
