* receive branch: quarter-wave S5 and the 45-degree section to the rx port

.subckt rx_branch ant rx r1 r2 vss

* Both sections are drawn at 0.88 of value, as in the ring. The ends at r1 and r2 were then set
* for least receive loss on the extracted core over the 15 spread cases. The drawn rx shunt 1 adds
* about 0.2 pF of strip wiring at r1, and the ring loads ant with about 7 mS in receive mode, so
* the best ends lie well below the 0.81 pF (S5 at r1) and 0.43 pF (at r2) of the schematic core.
Xs5 ant r1 vss qwave z0=50 cb=0.51p drawn=0.88

* A pi with z0 = 50 sin(45 deg) carries the 45-degree coil of 2.3 nH. Its r2 end gives up
* 16 fF to the detector's sense tap, which floats outside a calibration (15 fF at tt, 17 fF at
* ss_hot). Receive loss hardly moves with this end, under 0.02 dB for 60 fF.
Xhalf r1 r2 vss qwave z0=35.36 ca=0.54p cb=0.112p drawn=0.88

* rx pad route estimate
Rroute r2 rx 0.2
Cwire_r1 r1 vss 20f
Cwire_rx rx vss 20f
.ends rx_branch
