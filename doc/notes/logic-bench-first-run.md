# First runs of the logic benches

Two faults of the benches themselves showed up on their first runs, and neither was in cal_fsm.

The calibration bench reported 4 failures out of 5212 cases, all aborts or resets that landed on the live auto-zero of a pair comparison. Its comparator model checked at the falling cmp_clk that az_live was still high, but an abort or a reset drops cmp_clk, az_live and bias_en on the same edge, so the model read az_live already low. The model now looks 1 ns after the falling edge and skips the check once bias_en is low. All 5212 cases then passed.

The reset test counted 36 unknown output bits on the RTL 1 ns into the power-up reset, 9 on each of the four copies, while the gate netlist had none. rst_n started low at time zero, and an RTL flip-flop written with `negedge rst_n` only resets on an edge, so it stayed unknown until the first clock edge. The same effect is described for d_cosim in dcosim-reset-edge.md. The test now leaves rst_n unknown for 1 ns before driving it low, as a pin does at power-up, and checks 5 ns after each reset edge, because the gate netlist's functional models carry a unit delay a cell. Both netlists then gave 0 unknown bits in 40 checks. A scratch copy of the RTL with the reset of trim removed gave 48 unknown bits, so the test does see an unreset register.
