# Sign-off timing of the routed cal_fsm at one corner, 5 percent derate
read_liberty $::env(STA_LIBERTY)
read_verilog $::env(STA_RESULTS)/6_final.v
link_design cal_fsm
read_spef $::env(STA_RESULTS)/6_final.spef
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
check_setup -verbose -unconstrained_endpoints
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
