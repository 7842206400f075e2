* arbringswitch analog top

.subckt arbringswitch ant tx rx tx_en trim0 trim1 trim2 bias_en cmp_clk tone_chk az_live cmp_out vdd vss

* rf path
xring ant tx na nb vss tx_ring
xrx ant rx r1 r2 vss rx_branch
xcore na nb r1 r2 gate t0 t1 t2 vss sw_core

* control
xdrv tx_en trim0 trim1 trim2 gate t0 t1 t2 vdd vss gate_driver
xsense rx tx bias_en cmp_clk tone_chk az_live cmp_out vdd vss cal_sense

* wire loads between blocks (estimates)
* The RF taps to cal_sense are short, so we put 5 fF on each. The core's straps, buses, gate
* line and trim lines are in its extraction, so na, nb, r1 and r2 get nothing here and the
* driver outputs only their short run to the core's edge.
cant ant vss 5f
ctx tx vss 5f
crx rx vss 5f
cgate gate vss 5f
ct0 t0 vss 5f
ct1 t1 vss 5f
ct2 t2 vss 5f
cbias bias_en vss 2f
cclk cmp_clk vss 2f
cchk tone_chk vss 2f
clive az_live vss 2f
ccmp cmp_out vss 2f

.ends arbringswitch
