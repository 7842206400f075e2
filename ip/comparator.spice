* clocked comparator: preamp with output offset storage, second stage, StrongARM and SR latch

* The latch fires on the rising clock. About 8 ns later az and azc rise and the chain
* auto-zeroes. The controls then fall in order: the detector gate-drain switches (az) about
* 35 ns after the rise, the storage switches (azc) about 70 ns after the clock falls, and the
* tap grounds 3 ns after those. So the storage takes the detectors' own switch charge and
* frozen kT/C once the chain has settled on them, and the tone returns only once the
* storage holds.

.subckt comparator inp inn clk tone_chk az_live enb pbias nbias vcm az gnd_sense live_sense gnd_ref live_ref out vdd vss

* clock buffers
XMck1p clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMck1n clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMck2p ck clkb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMck2n ck clkb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cclkb clkb vss 1f
Cck ck vss 3f

* az delay
* Four 2 um inverters hold az off for about 8 ns after the clock rises, so the latch has
* decided (within 2.4 ns) before its inputs are pulled to vcm. With 4 um they took 27 ns,
* which the detectors' auto-zero now needs.
XMd1p d1 ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMd1n d1 ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMd2p d2 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMd2n d2 d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMd3p d3 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMd3n d3 d2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMd4p ckd d3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMd4n ckd d3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
Cd1 d1 vss 5f
Cd2 d2 vss 5f
Cd3 d3 vss 5f
Cckd ckd vss 2f

* late = not (ck and ckd)
XMn1pa late ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMn1pb late ckd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMn1na late ck n1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMn1nb n1 ckd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Clate late vss 1f

* start-up hold
* The detectors start with their gate hold nodes empty, and charging them through the load
* takes some 300 ns. So auto-zero is held from bias enable until the first firing's az,
* which the flush firing of the last bias cycles ends.
XMlatehp lateh late vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMlatehn lateh late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMcoldpa ncold1 lateh vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMcoldpb cold warm ncold1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMcoldna cold lateh vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMcoldnb cold warm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMwarmpa nwarm1 enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMwarmpb warm cold nwarm1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMwarmna warm enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMwarmnb warm cold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Clateh lateh vss 1f
Cncold1 ncold1 vss 1f
Cnwarm1 nwarm1 vss 1f
Ccold cold vss 1f
Cwarm warm vss 1f

* azb = not (ck and ckd, or cold)
XMazbpa nazb1 lateh vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMazbpb azb cold nazb1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMazbna azb lateh vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMazbnb azb cold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Cnazb1 nazb1 vss 1f
Cazb azb vss 1f

* az end timer
* The detectors' auto-zero ends 30 to 50 ns after the clock rises rather than at its fall,
* while the storage still opens after the fall. The chain then has about 130 ns to settle on
* the hold nodes' frozen kT/C before the storage takes it. The timer charges through 300k
* while the clock is high and is reset at once while it is low.
XMtimp ntim clkb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRtim ntim timer vss sky130_fd_pr__res_high_po w=0.35 l=300
XCtim timer vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XMtimn timer clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* long-L first inverter to limit its crowbar current on the slow ramp
XMtb1p timerb timer vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMtb1n timerb timer vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMtb2p timerh timerb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMtb2n timerh timerb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Cntim ntim vss 1f
Ctimer timer vss 2f
Ctimerb timerb vss 1f
Ctimerh timerh vss 1f

* early = ck and ckd and not timerh
XMeapa neap1 late vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMeapb early timerh neap1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMeana early late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMeanb early timerh vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Cneap1 neap1 vss 1f
Cearly early vss 1f

* azdb = not (early or cold)
XMazdpa nazd1 early vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMazdpb azdb cold nazd1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMazdna azdb early vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMazdnb azdb cold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Cnazd1 nazd1 vss 1f
Cazdb azdb vss 1f

* az for the detectors, unless az_live
* With az_live the detectors keep their gates, because a gate-drain switch opening on a live
* tone would store the carrier's instantaneous value.
XMazpa naz1 azdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMazpb az az_live naz1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMazna az azdb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMaznb az az_live vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Cnaz1 naz1 vss 1f

* azc = the clock's az, held 50 to 110 ns past the clock's fall
* The detectors' own switch charge needs several of their time constants to settle, so the
* storage and the tap grounds stay on into the first settling cycle. A pmos charges the
* hold node while az is high and 300k discharges it once az falls.
XMallp azall azb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMalln azall azb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Cazall azall vss 1f
XMholdp azhold azb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMholdn azhold azb nhold vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRhold nhold vss vss sky130_fd_pr__res_high_po w=0.35 l=300
XChold azhold vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XMazcpa nazc1 azall vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMazcpb azcb azhold nazc1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMazcna azcb azall vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMazcnb azcb azhold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMazc2p azc azcb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMazc2n azc azcb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Cazhold azhold vss 2f
Cnhold nhold vss 1f
Cnazc1 nazc1 vss 1f
Cazcb azcb vss 2f
Cazc azc vss 2f

* tap ground = azc or azc delayed, unless az_live
XMf1p f1 azc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMf1n f1 azc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMf2p f2 f1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMf2n f2 f1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMtappa ntap1 azc vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMtappb tapb f2 ntap1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMtapna tapb azc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMtapnb tapb f2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMg0pa ng01 tapb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMg0pb g0 az_live ng01 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMg0na g0 tapb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMg0nb g0 az_live vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Cf1 f1 vss 5f
Cf2 f2 vss 5f
Cntap1 ntap1 vss 1f
Ctapb tapb vss 1f
Cng01 ng01 vss 1f
Cg0 g0 vss 1f

* reference tap ground
XMgrbp grb g0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMgrbn grb g0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMgrp gnd_ref grb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMgrn gnd_ref grb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlrp live_ref gnd_ref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlrn live_ref gnd_ref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Cgrb grb vss 1f

* sense tap ground, also held through the tone check
XMgspa ngs1 g0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMgspb gsb tone_chk ngs1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMgsna gsb g0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMgsnb gsb tone_chk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMgsp gnd_sense gsb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMgsn gnd_sense gsb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlsp live_sense gnd_sense vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlsn live_sense gnd_sense vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Cngs1 ngs1 vss 1f
Cgsb gsb vss 1f

* tone-check offset, stepped once the storage floats
* step = tone_chk and not azc. Its rise lifts latp, toward fail, only after azc has
* released the storage, and it falls while azc holds latp at vcm again.
XMchkbp chkb tone_chk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMchkbn chkb tone_chk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMsteppa nstep1 chkb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMsteppb step azc nstep1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMstepna step chkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMstepnb step azc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMstepbp stepb step vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMstepbn stepb step vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* The step node swings from vss to vcm rather than to vdd, and drives a 1 by 1.5 MIM into
* latp against a 1 by 1 one into latn. Only their difference steps latp against latn, by
* about 4.5 mV, or 40 to 50 mV at the latch inputs. That is half of what the reference
* detector's swing at -3 dBm puts there at ff_hot, where it is least. The pull-up is lvt
* because vcm sits near 1 V.
XMsteplp stepc stepb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMstepln stepc stepb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCstepp stepc latp sky130_fd_pr__cap_mim_m3_1 w=1 l=1.5
XCstepn stepc latn sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Cchkb chkb vss 1f
Cnstep1 nstep1 vss 1f
Cstep step vss 1f
Cstepb stepb vss 1f
Cstepc stepc vss 1f

* preamp, 20 uA
* The tail runs at a lower source-drain voltage than the bias diode, so it is drawn twelve
* times the diode rather than eight.
XMtail ptail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
* wide pair near weak inversion for gain, which divides the second stage's offset
* The detectors sit near 0.6 V, where a regular pfet pair needs about 1 V of gate drive and
* starves the tail at 1.62 V and -25 C. The lvt pair needs about 0.7 V there.
XMinp dinp inp ptail ptail sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMinn dinn inn ptail ptail sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* 60k drops 0.6 V at 10 uA, a gain near 7 and a 14 ns pole with the storage
XRloadp dinp vss vss sky130_fd_pr__res_high_po w=0.35 l=60
XRloadn dinn vss vss sky130_fd_pr__res_high_po w=0.35 l=60
Cptail ptail vss 3f
Cdinp dinp vss 3f
Cdinn dinn vss 3f

* offset storage
* A rising inp lowers dinp, so the latch's positive input is taken from dinn.
* 0.17 pF against about 0.1 pF of second-stage gate and its Miller part. A larger MIM
* would slow the preamp past what the storage's settling allows at ss_hot.
XCstorep dinn latp sky130_fd_pr__cap_mim_m3_1 w=9 l=9
XCstoren dinp latn sky130_fd_pr__cap_mim_m3_1 w=9 l=9
* transmission gates, since an nmos alone is in subthreshold at vcm
XMswpn latp azc vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMswpp latp azcb vcm vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMswnn latn azc vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMswnp latn azcb vcm vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Clatp latp vss 2f
Clatn latn vss 2f

* second stage, 9 uA
* It buffers the storage nodes from the latch and divides the latch's offset by its gain
* (about 12 at tt, 9.6 at ss_hot). The pair runs near weak inversion and the loads drop
* about 0.6 V. No capacitor sits on the outputs, so their pole stays near 5 ns, and the
* latch's kickback decays long before the next decision.
XMs2tail s2tail nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 18 um2 a device, 1.1 mV of pair sigma on latp
XMs2inp s2n latp s2tail vss sky130_fd_pr__nfet_01v8 w=12 l=1.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMs2inn s2p latn s2tail vss sky130_fd_pr__nfet_01v8 w=12 l=1.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XRs2p vdd s2p vss sky130_fd_pr__res_high_po w=0.35 l=140
XRs2n vdd s2n vss sky130_fd_pr__res_high_po w=0.35 l=140
Cs2tail s2tail vss 2f
Cs2p s2p vss 3f
Cs2n s2n vss 3f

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
