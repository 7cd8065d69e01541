# after the tree: the SDC again with propagated clocks, then setup and hold repair at both
# corners and legalisation
set ::clock_tree_built 1
source $::env(CB_LOGIC_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
