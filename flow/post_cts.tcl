# After the clock tree (SKIP_CTS_REPAIR_TIMING = 1): the SDC again, now that at_mean_arrival can
# find the tree, then the stock timing repair and legalisation that cts.tcl would have run.
set ::clock_tree_built 1
source $::env(GOASC_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
