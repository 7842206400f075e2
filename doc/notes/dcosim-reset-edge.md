# cal_fsm held unknown under d_cosim

In the first plumbing trial of the top bench at tt (cal_fsm in d_cosim with an analog stand-in), trim read code 0 from the start instead of the reset code 4, although rst_n was low from time zero. The calibration itself then ran and applied the right code, so only the reset was wrong.

The cause is that d_cosim's inputs start low in Icarus without any event. A signal that is low from the first instant never gives `negedge rst_n`, so the asynchronous reset never fired and every flip-flop stayed unknown, which the dac_bridge drove as 0 V.

The fix is in the bench, not in the logic. The top bench drives rst_n high for 20 ns and then pulls it low for 30 ns before releasing it, which gives the design a real falling edge. On silicon the reset is a level, and the Icarus directed test already checks that outputs are known during reset.
