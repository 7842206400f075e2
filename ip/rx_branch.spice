* receive branch: quarter-wave S5 and the 45-degree section to the rx port

.subckt rx_branch ant rx r1 r2 vss

* Both sections are drawn at 0.88 of value, as in the ring.
* S5 gives up 0.49 pF of its r1 capacitor to rx shunt 1 (720 um off), its strap and the route
Xs5 ant r1 vss qwave z0=50 cb=0.81p drawn=0.88

* A pi with z0 = 50 sin(45 deg) carries the 45-degree coil of 2.3 nH. Its end capacitors are
* 50 ohm tan(22.5 deg), 0.54 pF. At r2 we take out 40 fF for rx shunt 2, 30 fF of rx pad route
* and 40 fF for the detector's coupling capacitors.
Xhalf r1 r2 vss qwave z0=35.36 ca=0.54p cb=0.43p drawn=0.88

* rx pad route estimate
Rroute r2 rx 0.2
Cwire_r1 r1 vss 20f
Cwire_rx rx vss 20f
.ends rx_branch
