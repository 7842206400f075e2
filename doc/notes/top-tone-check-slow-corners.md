# Tone check fails at the slow corners

## What failed

The top bench on the extracted core (`signoff sim signoff/arbringswitch.toml top --corner tt,ss_cold,ss_hot,ff_hot --samples 0`, 2026-12-23, commit 19ac3ff) calibrated at tt to code 3 with cal_done, giving 23.48 dB of receive-mode isolation and 2.785 dB of receive loss. At ss_cold and ss_hot the tone check failed, so cal_fsm raised cal_err and kept the reset code 4, which gives only 12.3 dB (ss_cold) and 11.9 dB (ss_hot) of isolation and 3.56 and 3.67 dB of receive loss.

## Cause

cal_fsm now makes one tone-check decision before the sweep, but cal_sense does not use tone_chk yet, so that decision is the ordinary comparison of the rx leakage with the trip at the code in force. At the slow corners code 4 lies two to three codes above the best code and its TX-to-RX rejection is 16.5 dB (ss_cold) and 15.8 dB (ss_hot), far below the trip, so the check reads "no tone". At tt code 4 passes (24.9 dB), which is why tt calibrates. The larger trim step makes this more likely, because a code away from the best now costs more rejection. Note also that the tx node itself swings about 2 dB less at code 4 at the slow corners than at tt (|1 + S22| of 1.03 against 1.26), and the tone check must hold its margin over that too.

The same happened after the ring and the rx branch were re-centred (same command, commit 3fc3276). tt applied code 3 with cal_done (26.02 dB, 2.344 dB) and ff_hot applied code 5 after comparing its two middle codes (25.89 dB, 2.296 dB), but ss_cold and ss_hot again kept code 4 with cal_err (14.43 and 13.90 dB, 3.115 and 3.230 dB).

## Fix

The tone check belongs to the calibration analog: with tone_chk asserted the sense tap is grounded and the known offset toward fail is switched in, so the decision no longer depends on the code in force (doc/calibration-analog.md). With that cal_sense in place, the top bench in the .ci/run of commit 7380cab (2026-12-23) passed its tone check at every corner and applied code 2 at ss_cold (27.12 dB, 2.495 dB) and at ss_hot (25.53 dB, 2.581 dB), as the spread table (doc/spread-table.md) predicts.
