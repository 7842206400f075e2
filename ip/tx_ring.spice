* transmit ring: four quarter-wave sections and the ring tank coils

.subckt tx_ring ant tx na nb vss

* S1 and S2 at 50 ohm, S3 and S4 at 70.7 ohm, so S2*S4 = S1*S3 and the two receive-mode paths cancel.
* Every section MIM is drawn at 0.88 of its value. The receive loss climbs steeply at cap high and
* hardly moves at cap low, so this centres it on the cap corners.
* The drawn core puts about 0.3 pF of wiring on na and on nb, and each section end there gives up
* 0.21 pF (0.42 pF a node) to it. Resonating that wiring in the tanks instead would need 5.2 nH
* coils, whose loss costs about 3 dB of isolation floor and drops the peak rejection under 25.5 dB.
Xs1 ant tx vss qwave z0=50 drawn=0.88
Xs2 tx na vss qwave z0=50 drawn=0.88 cb={1/(50*1.5393804e10)-0.21p}
Xs3 na nb vss qwave z0=70.71 drawn=0.88 ca={1/(70.71*1.5393804e10)-0.21p} cb={1/(70.71*1.5393804e10)-0.21p}
Xs4 nb ant vss qwave z0=70.71 drawn=0.88 ca={1/(70.71*1.5393804e10)-0.21p}

* Each tank coil resonates one unit's off shunt and its trim bank, so that the best code sits
* near 3 at tt on the extracted core and the peaks of the corners (1.3 to 5.3) stay inside 0 to 7.
Xtank1 na vss coil lval=7.0n
Xtank2 na vss coil lval=7.0n
Xtank3 nb vss coil lval=7.0n
Xtank4 nb vss coil lval=7.0n

* routing estimates, coils and section MIMs sit outside the core
Cwire_ant ant vss 20f
Cwire_tx tx vss 20f
Cwire_na na vss 10f
Cwire_nb nb vss 10f
.ends tx_ring
