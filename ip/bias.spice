* calibration bias, resistor referenced, on only while bias_en is high

.subckt bias bias_en nbias pbias vcm enb vdd vss

* enable
XMenp enb bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMenn enb bias_en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Cenb enb vss 1f

* reference branch, about 4.5 uA at 1.8 V
* The switch is wide so that its drop stays a few mV against the 1.2 V across the string.
XMswitch top enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Ctop top vss 2f
* 160k and 74k put vcm near 1.07 V, riding on the diode
XRtop top vcm vss sky130_fd_pr__res_high_po w=0.35 l=160
XRlow vcm nbias vss sky130_fd_pr__res_high_po w=0.35 l=74
* W/L of 1 puts the diode about 0.2 V above threshold, so the long-L sinks mirror it well
XMdiode nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pmos bias, 2.5 uA
XMmirror pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpdiode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* off state
XMnoff nbias enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMpoff pbias bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* decoupling
* vcm takes the storage switches' charge at every auto-zero, common to both sides.
XCvcm vcm vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
* nbias and pbias take only 55 fF each, so they settle within a few bias cycles
XCnbias nbias vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCpbias pbias vdd sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* wire loads (estimates)
Cnbias nbias vss 5f
Cpbias pbias vss 5f
Cvcm vcm vss 3f

.ends bias
