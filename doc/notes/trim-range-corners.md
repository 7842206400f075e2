# Trim range too narrow for the corners

## What failed

The top bench at the four corners (signoff sim top, nominal draw, 2026-12-22) calibrated correctly at each of them, but the best code of its own S-parameter sweep moved from 4 at tt to 1 at ss_cold and ss_hot and to 7 at ff_hot. At the slow corners the applied code 1 leaves the antenna node detuned, and the receive loss reaches 3.08 dB (ss_cold) and 3.17 dB (ss_hot) against 3.0 dB. At ff_hot the passing run is codes 4 to 7, cut off by the top code, so its centre 5 gives 19.88 dB against 20 dB while code 7 gives 24.07 dB.

## Cause

We had budgeted for the node susceptance to move by about 6 mS between the capacitor corners, two to three codes. The off capacitance of the shunts and the MIM both move, and the shunt junctions also move with temperature, so the spread is about six codes of 1.74 mS each. Code 3.5 is centred at tt, and neither end has room.

## Fix

The trim step is now 1.64 times the first cut's. Each bit is built from unit MIMs of 7.43 um (115 fF), 1, 2 and 4 of them, so a node gains 230 fF a code, and the trim switches are doubled (2, 4 and 8 fingers of 20 um) so that their off capacitance stays about a quarter of the MIM. The tank coils and the section capacitors at na and nb were re-centred on the extracted core (doc/notes/ring-tuning-extracted-core.md). The spread of the 15 cases then puts the best code between 2 and 5, and at the 24 dB trip moved 1.5 dB either way every passing run has a failing code on each side. doc/spread-table.md holds the table.
