# Spread table judges |S32|, the detectors judge v(tx)/v(rx)

## What failed

In the .ci/run of commit bcf738d (2026-12-24) the top bench at ss_hot passed codes 1 to 3, where the .ci/run of commit 0e12435 passed codes 1 and 2 and settled them by the pair comparison. Code 3 passed by 5.4 mV at the latch inputs. The spread table (doc/spread-table.md) predicts 1 to 2 at ss_hot, and puts code 3 below the trip even with the trip moved down to 22.5 dB. At ss_cold the top bench's run (1 to 3) and the spread table's (1 to 2) already differed at 0e12435. The applied codes are the same in all of these runs (2 at both corners).

## Cause

Two things move this decision.

First, the spread table and the top bench's printout take TX-to-RX rejection as -20 log |S32|, which compares rx with the available voltage at tx. The detectors compare the node voltages v(tx) and v(rx), and the trip of 24.08 dB (48 to 3) is a ratio of node voltages: the threshold bench drives tx and rx from 50 ohm into 50 ohm, so its v(tx) is half the source's. In receive mode the ring does not load tx with 50 ohm, so v(tx)/v(rx) is |1 + S22| / |S32|, higher than the rejection by an amount that depends on the code. A copy of benches/ring_step.sp cut to AC runs from 2.44 to 2.47 GHz that saves tx as well (scratch, 2026-12-24, circuits of commit bcf738d, extracted core):

| Corner | Code | -20 log 2 v(rx)/v(src), dB | 20 log v(tx)/v(rx), dB | Difference, dB |
|---|---|---|---|---|
| tt | 1 | 18.21 | 18.89 | 0.68 |
| tt | 2 | 24.14 | 25.96 | 1.82 |
| tt | 3 | 29.06 | 31.39 | 2.33 |
| tt | 4 | 26.07 | 28.33 | 2.26 |
| ss_hot | 1 | 26.57 | 28.82 | 2.25 |
| ss_hot | 2 | 28.85 | 31.18 | 2.33 |
| ss_hot | 3 | 22.40 | 24.09 | 1.69 |
| ss_hot | 4 | 16.95 | 17.38 | 0.43 |

Second, code 3 at ss_hot sits on the trip: its v(tx)/v(rx) is 24.09 dB at 2.45 GHz and falls by about 0.77 dB for every 10 MHz (24.86, 24.09, 23.32 and 22.54 dB at 2.44, 2.45, 2.46 and 2.47 GHz). The run of 0e12435 judged the ring at a frequency that its trapezoidal steps raised by up to 28 MHz (doc/notes/top-step-frequency-warp.md), which put code 3 below the trip. With the source pre-warped the ring is judged at 2.45 GHz, and code 3 passes by 5.4 mV, the smallest margin of any decision at the four corners (5.6 mV at half the step). Its decision rests on tenths of a dB, which the tone's frequency within its 5 MHz, the trip's own error at ss_hot and the bench's numerics can each move. Either way the passing run's centre is code 2.

## Fix

Not applied. The spread table is to judge 20 log v(tx)/v(rx), from |1 + S22| / |S32| of the same runs, against the trip, and its margins with the trip moved 1.5 dB either way are to be read again in those terms. Any later model of the ring that takes per-code rejection from the S-parameter tables (the logic bench's model, a yield model) needs the same ratio. Until then the pending list holds it (spread_detector_ratio).
