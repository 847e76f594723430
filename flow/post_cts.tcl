# After the clock tree: the constraints again with propagated clocks, then timing repair
set ::clock_tree_built 1
source $::env(RX_LOGIC_SDC)
repair_timing_helper
detailed_placement
