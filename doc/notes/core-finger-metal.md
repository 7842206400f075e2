# Metal resistance inside the shunts

## What we saw

The extraction is capacitance only, and only the straps, buses and returns are drawn as kit metal resistors. Our first drawing carried each source and drain strip on a single 0.23 um met1 line over the 20 um finger, and sent the source current down through 4.5 um of that line to a ground bar below the trim lines. Working it by hand, a unit's ten drain strips and eleven source strips came to about 0.7 ohm of metal, plus about 0.2 ohm in the source tails, in series with a 2 ohm unit. None of it appears in the extracted netlist, so the RF rows would have looked 0.1 to 0.2 dB better than silicon.

## Cause

A uniformly fed strip of resistance R adds R/3 in series. A 0.23 um met1 strip over 20 um is 10.9 ohm, and ten of them in parallel still leave 0.36 ohm on each side of the channel.

## Fix

Every strip is now 0.3 um of met1 with 0.3 um of met2 above it, joined by a via1 every 0.32 um. The trim lines moved below the source bar, and the switch gates reach them on li under the bar, so the source tails are about 1 um long. The gate line moved to met3, since met2 now covers the fingers. By the same hand estimate a unit carries about 0.3 ohm of finger metal, or 0.15 ohm a ring node. That is still not in the extracted core. The vias of the drain and source stacks (a few hundredths of an ohm) are not in it either.

We tried Magic's resistance extraction (`parasitics = "rc"` in a scratch copy of signoff/sw_core.toml) to measure this instead of estimating it, and Magic crashed (exit -11) while extracting the flat cell, so the figure above stays a hand estimate.

## What the fix costs

The doubled strips couple each drain strip to its source neighbours on two layers. Magic puts 111 fF between the drain and source nets of every ring unit, and about 157 fF in all on each unit's drain net, so a ring node carries about 0.3 pF of wiring. At tt, sparam_rx on the extracted core put the best code at 1 (24.8 dB), where the schematic with its estimated wire loads had it between 3 and 4 (`signoff sim signoff/arbringswitch.toml sparam_rx --corner tt`, 2026-12-23). We kept the doubled strips because this capacitance is in the extracted netlist, where the tanks can be tuned to it, while the finger resistance it replaces was invisible to every row. The tanks must be re-centred on the extracted core.
