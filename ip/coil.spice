* coil model, kept off the drawn core: inductance with the series loss of Q at 2.45 GHz

.subckt coil a b lval=1n q=12
* 1.5393804e10 rad/s is 2.45 GHz. The resistance is fixed there, so Q falls off linearly away from the band.
Lcoil a mid {lval}
Rloss mid b {1.5393804e10*lval/q}
.ends coil
