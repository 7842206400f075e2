# No-tone check under mismatch

## What failed

The tone check must fail for every sample when there is no tone, and pass for every sample with a -3 dBm tone. Both margins share one budget on latp: the reference detector's swing at -3 dBm times the preamp gain, 10.8 mV at ff_hot with the nominal draw. The step toward fail must exceed the residual offset of the worst sample, and the swing must exceed the step plus that offset. The residual offset on latp (mostly the second stage's, which the offset storage does not see) has a sigma of about 2.4 mV, judging by the trip spread at -3 dBm (0.72 dB at about 0.6 mV per dB, times a gain of 5.5), so four sigma each way would need about 19 mV.

## Attempt 1: a vdd-referenced step

A 3.7 fF MIM from a vdd-swing node put 18 to 22 mV on latp. With the nominal draw the check already failed with the tone present at ss_cold, ss_hot and ff_hot (doc/notes/cal-tone-check-step.md).

## Attempt 2: a vcm-referenced difference of two MIMs

The step is now the difference of a 1 by 1.6 um and a 1 by 1 um MIM driven from vcm, about 6.5 mV on latp. With the nominal draw the check passes with the tone at every corner and crossing, and fails without it at every corner and crossing (doc/crossings-calibration.md). Under mismatch, `signoff sim signoff/arbringswitch.toml no_tone --corner tt,ss_cold,ss_hot,ff_hot -j 3 --out build/cal-notone-mc` (16 samples a corner, 2026-12-23, commit 0b6d990) gave these counts of samples whose check failed, as it must:

| Corner | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Check fails with no tone | 16 of 16 | 14 of 16 | 15 of 16 | 15 of 16 |

Samples 9 (ss_cold) and 15 (ss_cold, ss_hot and ff_hot) passed their check with no tone, so a calibration of theirs would sweep on offsets alone. A larger step would cost the check with a tone at ff_hot, where it has 4.4 mV to spare with the nominal draw.

The bench now prints the latch input difference just before the check fires (check_margin_mv, positive toward fail). A rerun with it (`signoff sim signoff/arbringswitch.toml no_tone --corner ss_cold,ss_hot,ff_hot -j 2 --out build/cal-notone-mc2`, 2026-12-23, commit 68ca190) gave the same decisions. Sample 15 had only -0.1 to 2.4 mV toward fail there, so its offset lies ahead of the latch. Sample 9 at ss_cold had 5.9 mV, which the StrongARM's own offset overturned. With the nominal draw the step on latp becomes only 8 to 19 mV at the latch inputs, so the second stage gives a gain of only 1.3 to 3.

## Next step

The residual offset has to shrink by about two times against the step. The direct way is a second offset storage between the second stage and the StrongARM, released a few ns after azc, together with more gain in the second stage. Its offset would then be stored as well, and the StrongARM's would be divided by a larger gain. It was not tried here.

## Attempt 3: a second offset storage

The second stage got its own output offset storage and 2.5 times its load, and the StrongARM gates a reference of their own (doc/notes/cal-threshold-offset.md lists the changes, doc/notes/cal-latch-reference.md the reference). `signoff sim signoff/arbringswitch.toml no_tone --corner tt,ss_cold,ss_hot,ff_hot -j 2 --out build/cal3-notone-b` (16 samples a corner, 2026-12-23, commit b70df38 with the changes in the working tree) failed the check with no tone in all 64 sample-corners, as it must. The latch-input margins, positive toward fail, compare with attempt 2 (build/cal-notone-mc2) as follows:

| Corner | Attempt 2 mean / sigma / lowest | Attempt 3 mean / sigma / lowest |
|---|---|---|
| tt | not run | 30.9 / 2.4 / 25.9 mV |
| ss_cold | 9.3 / 4.2 / -0.1 mV | 14.6 / 4.3 / 6.0 mV |
| ss_hot | 9.9 / 3.3 / 2.4 mV | 22.5 / 1.1 / 20.9 mV |
| ff_hot | 12.4 / 4.6 / 2.2 mV | 27.6 / 2.8 / 23.0 mV |

ss_cold sample 9 now has 10.9 mV and sample 15 has 20.0 mV toward fail there. ss_cold stays the tightest corner, with a mean of 3.4 sigma. The change was not kept, because with it cal_threshold_nominal missed at ss_hot (-1.875 dB at -3 dBm), so no_tone_cal_err still misses on the committed circuits with attempt 2's figures. The tone check with a tone present was only seen in the four nominal threshold runs, where it passed at every corner.
