# Ring node resistance at ss_hot

## What we saw

With every strap 8 um wide on met4 and the ring buses 16 um wide, the core's own row (`ring_node_on_resistance`, at most 1.5 ohm) gave 1.107 ohm at na and 1.017 ohm at nb at tt, but 1.552 ohm at na at ss_hot (`signoff sim signoff/sw_core.toml core --corner ss_hot`, 2026-12-23).

## Cause

The na bus runs above the nb bus so that the two ring nodes never overlap, which leaves the na straps about 34 um long against 14 um for nb. Each na unit had 0.3 ohm of strap and bus at tt, so the node had 0.15 ohm, and the high res corner and 85 C add about a third to that. The shunts alone give about 1.36 ohm at ss_hot.

## Fix

The na straps moved to met5 (0.0275 against 0.046 ohm a square) with a via4 landing on the drain plate, every ring strap widened to 12 um over the gate resistor and shunt, and both buses widened to 24 um. At tt a na unit now carries about 0.18 ohm and a nb unit 0.09 ohm. The row gives 1.038, 1.457 and 0.617 ohm at tt, ss_hot and ff_cold. With a trim bank 1.5 to 1.7 times larger (unit side 7.07 or 7.5 um, or (2, 3, 6) units) the straps grow and ss_hot reached 1.467 to 1.473 ohm in scratch copies, still inside the row.
