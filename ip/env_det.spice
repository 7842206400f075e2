* envelope detector pair, sense from rx and reference from tx

.subckt env_det rx tx vgate nbias az sense ref vdd vss

* Both gate nodes carry 25 unit MIMs (1 x 1 um, about 2.6 fF each). The sense node takes
* all 25 from rx and the reference node 2 from tx and 23 to ground, so both gates see
* equal node capacitance and the trip sits at a rx/tx ratio of 2/25 (21.9 dB).

* sense coupling, 25 units
XCsense1 rx gsense sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCsense2 rx gsense sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCsense3 rx gsense sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCsense4 rx gsense sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCsense5 rx gsense sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCsense6 rx gsense sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCsense7 rx gsense sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCsense8 rx gsense sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCsense9 rx gsense sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCsense10 rx gsense sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCsense11 rx gsense sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCsense12 rx gsense sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCsense13 rx gsense sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCsense14 rx gsense sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCsense15 rx gsense sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCsense16 rx gsense sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCsense17 rx gsense sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCsense18 rx gsense sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCsense19 rx gsense sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCsense20 rx gsense sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCsense21 rx gsense sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCsense22 rx gsense sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCsense23 rx gsense sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCsense24 rx gsense sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCsense25 rx gsense sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* reference divider, 2 units from tx and 23 to ground
XCtap1 tx gref sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCtap2 tx gref sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCshunt1 gref vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCshunt2 gref vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCshunt3 gref vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCshunt4 gref vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCshunt5 gref vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCshunt6 gref vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCshunt7 gref vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCshunt8 gref vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCshunt9 gref vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCshunt10 gref vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCshunt11 gref vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCshunt12 gref vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCshunt13 gref vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCshunt14 gref vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCshunt15 gref vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCshunt16 gref vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCshunt17 gref vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCshunt18 gref vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCshunt19 gref vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCshunt20 gref vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCshunt21 gref vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCshunt22 gref vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCshunt23 gref vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* gate bias
* 50k against about 90 fF gives 4.5 ns, short enough to clear the auto-zero switch charge
* well within a code, and still 50 times the node impedance at 2.45 GHz.
XRsense vgate gsense vss sky130_fd_pr__res_high_po w=0.35 l=50
XRref vgate gref vss sky130_fd_pr__res_high_po w=0.35 l=50

* auto-zero switches
* About 200 ohm on, against about 1 kohm of the coupling MIM, so the gates lose most of
* the tone while az is high.
XMazsense gsense az vgate vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMazref gref az vgate vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* detectors
* W/L 33 keeps 2.5 uA in weak inversion, where the rectified shift is largest.
XMdetsense vdd gsense sense vss sky130_fd_pr__nfet_01v8 w=10 l=0.3 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMdetref vdd gref ref vss sky130_fd_pr__nfet_01v8 w=10 l=0.3 ad=2.9 as=2.9 pd=20.58 ps=20.58

* sinks, 2.5 uA each, half the bias diode
XMsinksense sense nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsinkref ref nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* hold capacitors, 0.2 pF, ripple about 0.2 mV at 2.45 GHz
XCholdsense sense vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCholdref ref vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* wire loads (estimates)
Crx rx vss 3f
Ctx tx vss 3f
Cgsense gsense vss 2f
Cgref gref vss 2f
Csense sense vss 3f
Cref ref vss 3f

.ends env_det
