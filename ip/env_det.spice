* envelope detector pair, sense from rx and reference from tx

.subckt env_det rx tx vgate nbias az sense ref vdd vss

* Each input reaches its detector gate through a tap node and a second MIM. The sense tap
* takes 50 unit MIMs (1 x 1 um, about 2.6 fF each) from rx. The reference tap takes 4 from
* tx and 46 to ground. Both taps then see equal capacitance, and the trip sits at a rx/tx
* ratio of 4/50 (21.9 dB) whatever the gate and switch capacitance is.

* sense input, 50 units
XCsense1 rx tapsense sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCsense2 rx tapsense sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCsense3 rx tapsense sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCsense4 rx tapsense sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCsense5 rx tapsense sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCsense6 rx tapsense sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCsense7 rx tapsense sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCsense8 rx tapsense sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCsense9 rx tapsense sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCsense10 rx tapsense sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCsense11 rx tapsense sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCsense12 rx tapsense sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCsense13 rx tapsense sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCsense14 rx tapsense sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCsense15 rx tapsense sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCsense16 rx tapsense sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCsense17 rx tapsense sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCsense18 rx tapsense sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCsense19 rx tapsense sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCsense20 rx tapsense sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCsense21 rx tapsense sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCsense22 rx tapsense sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCsense23 rx tapsense sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCsense24 rx tapsense sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCsense25 rx tapsense sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCsense26 rx tapsense sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCsense27 rx tapsense sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCsense28 rx tapsense sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCsense29 rx tapsense sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCsense30 rx tapsense sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCsense31 rx tapsense sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCsense32 rx tapsense sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCsense33 rx tapsense sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCsense34 rx tapsense sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCsense35 rx tapsense sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCsense36 rx tapsense sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCsense37 rx tapsense sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCsense38 rx tapsense sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCsense39 rx tapsense sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCsense40 rx tapsense sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCsense41 rx tapsense sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCsense42 rx tapsense sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCsense43 rx tapsense sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCsense44 rx tapsense sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCsense45 rx tapsense sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCsense46 rx tapsense sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCsense47 rx tapsense sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCsense48 rx tapsense sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCsense49 rx tapsense sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCsense50 rx tapsense sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* reference divider, 4 units from tx and 46 to ground
XCtap1 tx tapref sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCtap2 tx tapref sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCtap3 tx tapref sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCtap4 tx tapref sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCshunt1 tapref vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCshunt2 tapref vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCshunt3 tapref vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCshunt4 tapref vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCshunt5 tapref vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCshunt6 tapref vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCshunt7 tapref vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCshunt8 tapref vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCshunt9 tapref vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCshunt10 tapref vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCshunt11 tapref vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCshunt12 tapref vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCshunt13 tapref vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCshunt14 tapref vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCshunt15 tapref vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCshunt16 tapref vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCshunt17 tapref vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCshunt18 tapref vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCshunt19 tapref vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCshunt20 tapref vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCshunt21 tapref vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCshunt22 tapref vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCshunt23 tapref vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCshunt24 tapref vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCshunt25 tapref vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCshunt26 tapref vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCshunt27 tapref vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCshunt28 tapref vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCshunt29 tapref vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCshunt30 tapref vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCshunt31 tapref vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCshunt32 tapref vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCshunt33 tapref vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCshunt34 tapref vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCshunt35 tapref vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCshunt36 tapref vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCshunt37 tapref vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCshunt38 tapref vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCshunt39 tapref vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCshunt40 tapref vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCshunt41 tapref vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCshunt42 tapref vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCshunt43 tapref vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCshunt44 tapref vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCshunt45 tapref vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCshunt46 tapref vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* tap to gate, 133 fF each, about six times the gate node
XCgatesense tapsense gsense sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCgateref tapref gref sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* auto-zero switches and tap returns
* An nmos to ground at each tap is fully on with az high and takes about 55 ohm against
* the 430 ohm tap impedance, so the gates lose nearly all of the tone. Its charge lands
* on the tap, which the 20k return clears in a few ns, not on the gate bias.
XMazsense tapsense az vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMazref tapref az vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRtapsense tapsense vss vss sky130_fd_pr__res_high_po w=0.35 l=20
XRtapref tapref vss vss sky130_fd_pr__res_high_po w=0.35 l=20

* gate bias
* 50k against about 150 fF settles in 8 ns and is 60 times the gate node impedance at 2.45 GHz.
XRsense vgate gsense vss sky130_fd_pr__res_high_po w=0.35 l=50
XRref vgate gref vss sky130_fd_pr__res_high_po w=0.35 l=50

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
Ctapsense tapsense vss 2f
Ctapref tapref vss 2f
Cgsense gsense vss 2f
Cgref gref vss 2f
Csense sense vss 3f
Cref ref vss 3f

.ends env_det
