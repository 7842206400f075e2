# Detector start-up before the flush firing

## What failed

With the gate-drain auto-zero, each detector's gate bias lives on a 1 pF hold node that is charged only while az is high. In the first threshold run of this design (signoff sim signoff/arbringswitch.toml threshold --corner tt --samples 0, 2026-12-23) az rose for the first time at the flush firing, 700 ns after bias_en. Until then both hold nodes sat at 0 V, the detectors were off and sense and ref stood at vdd, so the preamp pair was off too. The flush auto-zero had to start the detectors from nothing, and charging a hold node through the 150k load takes some 300 ns, against the 100 ns that the flush lasts. Sense and ref were still drifting by 23 mV through the tone check, the storage nodes were 70 mV away from vcm when azc released them, and the tone check failed with a -3 dBm tone present.

## Fix

The comparator now holds auto-zero from bias enable until the first firing. A small set-reset latch (cold) is set while enb is high and cleared by the delayed clock of the first firing, and az, azc and the tap grounds follow (ck and ckd) or cold. The flush firing therefore ends an auto-zero that has lasted 800 ns with the bias on, and the detectors are settled when the tone check fires. The latch needs enb from the bias block, so the comparator gained that port.

With the fix the nominal tone check passes at tt, and the threshold bench gave a trip error of -0.125 dB at both tones (same command as above).
