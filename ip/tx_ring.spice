* transmit ring: four quarter-wave sections and the ring tank coils

.subckt tx_ring ant tx na nb vss

* S1 and S2 at 50 ohm, S3 and S4 at 70.7 ohm, so S2*S4 = S1*S3 and the two receive-mode paths cancel.
* Every section MIM is drawn at 0.88 of its value. The receive loss climbs steeply at cap high and
* hardly moves at cap low, so this centres it on the cap corners.
* The tank coils are kept large and low in loss, so the trim banks' fixed capacitance and the
* drawn core's wiring (about 0.3 pF a node) are taken out of the section MIMs at na and nb instead,
* 0.52 pF from each end there. In transmit mode these nodes are shorted by the on shunts.
Xs1 ant tx vss qwave z0=50 drawn=0.88
Xs2 tx na vss qwave z0=50 drawn=0.88 cb={1/(50*1.5393804e10)-0.52p}
Xs3 na nb vss qwave z0=70.71 drawn=0.88 ca={1/(70.71*1.5393804e10)-0.52p} cb={1/(70.71*1.5393804e10)-0.52p}
Xs4 nb ant vss qwave z0=70.71 drawn=0.88 ca={1/(70.71*1.5393804e10)-0.52p}

* Each tank coil resonates 0.33 pF at 2.45 GHz, and the section MIMs put the best code near 3 at
* tt on the extracted core. 7 nH coils with 0.21 pF taken from each end gave about 2.5 dB less
* isolation at the best code and 0.13 dB more receive loss at ss_hot.
Xtank1 na vss coil lval=13n
Xtank2 na vss coil lval=13n
Xtank3 nb vss coil lval=13n
Xtank4 nb vss coil lval=13n

* routing estimates, coils and section MIMs sit outside the core
Cwire_ant ant vss 20f
Cwire_tx tx vss 20f
Cwire_na na vss 10f
Cwire_nb nb vss 10f
.ends tx_ring
