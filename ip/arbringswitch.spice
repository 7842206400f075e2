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
* The RF taps to cal_sense and the ring-to-core straps are short, so we put 5 fF on each.
* The gate net runs to all four ring units and both rx shunts, about 300 um of metal.
cant ant vss 5f
ctx tx vss 5f
crx rx vss 5f
cna na vss 5f
cnb nb vss 5f
cr1 r1 vss 5f
cr2 r2 vss 5f
cgate gate vss 20f
ct0 t0 vss 10f
ct1 t1 vss 10f
ct2 t2 vss 10f
cbias bias_en vss 2f
cclk cmp_clk vss 2f
cchk tone_chk vss 2f
clive az_live vss 2f
ccmp cmp_out vss 2f

.ends arbringswitch
