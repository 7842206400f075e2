# Ring tuning on the extracted core

## What failed

With the larger trim step (unit MIMs of 7.43 um, 230 fF a node and bit 0) and the 9.0 nH tank coils that had centred it on the schematic, the extracted core put the best code at 0 at tt (25.1 dB at code 0, 18.4 dB at code 1). The run was `signoff sim signoff/arbringswitch.toml sparam_rx --corner tt` on 2026-12-23 at commit 307e710. Every case at the cap-high end would have had its passing run cut off by code 0.

## Cause

The drawn core adds about 0.3 pF of wiring to na and to nb, mostly between the drain and source strips of the shunts (doc/layout.md). The schematic had carried 30 fF for it. The tanks then resonate with far more capacitance than they were sized for.

## First attempt, smaller tanks

Shrinking the tanks alone moves the code back. With the coils edited in a scratch copy of commit 307e710 (same sparam_rx run, same date) the peak at tt went from 1.1 at 7.0 nH to 3.3 at 5.2 nH, and at 5.2 nH the 15 spread cases put their peaks between 1.3 and 5.9. But a smaller coil of the same Q has a larger loss conductance (1/(Q ω L)), and the isolation floor fell by about 3 dB. The peak TX-to-RX rejection dropped from 27.1 to 28.9 dB at 7.0 nH to 24.5 to 25.9 dB at 5.2 nH, so at a trip of 25.5 dB most cases passed no code at all, and band-worst isolation at the best code was only 20.9 to 23.0 dB.

## Second attempt, wiring out of the sections

We kept the coils at 7.0 nH and took the extra capacitance out of the section MIMs at na and nb instead, which is how the rx branch already treats the device and wiring capacitance at r1 and r2. In transmit mode na and nb are shorted by the on shunts, so the section capacitors there play no part. Taking out 0.24 pF an end put the peaks at 1.8 to 5.7, and the two fast cases reached code 7 at the 22.5 dB trip. At 0.21 pF an end (commit c272228) the peaks lay between 1.3 and 5.3 and every case was met at all three trips, but ss_hot had only 21.99 dB at its applied code and 2.95 dB of receive loss.

## Fix

The same move taken further lets the tanks grow. At 13 nH a coil resonates 0.33 pF, and each section end at na and nb gives up 0.52 pF (commit 406b664). The peaks lie between 1.8 and 4.9, the isolation at the best code rose by 2 to 3 dB (24.66 dB at ss_hot, 25.81 dB at tt), and the receive loss at the applied code is 2.82 dB at worst (ss_hot). Between the two we tried 8.5 nH with 0.33 pF an end (worst 22.37 dB and 2.92 dB) and 10 nH with 0.41 pF (23.16 dB and 2.88 dB), all as sparam_rx over the 15 spread cases on 2026-12-23. doc/spread-table.md holds the final table.

Note that the plan kept the section capacitors whole at na and nb, so this change needs the same review as any change to the architecture. Larger coils leave less of each section end, and at 13 nH the 70.7 ohm ends keep 0.40 pF of their 0.92 pF.
