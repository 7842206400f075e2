# Latch offset in the 30-sample run

## What failed

A 30-sample run of the threshold bench at tt, made after the fixes for kickback, had 22 of 30 samples outside 1.5 dB (sigma of the printed figure 3.1 dB, many at the end of the 4 dB search span). A few single-seed runs showed that the StrongARM (2 um by 0.5 um input pair, minimum cross-coupled devices) was the largest part, since only the two preamp stages, a gain of about 35, divide its offset.

## Fix

The StrongARM input pair went to 8 um by 1 um and the cross-coupled devices to 2 um by 0.5 um. The kickback capacitors on the second stage keep the larger pair from flipping decisions. In the next 30-sample run the 0 dBm spread fell to a sigma of 1.0 dB, which still misses the row, as the detector swing at the trip is only about 1.3 mV.

## Start-up

A transient at tt with calibration timing (bias_en rising 1 us before the first decision) showed the bias taking about 600 ns to settle with 0.46 pF on nbias and pbias, so the warm-up auto-zero ended only 150 ns before the first decision. Both capacitors went down to 55 fF, and the warm-up now ends about 460 ns before it.
