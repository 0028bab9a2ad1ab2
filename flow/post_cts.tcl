# Repair after the tree against our own SDC, read again with the tree built so that its
# clocks are propagated. Its port loads need the parasitics estimated afresh.
set ::clock_tree_built 1
source $::env(REG_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
