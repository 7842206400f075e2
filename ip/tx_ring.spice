* transmit ring: four quarter-wave sections and the ring tank coils

.subckt tx_ring ant tx na nb vss

* S1 and S2 at 50 ohm, S3 and S4 at 70.7 ohm, so S2*S4 = S1*S3 and the two receive-mode paths cancel
Xs1 ant tx vss qwave z0=50
Xs2 tx na vss qwave z0=50
Xs3 na nb vss qwave z0=70.71
Xs4 nb ant vss qwave z0=70.71

* Each tank coil resonates one unit's off shunt, its trim bank at code 3.5 and its share of the
* node wiring, about 0.56 pF at tt, so the section capacitors at na and nb stay whole.
Xtank1 na vss coil lval=9.0n
Xtank2 na vss coil lval=9.0n
Xtank3 nb vss coil lval=9.0n
Xtank4 nb vss coil lval=9.0n

* routing estimates, coils and section MIMs sit outside the core
Cwire_ant ant vss 20f
Cwire_tx tx vss 20f
Cwire_na na vss 10f
Cwire_nb nb vss 10f
.ends tx_ring
