# Calibration yield at tt_cold and tt_mim_high

## What failed

The logic bench's yield mode (doc/calibration-decisions.md, 2026-12-24) applied a code under 20 dB of band-worst isolation in 318 of 10,000 calibrations at tt_cold and 267 at tt_mim_high with today's noise, and still 3 and 1 with the halved figures expected of the new chain, against at most 4.

## Cause

Both corners have a code inside the nominal passing run whose detector ratio clears the 24.08 dB trip while its ANT-to-TX isolation over the band does not clear 20 dB. At tt_cold code 2 has a ratio of 25.83 dB and 19.88 dB of isolation, and at tt_mim_high code 1 has 25.35 dB and 18.98 dB. The trip is set on v(tx)/v(rx) at 2.45 GHz, which sits about 6 dB above the band-worst isolation of the same code. So when the code beyond the other end of the run is decided as failing, the run becomes even and the pair comparison can pick the weak code. Counting removes the noise part of that, but the offset is drawn once a calibration and moves every decision together.

## Fix

LEAD 2 with CAP 5, and a cap without a lead decides fail, so a code must show its lead to join the run. That meets the row on the new chain's expected figures. On today's chain the row stays open until the chain's noise and offset are halved. Moving the trip up by about 0.5 dB, or the passing run's edges away from such codes, would be the next step if the new chain falls short.

## Result

On the retimed chain, with each corner's own noise and offset from benches/logic/noise_table.txt, LEAD 2 and CAP 5 apply a low-isolation code in at most 4 of 10,000 calibrations (ff_hot_low_supply and ss_hot_mim_low), which meets the row at its limit. tt_cold and tt_mim_high give 0, since their own noise (1.03 and 1.05 dB a firing) is half of the hottest corner's. Raising the trip was not needed (doc/calibration-decisions.md).
