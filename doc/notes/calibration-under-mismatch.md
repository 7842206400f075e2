# Calibration decisions under mismatch in the whole-IP run

## What failed

The top bench at tt with 16 mismatch samples (signoff sim top --corner tt, 2026-12-22) calibrated properly only with the nominal draw, where codes 1 to 5 pass and code 3 is applied. Of the 16 samples, 7 passed every code and 5 failed every code, so the logic raised cal_err and kept the reset code 4. Four more found a run, two of them at the low edge (sample 10 applied code 0 and reached 14.15 dB, sample 2 applied code 1 and reached 16.93 dB). The rx_iso_mismatch row holds in the samples that kept code 4 only because that code happens to be good at tt.

The threshold bench, which has cal_sense alone and steps the rx level by successive approximation, gave a trip spread of 1.0 dB sigma at 0 dBm over 30 samples. The whole-IP run therefore sees a much larger effective offset than the threshold bench shows.

## Cause

Not found yet. The two benches differ in timing: the threshold bench starts from an operating point already in auto-zero and decides 200 ns after a 30 ns auto-zero, while in the whole IP the bias starts from off, each code change switches the trim banks next to the ring nodes, and auto-zero follows each decision. Any of these can leave an offset that the auto-zero does not take.

## Fix

Not done yet. The threshold bench must use the calibration's own sequence, so that its samples predict the whole-IP run, before the detector and comparator are resized.
