# Noise of a calibration decision

## What failed

The noise estimate of the calibration chain (`make noise`, doc/calibration-analog.md) gives a trip error of 2.25 dB rms at -3 dBm and 1.13 dB at 0 dBm at tt, and 2.63 and 1.32 dB at ss_hot. Three sigma is 3.4 to 7.9 dB against the ±1.5 dB of cal_threshold, and the 6.5 mV step of the tone check is only about one sigma of the noise on latp against latn. The threshold and no-tone benches do not see this, since their transients are silent.

## Cause

At the trip, the rectified swing of each detector at -3 dBm is only about 2.8 mV (0.64 mV/dB between the pair), while each detector output carries about 1 mV rms of noise as the decision sees it, mostly from its own transistor and 5k gate resistor over a bandwidth of about 5 MHz. The latch takes one sample and subtracts the one stored when azc fell, which doubles the white part of the noise instead of averaging it. The hold capacitors' kT/C adds a little (6.7 mV against 23.9 mV at the latch inputs at tt), because azc falls before the preamp has settled on the step that az leaves.

## Fix

None yet. The rms error scales with the square root of the bandwidth ahead of the latch and inversely with the detectors' swing at the trip, which grows with the tone power at the detector gates. Keeping 3 sigma inside 1.5 dB at -3 dBm needs 4.5 (tt) to 5.3 (ss_hot) times less rms noise relative to the swing. A filter alone would need a corner near 160 kHz, a time constant of 1 us that takes several microseconds to settle, against the 300 ns of a code. Averaging N decisions a code divides the error by the square root of N.

## Result

The doubled tap, the retimed storage and the second stage of gain 10 to 12 brought one firing's trip error at -3 dBm to 1.28 dB at tt, 0.88 at ss_cold, 1.47 at ss_hot and 2.01 at ff_hot (`make noise` at the four corners, 2026-12-24, circuits of c3e3ab7), and 1.03 to 2.32 dB over the crossings. That is still several times the 1.5 dB of cal_threshold at 3 sigma, so cal_fsm counts its decisions (doc/calibration-decisions.md). The sweep then meets the calibration yield row at each corner's own figures, while the counted tone check does not meet its two rows, because the offset after the storage is drawn once a calibration (doc/notes/cal-tone-check-offset.md). The noise transient at tt fitted 1.04 dB against the 1.06 dB that its injected sources carry (doc/noise-transient.md).
