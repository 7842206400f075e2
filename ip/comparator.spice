* clocked comparator: preamp with output offset storage, second stage, StrongARM and SR latch

* The preamp and the detectors are auto-zeroed while clk is high, after the latch has
* fired: az grounds both detector taps and holds the latch inputs at vcm, so the storage
* capacitors take the offset of the whole chain. The ramp keeps az high for
* about 550 ns after en rises, so the first decision after enable is auto-zeroed too.

.subckt comparator inp inn clk en pbias nbias vcm az out vdd vss

* clock buffers
XMck1p clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMck1n clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMck2p ck clkb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMck2n ck clkb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cclkb clkb vss 1f
Cck ck vss 3f

* az delay
* Four long-L inverters, about 1.5 ns each, hold az off after the clock rises, so the
* latch has decided before its inputs are pulled to vcm.
XMd1p d1 ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMd1n d1 ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMd2p d2 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMd2n d2 d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMd3p d3 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMd3n d3 d2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMd4p ckd d3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMd4n ckd d3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
Cd1 d1 vss 5f
Cd2 d2 vss 5f
Cd3 d3 vss 5f
Cckd ckd vss 2f

* warm-up ramp, tens of nA into about 17 fF
XMeninp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMeninn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMramp ramp pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMrampoff ramp enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCramp ramp vss sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
* long L limits the crowbar current while the ramp passes the threshold
XMcoldp cold ramp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMcoldn cold ramp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMwarmp warm cold vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMwarmn warm cold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Cenb enb vss 1f
Cramp ramp vss 2f
Ccold cold vss 1f
Cwarm warm vss 1f

* az = (ck and ckd) or not warm
XMn1pa late ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMn1pb late ckd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMn1na late ck n1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMn1nb n1 ckd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMn2pa az0 late vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMn2pb az0 warm vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMn2na az0 late n2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMn2nb n2 warm vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMaz1p az1 az0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMaz1n az1 az0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* drives the four switch gates, about 40 fF
XMaz2p az az1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMaz2n az az1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Clate late vss 1f
Caz0 az0 vss 2f
Caz1 az1 vss 1f

* preamp, 10 uA
* The tail runs at a lower source-drain voltage than the bias diode, so it is drawn six
* times the diode rather than four.
XMtail ptail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
* wide pair in weak inversion for gain, which divides the latch offset
XMinp dinp inp ptail ptail sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMinn dinn inn ptail ptail sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* 140k drops 0.7 V at 5 uA, a gain near 12
XRloadp dinp vss vss sky130_fd_pr__res_high_po w=0.35 l=140
XRloadn dinn vss vss sky130_fd_pr__res_high_po w=0.35 l=140
Cptail ptail vss 3f
Cdinp dinp vss 3f
Cdinn dinn vss 3f

* offset storage
* A rising inp lowers dinp, so the latch's positive input is taken from dinn.
XCstorep dinn latp sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCstoren dinp latn sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XMazp latp az vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMazn latn az vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Clatp latp vss 2f
Clatn latn vss 2f

* second stage, 5 uA
* It buffers the storage nodes from the latch, whose kickback onto a floating input flips
* millivolt decisions. Its own offset is divided by the first stage's gain.
XMs2tail s2tail nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMs2inp s2n latp s2tail vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMs2inn s2p latn s2tail vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRs2p vdd s2p vss sky130_fd_pr__res_high_po w=0.35 l=80
XRs2n vdd s2n vss sky130_fd_pr__res_high_po w=0.35 l=80
* 0.2 pF on each output soaks up the latch kickback, 16 ns with the 80k load
XCs2p s2p vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCs2n s2n vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Cs2tail s2tail vss 2f

* StrongARM latch, fires while ck is high
XMsatail stail ck vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 8 um2 pair and 1 um2 cross-coupled devices, their offsets divided by both stages
XMsainp xp s2p stail vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMsainn xn s2n stail vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMsanp outp outn xp vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsann outn outp xn vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsapp outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsapn outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMrstop outp ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMrston outn ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMrstxp xp ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMrstxn xn ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Cstail stail vss 2f
Cxp xp vss 2f
Cxn xn vss 2f
Coutp outp vss 2f
Coutn outn vss 2f

* latch output buffers
* Equal inverters load outp and outn the same way whatever the SR latch holds. Driving
* the SR gates straight from outp and outn made the latch favour its last decision.
XMsetp set outp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsetn set outp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMresetp reset outn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMresetn reset outn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Cset set vss 1f
Creset reset vss 1f

* SR latch, holds the decision while the StrongARM resets
* outp falls when s2p is above s2n, that is when latp is above latn, which sets q.
XMqpa pq reset vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMqpb q qb pq vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMqna q reset vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMqnb q qb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMqbpa pqb set vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMqbpb qb q pqb vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMqbna qb set vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMqbnb qb q vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Cq q vss 2f
Cqb qb vss 2f

* output, out = q
XMoutp out qb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMoutn out qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends comparator
