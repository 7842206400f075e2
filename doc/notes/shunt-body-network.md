# Off-shunt loss from the kit's body network

## What we saw

The first cut wrote each ring shunt as one `sky130_fd_pr__nfet_01v8` line with `w=400 nf=40`, and rx shunt 1 as `w=800 nf=80`. In receive mode at tt, a scratch copy of the sparam_rx deck gave a best-code isolation of 22.9 dB and a receive loss of 2.85 dB, 0.5 dB worse than the budget. An AC run on the core alone showed 0.61 mS of conductance on an off ring node at code 0, and 1.1 mS at r1. That is more than the tank coils themselves lose.

## Cause

The kit's nfet_01v8 model uses `rbodymod = 1` with fixed body resistances (`rbdb = 50` ohm and the like) for each instance, whatever its width or finger count. A single 400 um device therefore puts its whole drain junction, about 0.14 pF, behind one 50 ohm resistor, and the junction turns into a lossy shunt at 2.45 GHz. The same width written as 40 instances of 10 um put 0.27 pF on the node with 8 uS of loss instead of 226 uS. The nf form is honoured for on-resistance (2.27 ohm for 36 fingers either way) but not for the body network.

## Fix

Every shunt and trim switch in ip/sw_core.spice is now written as repeated 20 um fingers, one instance a finger, which is also how the extracted core will list them. With that change rx shunt 1 went back to the planned size (36 fingers, 720 um), since its off junction no longer loads the receive path. At tt, sparam_rx now gives 23.4 dB at codes 3 and 4 and 2.54 dB of receive loss at code 3, and sparam_tx gives 1.94 dB of transmit loss.
