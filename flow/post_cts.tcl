# Timing repair with the tree built
set ::clock_tree_built 1
source $::env(TOMTICK_SDC)

# The SDC's loads came after the last estimate, so it is made again.
estimate_parasitics -placement
repair_timing_helper
detailed_placement
