# Timing repair after the clock tree

set ::clock_tree_built 1
source $::env(CADRUNG_SDC)
source $::env(CADRUNG_ROOT)/flow/pad_tie.tcl

# Repair on propagated clocks, then legalise
estimate_parasitics -placement
repair_timing_helper
detailed_placement
