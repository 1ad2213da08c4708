# constraints again with the tree built, then the repair that cts skipped
set ::clock_tree_built 1
source $::env(COLUMN_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
