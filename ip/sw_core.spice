* switch core: ring shunts with trim banks, rx shunts, gate resistors

.subckt sw_core na nb r1 r2 gate t0 t1 t2 vss

* Shunts and trim switches are written one finger an instance, as the extraction will list them.
* The kit gives every instance one fixed body network, so a single nf=20 device would carry
* about 20 times the off-state substrate loss of its 20 separate fingers.

* Wire loads are estimates until the core is drawn. A unit strap is 10 um of stacked m4/m5,
* about 0.15 ohm and 15 fF, and its ground return to the pad ring 0.1 ohm. Every ohm in series
* with a ring node costs about 0.2 dB of transmit loss, so the straps stay short and wide.

* ring unit 1 at na
Rstrap1 na d1 0.15
Cstrap1 d1 vss 15f
Rreturn1 s1 vss 0.1
* 400 um gives 2.0 ohm on, so two units make the 1 ohm node
XMshunt1_1 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMshunt1_2 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMshunt1_3 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMshunt1_4 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMshunt1_5 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMshunt1_6 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMshunt1_7 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMshunt1_8 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMshunt1_9 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMshunt1_10 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMshunt1_11 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMshunt1_12 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMshunt1_13 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMshunt1_14 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMshunt1_15 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMshunt1_16 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMshunt1_17 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMshunt1_18 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMshunt1_19 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMshunt1_20 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
* 7 kohm against 0.6 pF of gate keeps the gate AC-floating when off, tau 4 ns
XRgate1 gate g1 vss sky130_fd_pr__res_high_po w=0.69 l=14
Cgate1 g1 vss 3f
* trim bank 70/140/280 fF, switches scaled with the MIM so off C stays about a quarter of it
XCtrim1_0 d1 m1_0 sky130_fd_pr__cap_mim_m3_1 w=5.77 l=5.77
XMtrim1_0_1 m1_0 t0 vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
XCtrim1_1 d1 m1_1 sky130_fd_pr__cap_mim_m3_1 w=8.22 l=8.22
XMtrim1_1_1 m1_1 t1 vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMtrim1_1_2 m1_1 t1 vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
XCtrim1_2 d1 m1_2 sky130_fd_pr__cap_mim_m3_1 w=11.68 l=11.68
XMtrim1_2_1 m1_2 t2 vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMtrim1_2_2 m1_2 t2 vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMtrim1_2_3 m1_2 t2 vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMtrim1_2_4 m1_2 t2 vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29

* ring unit 2 at na
Rstrap2 na d2 0.15
Cstrap2 d2 vss 15f
Rreturn2 s2 vss 0.1
XMshunt2_1 d2 g2 s2 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMshunt2_2 d2 g2 s2 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMshunt2_3 d2 g2 s2 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMshunt2_4 d2 g2 s2 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMshunt2_5 d2 g2 s2 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMshunt2_6 d2 g2 s2 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMshunt2_7 d2 g2 s2 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMshunt2_8 d2 g2 s2 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMshunt2_9 d2 g2 s2 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMshunt2_10 d2 g2 s2 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMshunt2_11 d2 g2 s2 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMshunt2_12 d2 g2 s2 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMshunt2_13 d2 g2 s2 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMshunt2_14 d2 g2 s2 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMshunt2_15 d2 g2 s2 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMshunt2_16 d2 g2 s2 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMshunt2_17 d2 g2 s2 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMshunt2_18 d2 g2 s2 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMshunt2_19 d2 g2 s2 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMshunt2_20 d2 g2 s2 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
XRgate2 gate g2 vss sky130_fd_pr__res_high_po w=0.69 l=14
Cgate2 g2 vss 3f
XCtrim2_0 d2 m2_0 sky130_fd_pr__cap_mim_m3_1 w=5.77 l=5.77
XMtrim2_0_1 m2_0 t0 vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
XCtrim2_1 d2 m2_1 sky130_fd_pr__cap_mim_m3_1 w=8.22 l=8.22
XMtrim2_1_1 m2_1 t1 vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMtrim2_1_2 m2_1 t1 vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
XCtrim2_2 d2 m2_2 sky130_fd_pr__cap_mim_m3_1 w=11.68 l=11.68
XMtrim2_2_1 m2_2 t2 vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMtrim2_2_2 m2_2 t2 vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMtrim2_2_3 m2_2 t2 vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMtrim2_2_4 m2_2 t2 vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29

* ring unit 3 at nb
Rstrap3 nb d3 0.15
Cstrap3 d3 vss 15f
Rreturn3 s3 vss 0.1
XMshunt3_1 d3 g3 s3 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMshunt3_2 d3 g3 s3 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMshunt3_3 d3 g3 s3 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMshunt3_4 d3 g3 s3 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMshunt3_5 d3 g3 s3 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMshunt3_6 d3 g3 s3 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMshunt3_7 d3 g3 s3 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMshunt3_8 d3 g3 s3 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMshunt3_9 d3 g3 s3 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMshunt3_10 d3 g3 s3 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMshunt3_11 d3 g3 s3 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMshunt3_12 d3 g3 s3 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMshunt3_13 d3 g3 s3 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMshunt3_14 d3 g3 s3 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMshunt3_15 d3 g3 s3 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMshunt3_16 d3 g3 s3 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMshunt3_17 d3 g3 s3 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMshunt3_18 d3 g3 s3 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMshunt3_19 d3 g3 s3 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMshunt3_20 d3 g3 s3 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
XRgate3 gate g3 vss sky130_fd_pr__res_high_po w=0.69 l=14
Cgate3 g3 vss 3f
XCtrim3_0 d3 m3_0 sky130_fd_pr__cap_mim_m3_1 w=5.77 l=5.77
XMtrim3_0_1 m3_0 t0 vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
XCtrim3_1 d3 m3_1 sky130_fd_pr__cap_mim_m3_1 w=8.22 l=8.22
XMtrim3_1_1 m3_1 t1 vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMtrim3_1_2 m3_1 t1 vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
XCtrim3_2 d3 m3_2 sky130_fd_pr__cap_mim_m3_1 w=11.68 l=11.68
XMtrim3_2_1 m3_2 t2 vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMtrim3_2_2 m3_2 t2 vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMtrim3_2_3 m3_2 t2 vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMtrim3_2_4 m3_2 t2 vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29

* ring unit 4 at nb
Rstrap4 nb d4 0.15
Cstrap4 d4 vss 15f
Rreturn4 s4 vss 0.1
XMshunt4_1 d4 g4 s4 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMshunt4_2 d4 g4 s4 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMshunt4_3 d4 g4 s4 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMshunt4_4 d4 g4 s4 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMshunt4_5 d4 g4 s4 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMshunt4_6 d4 g4 s4 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMshunt4_7 d4 g4 s4 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMshunt4_8 d4 g4 s4 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMshunt4_9 d4 g4 s4 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMshunt4_10 d4 g4 s4 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMshunt4_11 d4 g4 s4 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMshunt4_12 d4 g4 s4 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMshunt4_13 d4 g4 s4 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMshunt4_14 d4 g4 s4 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMshunt4_15 d4 g4 s4 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMshunt4_16 d4 g4 s4 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMshunt4_17 d4 g4 s4 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMshunt4_18 d4 g4 s4 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMshunt4_19 d4 g4 s4 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMshunt4_20 d4 g4 s4 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
XRgate4 gate g4 vss sky130_fd_pr__res_high_po w=0.69 l=14
Cgate4 g4 vss 3f
XCtrim4_0 d4 m4_0 sky130_fd_pr__cap_mim_m3_1 w=5.77 l=5.77
XMtrim4_0_1 m4_0 t0 vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
XCtrim4_1 d4 m4_1 sky130_fd_pr__cap_mim_m3_1 w=8.22 l=8.22
XMtrim4_1_1 m4_1 t1 vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMtrim4_1_2 m4_1 t1 vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
XCtrim4_2 d4 m4_2 sky130_fd_pr__cap_mim_m3_1 w=11.68 l=11.68
XMtrim4_2_1 m4_2 t2 vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMtrim4_2_2 m4_2 t2 vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMtrim4_2_3 m4_2 t2 vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMtrim4_2_4 m4_2 t2 vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29

* rx shunt 1 at r1, 720 um for 1.1 ohm
Rstrap5 r1 d5 0.1
Cstrap5 d5 vss 20f
Rreturn5 s5 vss 0.05
XMshunt5_1 d5 g5 s5 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMshunt5_2 d5 g5 s5 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMshunt5_3 d5 g5 s5 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMshunt5_4 d5 g5 s5 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMshunt5_5 d5 g5 s5 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMshunt5_6 d5 g5 s5 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMshunt5_7 d5 g5 s5 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMshunt5_8 d5 g5 s5 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMshunt5_9 d5 g5 s5 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMshunt5_10 d5 g5 s5 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMshunt5_11 d5 g5 s5 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMshunt5_12 d5 g5 s5 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMshunt5_13 d5 g5 s5 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMshunt5_14 d5 g5 s5 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMshunt5_15 d5 g5 s5 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMshunt5_16 d5 g5 s5 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMshunt5_17 d5 g5 s5 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMshunt5_18 d5 g5 s5 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMshunt5_19 d5 g5 s5 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMshunt5_20 d5 g5 s5 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMshunt5_21 d5 g5 s5 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMshunt5_22 d5 g5 s5 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMshunt5_23 d5 g5 s5 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMshunt5_24 d5 g5 s5 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMshunt5_25 d5 g5 s5 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMshunt5_26 d5 g5 s5 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMshunt5_27 d5 g5 s5 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMshunt5_28 d5 g5 s5 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMshunt5_29 d5 g5 s5 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMshunt5_30 d5 g5 s5 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMshunt5_31 d5 g5 s5 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMshunt5_32 d5 g5 s5 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMshunt5_33 d5 g5 s5 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMshunt5_34 d5 g5 s5 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMshunt5_35 d5 g5 s5 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
XMshunt5_36 d5 g5 s5 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=20.29 ps=20.29
* 5 kohm, the low end of the range, because the gate C is 1.8 times a unit's
XRgate5 gate g5 vss sky130_fd_pr__res_high_po w=0.69 l=10
Cgate5 g5 vss 3f

* rx shunt 2 at r2, 50 um for about 16 ohm, which only adds transmit-mode isolation
Rstrap6 r2 d6 0.3
Cstrap6 d6 vss 5f
XMshunt6_1 d6 g6 vss vss sky130_fd_pr__nfet_01v8 w=25 l=0.15 ad=3.625 as=3.625 pd=25.29 ps=25.29
XMshunt6_2 d6 g6 vss vss sky130_fd_pr__nfet_01v8 w=25 l=0.15 ad=3.625 as=3.625 pd=25.29 ps=25.29
XRgate6 gate g6 vss sky130_fd_pr__res_high_po w=0.69 l=14
Cgate6 g6 vss 2f
.ends sw_core
