* shunt gate driver and trim buffers

.subckt gate_driver tx_en trim0 trim1 trim2 gate t0 t1 t2 vdd vss

* gate chain, four stages at a fan-out near 3
XMp1 g_1 tx_en vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMn1 g_1 tx_en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMp2 g_2 g_1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMn2 g_2 g_1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMp3_1 g_3 g_2 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
XMp3_2 g_3 g_2 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
XMn3_1 g_3 g_2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.29 as=0.29 pd=2.29 ps=2.29
XMn3_2 g_3 g_2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.29 as=0.29 pd=2.29 ps=2.29
* last stage about 70 ohm, small against the 1 kohm of the six gate resistors in parallel
XMp4_1 gate g_3 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
XMp4_2 gate g_3 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
XMp4_3 gate g_3 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
XMp4_4 gate g_3 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
XMp4_5 gate g_3 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
XMp4_6 gate g_3 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
XMn4_1 gate g_3 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.435 as=0.435 pd=3.29 ps=3.29
XMn4_2 gate g_3 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.435 as=0.435 pd=3.29 ps=3.29
XMn4_3 gate g_3 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.435 as=0.435 pd=3.29 ps=3.29
XMn4_4 gate g_3 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.435 as=0.435 pd=3.29 ps=3.29

* trim buffers with a 2 um nfet out. A bit drives up to 320 um of switch gate, and a new code
* has two 100 ns clock cycles to settle, so these stay small.
XMtp0a tb0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMtn0a tb0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMtp0b t0 tb0 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMtn0b t0 tb0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtp1a tb1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMtn1a tb1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMtp1b t1 tb1 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMtn1b t1 tb1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtp2a tb2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMtn2a tb2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMtp2b t2 tb2 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMtn2b t2 tb2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire load estimates inside the driver
* The gate and trim lines across the core come from its extraction (about 47 fF on gate and
* 53 to 63 fF on each trim line), and the analog top carries their run to the core's edge.
Cw_g_1 g_1 vss 2f
Cw_g_2 g_2 vss 3f
Cw_g_3 g_3 vss 5f
Cw_tb0 tb0 vss 2f
Cw_tb1 tb1 vss 2f
Cw_tb2 tb2 vss 2f
.ends gate_driver
