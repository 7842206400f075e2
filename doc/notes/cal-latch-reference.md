# StrongARM kickback on vcm

## What failed

In the first version of the second offset storage (attempt 3 of doc/notes/cal-threshold-offset.md), the storage switches returned the StrongARM gates to vcm. `signoff sim signoff/arbringswitch.toml no_tone --corner tt,ss_cold,ss_hot,ff_hot -j 3 --out build/cal3-notone-a` (2026-12-23, commit b70df38 with that change in the working tree) gave a latch-input margin with a sigma of 10.8 mV at ff_hot against 1.7 to 3.2 mV at the other corners, and ff_hot sample 8 passed its check with no tone (-0.57 mV).

## Cause

A rerun of ff_hot sample 8 with the comparator and bias nodes saved showed vcm dropping by 90 mV when the clock rose and jumping by 87 mV when it fell. The StrongARM's gate kickback went through the closed switches into vcm, and since vcm is a tap of the bias string, nbias, pbias and the preamp tail followed it. The preamp outputs were still moving by about 0.35 mV/ns differentially when azc opened, and settled 5 mV away from the stored value, which nearly cancelled the 6.5 mV step.

## Fix

The StrongARM gates return to their own reference (ref2), a 140k and 220k string from vdd with a 20 by 20 um MIM, about 0.6 of vdd. With it the same run (`--out build/cal3-notone-b`) gave a sigma of 2.8 mV at ff_hot and no sample passing with no tone. The change was not kept, because cal_threshold_nominal missed at ss_hot with it.
