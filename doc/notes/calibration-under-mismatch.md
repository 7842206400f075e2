# Calibration decisions under mismatch in the whole-IP run

## What failed

The top bench at tt with 16 mismatch samples (signoff sim top --corner tt, 2026-12-22) calibrated properly only with the nominal draw, where codes 1 to 5 pass and code 3 is applied. Of the 16 samples, 7 passed every code and 5 failed every code, so the logic raised cal_err and kept the reset code 4. Four more found a run, two of them at the low edge (sample 10 applied code 0 and reached 14.15 dB, sample 2 applied code 1 and reached 16.93 dB). The rx_iso_mismatch row holds in the samples that kept code 4 only because that code happens to be good at tt.

The threshold bench, which has cal_sense alone and steps the rx level by successive approximation, gave a trip spread of 1.0 dB sigma at 0 dBm over 30 samples. The whole-IP run therefore sees a much larger effective offset than the threshold bench shows.

## Cause

Single-seed reruns of the calibration transient with the comparator's inner nodes saved (seeds 1 and 4 and the nominal draw at tt, 2026-12-22) showed that the comparator's auto-zero never resets its storage nodes. The switches that return latp and latn to vcm (XMazp and XMazn in ip/comparator.spice) are 1/0.15 nfets with 1.8 V on the gate and about 1.07 V on the source. With that body bias their threshold is about 0.91 V, so they are in subthreshold and pass only 19 nA at 10 mV (about 0.5 Mohm).

While the bias starts, the preamp output rises by about 570 mV and pushes latp and latn about 300 mV above vcm through the storage capacitors. In the 73 ns of auto-zero per code they come down by only 13 to 20 mV, and at different rates because the two switches are mismatched. So latp minus latn carries the start-up history instead of the stored offset: +3.6 mV growing to +25.8 mV over the codes of seed 4, and -28 to -72 mV for seed 1. Referred to the detector outputs (a gain of about 7.5) that is 0.5 to 9.6 mV, against the detectors' 0.3 mV per dB near the trip, so those samples fail or pass every code. A model of the decision (the leftover plus 0.77 times the change of the preamp output) matched the simulated latch input to 0.1 mV.

The threshold bench hides this, because its operating point is already the auto-zero state with latp and latn exactly at vcm, which the circuit never reaches by itself.

A second, smaller effect is that code 0 is decided while the bias is still settling. The start-up auto-zero ends at about 845 ns, when vgate and the preamp outputs are still moving, and in seed 1 the detector difference shifts by 1.3 mV (about 4 dB) after it.

## Fix

Not applied yet. In a scratch copy, a 2/0.15 pfet beside each of XMazp and XMazn, gated by az1 (already the complement of az), turns the switches into transmission gates that pass 1.3 uA at 10 mV (about 3 ns). With it, latp minus latn ended each auto-zero under 0.5 mV, and the decisions were fpppppff for seed 4, fppppppf for seed 1 and unchanged for the nominal draw, leaving the latch offset (about 0.7 mV at the input for seed 4), which matches the threshold bench's 1 dB sigma. The first decision also needs a settled bias, by one comparator firing in the last bias cycle or a longer bias phase. The threshold bench must start from bias_en low, or with the storage nodes away from vcm, and fire at least twice, so that its samples predict the whole-IP run.

## Status

The transmission gates are in ip/comparator.spice, and the threshold bench now starts from bias_en low and fires on the calibration's schedule. The detectors were redesigned since (doc/calibration-analog.md).
