# Tone check against the offset after the storage

## What failed

With the retimed chain the counted tone check (CHECK_LEAD 5, CHECK_CAP 31) still passes with no tone in 2.4e-2 of calibrations at ff_cold and refuses a -3 dBm tone in 9.9e-3 at ss_hot_mim_low, by arbmeas/tone_check.py on the noise table of 2026-12-24 (circuits of c3e3ab7), against 1e-4 for each. The logic bench's yield mode agrees: 112 of 10,000 calibrations at ss_hot_mim_low ended in cal_err with the tone present.

## Cause

The step is a fixed voltage injected after the storage (45 to 66 mV on the latch inputs), while the reference detector's swing at -3 dBm follows the detectors' gain, from 396 mV at ff_cold down to 72 mV at ss_hot_mim_low. The offset after the storage, 12.5 to 20.0 mV rms on the latch inputs over the corners (the no-tone margin's spread over 16 samples), is drawn once a calibration, so counting removes the noise of each firing but not the offset. A rate of 1e-4 needs the step to clear about 3.7 offset sigmas at the corner where it is weakest and the swing to clear the step by as much where the swing is least. That asks for a swing of about 7.4 offset sigmas plus the noise's share at ss_hot_mim_low, where it is 5.7. A sweep of the lead from 3 to 12 and the cap up to 63 finds no pair with both rates under 5e-3. The best balance is a lead of 9 with a cap of 63 (6.5e-3 and 5.5e-3), beyond the fires counter's 31.

## Attempts

1. The vcm-referenced step of 6.5 mV on latp against latn on the earlier chain, at one firing and then counted (5, 31): 1.03e-2 with no tone and 0.100 refused.
2. The step trimmed to half of ff_hot's least swing on the retimed chain, counted (5, 31), judged at the four corners: 1.37e-2 (tt) and 2.38e-3 (ff_hot).
3. The same, judged at every corner and crossing with each corner's own offset, and the lead and cap swept: 2.4e-2 and 9.9e-3 at (5, 31), 8.4e-3 and 1.7e-2 at (7, 31), and 6.5e-3 and 5.5e-3 at best, at (9, 63).

## Fix

Not built. The check needs a step that tracks the detectors' gain, for example one taken from the reference detector itself at a known fraction of its swing, or an offset after the storage near 7 mV, which means a second-stage pair of about four times today's area and a latch pair to match. Both rows stay open in signoff/pending with the figures above.
