# First DRC and LVS runs of the drawn core

Three faults showed up in the first drawings of `sw_core`. Each was found by running the kit's KLayout deck (sky130A_mr.drc with feol, beol and offgrid), Magic's full rules, or `signoff extract signoff/sw_core.toml sw_core`, on 2026-12-23.

## Gate resistors missing from LVS

The first LVS run found no res_high_po in the layout, and each shunt gate was a net of its own. Magic reads a high-resistance poly body only where poly, its resistor marker (66/13), rpm, psdm and npc all overlap. We had drawn npc only around the two contacts, as for a gate contact. The fix draws npc over the whole resistor, contacts included, as Magic's own generator does.

## Off-grid cuts

The KLayout deck then flagged about 1,500 via, via2 and via3 cuts of 0.145 or 0.155 um. Each array was centred in its metal and then every edge was snapped to the 5 nm grid on its own, so a cut could gain or lose a grid step. The fix snaps only the array's origin and adds the exact cut size and pitch in database units.

## N-diffusion too far from a tap

With the first corrected script, Magic's full rules (LU.2) reported 42 diffusion strips more than 15 um from a p-tap: the bit-2 trim switches, 22 um from the one tap beside each shunt, and every strip of rx shunt 1, which had no tap of its own. The KLayout deck has no such rule. The fix puts a tap to the right of every trim switch, where it joins the switches' ground bar, and a tap on each side of rx shunt 1. The one on its left has its own stack down to the ground bus, because the shunt's source is s5 and not vss.
