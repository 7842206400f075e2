# cal_fsm power over the replayed calibration, at the tt Liberty
read_liberty $::env(POWER_LIBERTY)
read_verilog $::env(POWER_NETLIST)
link_design cal_fsm
read_sdc $::env(POWER_SDC)
read_vcd -scope power_tb/dut $::env(POWER_VCD)
report_activity_annotation
report_power -digits 6
