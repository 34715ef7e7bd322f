# the sdc is read again on the built tree, so the port delays take their reference pin
set ::clock_tree_built 1
read_sdc $::env(GON_MOD_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
