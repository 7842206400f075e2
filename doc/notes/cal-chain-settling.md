# Storage settling against decision noise

## What failed

The storage (azc) opened 68 ns after az at tt, with the preamp output at 80.5 percent of a step on the hold node, so a fifth of the hold nodes' frozen kT/C reached every decision. The first fix made the chain ahead of the storage faster within those 68 ns. The detector loads went from 150k to 100k, the 35 fF drain holds came off, the output filters went from 50k to 15k, the storage MIMs from 12 by 12 um to 8 by 8 um and the preamp pair from 40/1 to 20/0.5, all with the new gain-10 second stage in place. In `make noise`-style runs at tt (`signoff sim benches/noise.toml noise --corner tt`, 2026-12-24, commit 30a7041 with the changes in the working tree) the storage then took 99.98 percent of the kick, but the trip error of one decision at -3 dBm rose from 1.45 dB to 2.28 dB, because the noise bandwidth of the chain went from 5.5 to 23 MHz. Both samples of the double sampling see the whole bandwidth ahead of the storage, so a chain that settles to 99 percent in 68 ns cannot have a noise bandwidth much under 12 MHz. The 20/0.5 pair also lost its headroom at ff_hot (0.17 V across it against 0.16 V of saturation voltage), and the gain to the storage nodes fell from 2.5 at tt to 1.3 there. A first second stage with 110k loads gave a gain of 7.8 at ss_hot.

## Fix

The detectors' auto-zero no longer lasts until the clock falls. A 300k and 10 by 10 um timer in the comparator ends az about 35 ns after the clock rises (the detectors' loop settles in about 5 ns), while azc still falls about 70 ns after the clock falls. The chain then has 131 ns at tt and 142 ns at ss_hot between az and azc, and the decision window after azc is unchanged. The preamp pair, the drain holds and the 50k filters went back to their old values, the detector loads stayed at 100k, the storage MIMs became 10 by 10 um, and the second stage's loads went to 140k. The same runs then gave 99.6 percent settled at tt and 99.2 percent at ss_hot, a second-stage gain of 12.3 and 9.6, and a trip error of 1.58 dB at -3 dBm at tt. The noise is still above the doubled tap's 1.45 dB with the old chain (which missed a fifth of the kick), because the second stage no longer filters the decision sample.
