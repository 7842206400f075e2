# Top bench calibrated the ring at 2.478 GHz

## What failed

The top bench's calibration transient ran at a 24 ps maximum step, and with xtrtol=7 the step sits at that maximum over the whole run. Halving it to 12 ps gave the same firings and code, but coarsening it to 48 ps flipped codes 1 and 4 and applied code 2 (20.43 dB against 26.02 dB). So the edge codes' decisions depended on the step, and "12 ps moves nothing" said little about how far 24 ps was from the answer.

## Cause

A trapezoidal step h is a bilinear map, so every linear part of the circuit answers a tone sampled at frequency f exactly as it would answer (2/h) tan(pi f h) in continuous time. At 2.45 GHz that is 2.4517 GHz at 6 ps, 2.4570 GHz at 12 ps, 2.4783 GHz at 24 ps and 2.5679 GHz at 48 ps. The ring's cancellation is sharp in frequency, so the transient at 24 ps judged each code about 28 MHz above the tone, well outside the tone's 5 MHz tolerance.

The ring_step bench shows it on the extracted core at tt, with the tone at tx and fixed steps (`make step-convergence`, 2026-12-24, commit 8d3e36b). Code 2's rejection reads 24.44, 24.81, 26.34 and 30.50 dB at 6, 12, 24 and 48 ps, and code 4's 25.75, 25.42, 23.98 and 18.04 dB, against 24.14 and 26.07 dB from the AC run at 2.45 GHz. Code 4 at 48 ps falls below the 24.08 dB trip, which is the flip seen in the top bench.

## Fix

The top bench drives the ring from a source at atan(pi f h) / (pi h), which the step maps back onto the tone, so the ring is judged at 2.45 GHz whatever the step. With that pre-warp, code 2 reads 24.32 dB and code 4 25.86 dB at every step from 6 to 48 ps, within 0.005 dB. The transient and the AC run still differ by about 0.2 dB at both codes, the same at every step, which is the 0 dBm tone's own effect and not the step's.

The pre-warp holds only while the step stays at its nominal size. A first check of the share of steps at that size (at least 95 percent) failed the first CI run at ss_hot (93.0 percent) and ff_hot (94.3 percent), where the error control shortens steps to about 45 ps while codes far from the null leak strongly. Those shorter steps show the source only about 14 MHz low, so the check now judges the frequency itself: the top bench writes every step, and arbmeas/top.py refuses a record where the frequency that the steps show the ring, averaged over any clock cycle, strays from 2.45 GHz by more than the tone's specified 5 MHz (1.3 MHz at tt, 2.3 MHz at ss_hot). At the project's reltol of 1e-4 no step sat at 48 ps, so the calibration keeps reltol=1e-3.

The threshold and no-tone benches hold no ring, only the taps' capacitive dividers, so their tone is not pre-warped. In the threshold bench a pre-warped tone at 80 ps moved a decision, because the detectors' rectification, which is not a linear part, then sees a coarser sampling of a lower frequency.
