# Preamp headroom at 1.62 V and -25 C

## What failed

The detectors settle near 0.53 to 0.62 V, since the gate-drain auto-zero makes each one a diode at its load current. The preamp's regular pfet pair needs about 1 V of gate drive at 10 uA in the slow corner when cold, so its tail sat at about 1.55 V with 1.62 V on vdd. In a probe run at ss_cold (the threshold deck cut to 1300 ns with the comparator nodes saved, 2026-12-23) the preamp outputs stood at 26 mV, a tail current of about 0.4 uA where 20 uA was meant, and the chain had no gain.

## Fix

The pair is now sky130_fd_pr__pfet_01v8_lvt, 40 by 1 um as before. At 10 uA it needs about 0.7 V of gate drive at ss_cold, which leaves some 0.3 V across the tail. In the same probe run the preamp outputs came up to 0.37 to 0.39 V at ss_cold, and the gain from the detector outputs to the storage nodes was 5.7 (5.4 at ss_hot, 4.7 at ff_hot).
