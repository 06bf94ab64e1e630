# After the clock tree: port budgets against the tree's mean arrival, then the timing
# repair that SKIP_CTS_REPAIR_TIMING = 1 left out (signoff help closing).
set ::clock_tree_built 1
source $::env(LM_TRIM_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
