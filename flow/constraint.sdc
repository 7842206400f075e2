current_design cal_fsm

# 10 MHz calibration clock
set period 100.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.5 [get_clocks clk]
set_clock_transition 0.5 [get_clocks clk]

# Inputs come from the comparator's SR latch and the radio's control lines, and
# cmp_out, cal_start and tx_en are synchronised inside, so a fifth of the period
# is a generous budget.
set inputs [list rst_n cal_start tx_en cmp_out]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports $inputs]
set_input_delay 20.0 -clock clk [get_ports $inputs]

# Outputs drive the trim-bit buffers, the bias enable and the comparator's
# switches, about 20 fF each with wiring.
set_load 0.02 [all_outputs]
set_output_delay 20.0 -clock clk [all_outputs]
