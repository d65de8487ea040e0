# SDC_FILE is gone by this stage, so the SDC comes in under a name of its own.
set ::clock_tree_built 1
source $::env(LNA_CTRL_SDC)
repair_timing_helper
detailed_placement
