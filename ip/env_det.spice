* envelope detector pair, sense from rx and reference from tx

.subckt env_det rx tx enb az gnd_sense live_sense gnd_ref live_ref sense ref vdd vss

* Each input reaches its detector gate through a tap node and a second MIM. The sense tap
* takes 96 unit MIMs (1 x 1 um, about 2.6 fF each) from rx. The reference tap takes 6 from
* tx and 90 to ground. Both taps then see equal capacitance, and the trip sits at a rx/tx
* ratio of 6/96 (24.08 dB) whatever the gate and switch capacitance is. With 96 units rather
* than 48 and the larger gate MIMs the detector gate gets 0.53 of rx at 2.45 GHz (0.57 at
* ss_hot, 0.48 at ff_hot where the MIMs are low) instead of 0.38.

* sense input, 96 units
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
XCsense51 rx tapsense sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCsense52 rx tapsense sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCsense53 rx tapsense sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCsense54 rx tapsense sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCsense55 rx tapsense sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCsense56 rx tapsense sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCsense57 rx tapsense sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCsense58 rx tapsense sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCsense59 rx tapsense sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCsense60 rx tapsense sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCsense61 rx tapsense sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCsense62 rx tapsense sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCsense63 rx tapsense sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCsense64 rx tapsense sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCsense65 rx tapsense sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCsense66 rx tapsense sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCsense67 rx tapsense sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCsense68 rx tapsense sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCsense69 rx tapsense sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCsense70 rx tapsense sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCsense71 rx tapsense sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCsense72 rx tapsense sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCsense73 rx tapsense sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCsense74 rx tapsense sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCsense75 rx tapsense sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCsense76 rx tapsense sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCsense77 rx tapsense sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCsense78 rx tapsense sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCsense79 rx tapsense sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCsense80 rx tapsense sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCsense81 rx tapsense sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCsense82 rx tapsense sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCsense83 rx tapsense sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCsense84 rx tapsense sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCsense85 rx tapsense sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCsense86 rx tapsense sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCsense87 rx tapsense sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCsense88 rx tapsense sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCsense89 rx tapsense sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCsense90 rx tapsense sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCsense91 rx tapsense sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCsense92 rx tapsense sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCsense93 rx tapsense sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCsense94 rx tapsense sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCsense95 rx tapsense sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCsense96 rx tapsense sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* reference divider, 6 units from tx and 90 to ground
XCtap1 tx tapref sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCtap2 tx tapref sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCtap3 tx tapref sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCtap4 tx tapref sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCtap5 tx tapref sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCtap6 tx tapref sky130_fd_pr__cap_mim_m3_1 w=1 l=1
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
XCshunt47 tapref vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCshunt48 tapref vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCshunt49 tapref vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCshunt50 tapref vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCshunt51 tapref vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCshunt52 tapref vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCshunt53 tapref vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCshunt54 tapref vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCshunt55 tapref vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCshunt56 tapref vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCshunt57 tapref vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCshunt58 tapref vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCshunt59 tapref vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCshunt60 tapref vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCshunt61 tapref vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCshunt62 tapref vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCshunt63 tapref vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCshunt64 tapref vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCshunt65 tapref vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCshunt66 tapref vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCshunt67 tapref vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCshunt68 tapref vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCshunt69 tapref vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCshunt70 tapref vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCshunt71 tapref vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCshunt72 tapref vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCshunt73 tapref vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCshunt74 tapref vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCshunt75 tapref vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCshunt76 tapref vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCshunt77 tapref vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCshunt78 tapref vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCshunt79 tapref vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCshunt80 tapref vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCshunt81 tapref vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCshunt82 tapref vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCshunt83 tapref vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCshunt84 tapref vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCshunt85 tapref vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCshunt86 tapref vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCshunt87 tapref vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCshunt88 tapref vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCshunt89 tapref vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCshunt90 tapref vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* tap to gate, 350 fF each, about 3.4 times the gate node
* 10 by 10 um left 0.48 of rx on the gate at tt. A larger MIM than 13 by 13 um would slow the
* gate's pole behind its 2k feed in the auto-zero loop toward the loop's own one.
XCgatesense csense gsense sky130_fd_pr__cap_mim_m3_1 w=13 l=13
XCgateref cref gref sky130_fd_pr__cap_mim_m3_1 w=13 l=13

* tap switches
* A tap is grounded by a T: shunts at both ends of a series switch. A shunt alone left
* a quarter of the tone on the gate. Each switch gate is fed through 20k, so the tone that
* its own capacitance picks up stays off the switch enables.
XMgndsense tapsense gsw_sense vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMsersense tapsense lsw_sense csense vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMshuntsense csense gsw_sense vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMgndref tapref gsw_ref vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMserref tapref lsw_ref cref vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMshuntref cref gsw_ref vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRgswsense gnd_sense_en gsw_sense vss sky130_fd_pr__res_high_po w=0.35 l=20
XRlswsense live_sense_en lsw_sense vss sky130_fd_pr__res_high_po w=0.35 l=20
XRgswref gnd_ref_en gsw_ref vss sky130_fd_pr__res_high_po w=0.35 l=20
XRlswref live_ref_en lsw_ref vss sky130_fd_pr__res_high_po w=0.35 l=20
XRtapsense tapsense vss vss sky130_fd_pr__res_high_po w=0.35 l=20
XRtapref tapref vss vss sky130_fd_pr__res_high_po w=0.35 l=20
XRcsense csense vss vss sky130_fd_pr__res_high_po w=0.35 l=20
XRcref cref vss vss sky130_fd_pr__res_high_po w=0.35 l=20

* switch enables
* With the bias off every tap switch is off and the taps float, because grounded through its
* switch the sense tap loads rx with 1.2 mS (2.3 mS at ss_hot) and cost 0.56 dB of receive
* loss at ss_hot. Floating, it loads rx with 15 fF and 47 uS and costs 0.011 dB. Each live
* line is the inverse of its ground line, so a ground switch is enabled by not live and a
* series switch by not ground, and a NOR with enb does each.
XMgsnorpa gnd_sense_stack live_sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMgsnorpb gnd_sense_en enb gnd_sense_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMgsnorna gnd_sense_en live_sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMgsnornb gnd_sense_en enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMlsnorpa live_sense_stack gnd_sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMlsnorpb live_sense_en enb live_sense_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMlsnorna live_sense_en gnd_sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMlsnornb live_sense_en enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMgrnorpa gnd_ref_stack live_ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMgrnorpb gnd_ref_en enb gnd_ref_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMgrnorna gnd_ref_en live_ref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMgrnornb gnd_ref_en enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMlrnorpa live_ref_stack gnd_ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMlrnorpb live_ref_en enb live_ref_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMlrnorna live_ref_en gnd_ref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMlrnornb live_ref_en enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* common-source detectors
* W/L 80 at about 8 uA stays in weak inversion, where the rectified current is largest.
XMdetsense dsense gsense vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMdetref dref gref vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

* loads
* The gain is the drop across the load over n kT/q, about 20. The auto-zero sets the drop,
* so the load's own tolerance and mismatch hardly move it. 100k at about 12 uA rather than
* 150k at 8 uA, because the drain noise goes as the drop times the load and the drain pole
* as the load.
XMensense lsense enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMenref lref enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRloadsense1 lsense msense vss sky130_fd_pr__res_high_po w=0.35 l=50
XRloadsense2 msense dsense vss sky130_fd_pr__res_high_po w=0.35 l=50
XRloadref1 lref mref vss sky130_fd_pr__res_high_po w=0.35 l=50
XRloadref2 mref dref vss sky130_fd_pr__res_high_po w=0.35 l=50

* auto-zero loop
* While az is high each detector's drain drives its own 1 pF hold node, which biases the
* gate through 2k. The hold node then stores the gate voltage that carries the load current,
* and the output offset stays at the threshold mismatch, without gain. The 2k keeps the
* loop's second pole well above its first one. It also pins the gate's mean once az falls,
* because a floating gate shifts with the tone through its own nonlinear capacitance and
* takes back most of the rectified signal. Its noise reaches the output with the
* detector's gain, so it is no larger than it must be.
XMazsense dsense az bsense vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMazref dref az bref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCbsense bsense vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCbref bref vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XRgsense bsense gsense vss sky130_fd_pr__res_high_po w=0.35 l=2
XRgref bref gref vss sky130_fd_pr__res_high_po w=0.35 l=2

* drain hold, 35 fF
XCholdsense dsense vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCholdref dref vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* output filters
* 50k into the comparator's input gate keeps the carrier off its shared tail. Without it the
* two detectors coupled there, and with the tones in quadrature the trip moved by decibels.
XRfiltsense dsense sense vss sky130_fd_pr__res_high_po w=0.35 l=50
XRfiltref dref ref vss sky130_fd_pr__res_high_po w=0.35 l=50

* wire loads (estimates)
Crx rx vss 3f
Ctx tx vss 3f
Ctapsense tapsense vss 2f
Ctapref tapref vss 2f
Ccsense csense vss 2f
Ccref cref vss 2f
Cbsense bsense vss 2f
Cbref bref vss 2f
Cgsense gsense vss 2f
Cgref gref vss 2f
Cdsense dsense vss 3f
Cdref dref vss 3f
Csense sense vss 2f
Cref ref vss 2f
Clsense lsense vss 1f
Clref lref vss 1f
Cgnd_sense_en gnd_sense_en vss 1f
Clive_sense_en live_sense_en vss 1f
Cgnd_ref_en gnd_ref_en vss 1f
Clive_ref_en live_ref_en vss 1f
Cgnd_sense_stack gnd_sense_stack vss 0.5f
Clive_sense_stack live_sense_stack vss 0.5f
Cgnd_ref_stack gnd_ref_stack vss 0.5f
Clive_ref_stack live_ref_stack vss 0.5f

.ends env_det
