# Hold slack at the fast corner

With HOLD_SLACK_MARGIN at 0.1 ns the routed block met hold at the fast corner (ff_n40C_1v95) by only 0.057 ns once flow/sta.tcl applied the 5 percent derate. The flow's own report gave 0.09 ns without derate. The worst path runs from the comparator's second synchroniser flip-flop through three cells into kept[0], and the 0.5 ns clock uncertainty of the SDC counts against hold as well.

We raised the margin to 0.3 ns, so the repair after the clock tree adds hold buffers with room for the derate. The next run gave a derated hold slack of 0.226 ns at fast and 1.635 ns at slow, and setup slack stayed above 77 ns at both corners.
