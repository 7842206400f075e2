# Trim range too narrow for the corners

## What failed

The top bench at the four corners (signoff sim top, nominal draw, 2026-12-22) calibrated correctly at each of them, but the best code of its own S-parameter sweep moved from 4 at tt to 1 at ss_cold and ss_hot and to 7 at ff_hot. At the slow corners the applied code 1 leaves the antenna node detuned, and the receive loss reaches 3.08 dB (ss_cold) and 3.17 dB (ss_hot) against 3.0 dB. At ff_hot the passing run is codes 4 to 7, cut off by the top code, so its centre 5 gives 19.88 dB against 20 dB while code 7 gives 24.07 dB.

## Cause

We had budgeted for the node susceptance to move by about 6 mS between the capacitor corners, two to three codes. The off capacitance of the shunts and the MIM both move, and the shunt junctions also move with temperature, so the spread is about six codes of 1.74 mS each. Code 3.5 is centred at tt, and neither end has room.

## Fix

Not done yet. The trim bank needs a larger range (a larger LSB, or a fourth bit) with the tank coils re-centred, and the receive loss at the slow corners needs the antenna node to be tuned at the code the calibration applies. Both belong to the corner work. Until then rx_il and rx_iso stand in signoff/pending with these figures.
