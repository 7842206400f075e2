# Size of the tone-check step

## What failed

The tone-check offset was a 3.7 fF MIM from a vdd-swing node into latp, meant as 16 mV on the storage node. Probe runs of the threshold deck at the four corners (cut to 1300 ns, comparator nodes saved, nominal draw, 2026-12-23) showed the tone check failing at ss_cold, ss_hot and ff_hot with a -3 dBm tone present. The step reached 18 to 22 mV on latp, while the reference detector's swing at -3 dBm (2.1 to 3.8 mV) times the preamp gain (about 5) gave only 11 to 22 mV.

| Corner | Reference swing at -3 dBm | Preamp gain | Swing on latp | Step on latp |
|---|---|---|---|---|
| tt at 1.62 V | 2.5 mV | 5.8 | 14.6 mV | 18.4 mV |
| ss_cold | 3.8 mV | 5.7 | 21.7 mV | 22 mV |
| ss_hot | 2.4 mV | 5.4 | 12.9 mV | 20.1 mV |
| ff_hot | 2.3 mV | 4.7 | 10.8 mV | 18.2 mV |

## Fix

The step node now swings from vss to vcm through an lvt pull-up, and drives a 1 by 1.6 um MIM into latp and a 1 by 1 um MIM into latn. Only the difference of the two steps latp against latn, so the step is set by a fraction of a unit MIM and stays near 6.5 mV at every corner. The separate balancing MIM on latn is gone, since the latn MIM of the step pair now does that job. In the same probe runs the tone check passed at every corner, with 4.4 mV to spare on latp at ff_hot, the tightest. With no tone the step leaves about 6.5 mV on latp toward fail, which must beat the residual offset of every sample (the no_tone_cal_err row).
