# timing repair with the built tree
set ::clock_tree_built 1
source $::env(CAL_FSM_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement
repair_timing_helper

source $::env(PROJECT_FLOW_DIR)/pad_conb.tcl
detailed_placement
check_placement -verbose
