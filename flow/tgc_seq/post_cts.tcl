# port delays move to the built tree, then setup and hold repair at both corners
set ::clock_tree_built 1
source $::env(TGC_SEQ_SDC)
estimate_parasitics -placement
repair_timing_helper

source $::env(TGC_SEQ_PADDING)
detailed_placement
check_placement -verbose
estimate_parasitics -placement
report_worst_slack -max
report_worst_slack -min
