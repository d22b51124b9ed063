# SDC_FILE is erased before this stage, so the path comes as HOMIR_SDC.
set ::clock_tree_built 1
read_sdc $::env(HOMIR_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement

repair_timing_helper

detailed_placement
check_placement -verbose
estimate_parasitics -placement
