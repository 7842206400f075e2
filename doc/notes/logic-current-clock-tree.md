# Logic current without the clock tree

The top bench takes the logic's current from report_power on the synthesized netlist, which has no clock tree and no wiring. On the recorded tt calibration (codes 2 to 4, code 3 applied, window of 4.10 us) it reads 20.7 uW, or 11.50 uA at 1.8 V. The routed block of the stock flow, replayed with the same inputs (its own VCD, since its cell and net names differ) and read with its SPEF, drew 44.7 uW, or 24.8 uA. Its clock tree of five clkbuf_16 alone took 17.2 uW, more than the flip-flops' own clock energy. The same VCD of the synthesized netlist annotates only 354 of the routed block's 1889 pins, so that comparison says little (55.3 uW, most pins at the default activity).

The tree feeds 37 flip-flops at 10 MHz, so we limited the flow's clock buffers to clkbuf_2 and clkbuf_4 (CTS_BUF_LIST in flow/config.mk). The tree then has six clkbuf_4, takes 10.4 uW, and the routed block draws 37.9 uW, or 21.0 uA, with the slacks almost unchanged (setup 77.07 ns, hold 0.231 ns, both derated and worst of slow and fast).

The top bench still reads the synthesized netlist, because benches share no results and the flow is not run 20 times. Its cal_idd_ua of 60.06 uA at tt is therefore about 9.5 uA short of what the routed logic would add, which gives about 69.6 uA against the specification's 100 uA. These figures come from `bash flow/run.sh build/logic-flow-cts` and sta with benches/top/power.tcl plus the routed SPEF, on 2026-12-23, on the circuits of commit 04f5648 with the CTS_BUF_LIST change.
