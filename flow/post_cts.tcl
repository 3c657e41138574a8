# Constraints again with the tree built, then the timing repair that CTS skipped
set ::clock_tree_built 1
read_sdc $::env(TDC_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
