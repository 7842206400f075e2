# Switch core layout

`sw_core` holds the four ring units, the two rx shunts, their gate resistors and the four trim banks. It is drawn by layout/sw_core.py with klayout.db, flat in one cell, and every size in it comes from ip/sw_core_gen.py, which also writes the schematic ip/sw_core.spice. Change a size in the generator, then remake both:

```
python3 ip/sw_core_gen.py > ip/sw_core.spice
make layout          # build/layout/sw_core.gds, never committed
make layout-image    # doc/img/sw_core_layout.png
```

![sw_core, drawn by layout/sw_core.py](img/sw_core_layout.png)

The picture was made by `make layout-image` on 2026-12-23 from the commit that added this file.

## Floorplan

The core is 223 by 104 um. Four ring columns on a 48 um pitch hold the ring units in the order 1, 3, 4, 2, so the na units sit at the ends and the nb units in the middle (A-B-B-A). The two nodes then see trim banks with the same centroid, and a gradient across the core moves both by the same amount. Rx shunt 1 and rx shunt 2 sit to the right of the ring, and the ground bus runs along the bottom of the whole core.

Each ring column has, from left to right, the gate resistor, the shunt (20 fingers of 20 um on a 0.48 um pitch), a tap, and the three trim switches under their banks. Going up a column there is the ground bus, the return, the source bar, the shunt, the drain plate on met4 that also carries the banks' top plates, the banks, and then the strap up to the node's bus. The nb bus runs on met4 between the two middle columns, and the na bus runs on met5 above it across the whole ring, so the two nodes never overlap.

A trim bit is built from `TRIM_UNITS[bit]` unit MIMs of side `TRIM_UNIT_SIDE`, two rows high, on one met3 bottom plate that runs down to the bit's switch. Bits are 1.5 um apart so that a MIM never comes within 1.34 um of another bit's plate (capm.11). The column pitch, the bank and the strap lengths are all computed from these constants, so the drawing follows a larger trim step without edits. Scratch copies with a unit side of 7.07 and 7.5 um and with (2, 3, 6) units passed both rule decks and LVS.

| Layer | Use |
|---|---|
| li | strip contacts, gate bars, trim gate runs under the source bars |
| met1, met2 | source and drain strips in parallel, trim lines on met2 |
| met3 | MIM bottom plates, gate line |
| met4 | drain plates, MIM top plates, nb bus, straps, returns, ground bus |
| met5 | na bus and na straps |

## Straps as kit metal resistors

A C-only extraction drops metal resistance, and an ohm in series with a ring node costs about 0.2 dB of transmit loss. So every strap, bus and return is drawn under the kit's resistor marker (71/13 on met4, 72/13 on met5) and written in the schematic as `sky130_fd_pr__res_generic_m4` or `_m5` with the same width and length. Magic extracts them as those devices, signoff's LVS matches them, and the extracted netlist keeps them with their corner and temperature coefficients. No fallback extraction was needed.

| Resistor | Layer | w (um) | l (um) | About, at tt (ohm) |
|---|---|---|---|---|
| Rbus1, Rbus2 (na) | met5 | 24 | 62 | 0.071 |
| Rstrap1, Rstrap2 (na) | met5 | 12 | 41.78 | 0.096 |
| Rbus3, Rbus4 (nb) | met4 | 24 | 14 | 0.027 |
| Rstrap3, Rstrap4 (nb) | met4 | 12 | 13.78 | 0.053 |
| Rreturn1 to Rreturn5 | met4 | 8 | 2 | 0.012 |
| Rstrap5 (r1), Rstrap6 (r2) | met4 | 8 | 3 | 0.017 |

The na straps are on met5 because they climb past the nb bus. Note that signoff's LVS compares metal resistors by connection only, not by size, so the drawn and written sizes agree because both come from the same generator functions. Resistance inside the shunts (finger strips and via stacks) is still not extracted. It is about 0.15 ohm a ring node by hand estimate (doc/notes/core-finger-metal.md).

## Ports

| Port | Layer | Where |
|---|---|---|
| na | met5 | centre of the na bus |
| nb | met4 | centre of the nb bus |
| r1, r2 | met4 | top of the rx straps |
| gate | met3 | line across the core at the gate resistors' top contacts |
| t0, t1, t2 | met2 | lines across the ring columns below the source bars |
| vss | met4 | ground bus along the bottom |

## Verification

signoff/sw_core.toml is the core's own configuration (kind analog, corners tt, ss_hot and ff_cold). It asks for zero DRC errors in the kit's KLayout deck and Magic's full rules, an LVS match, and one row on the extracted core: the DC resistance from na or nb to ground in transmit mode, which must stay under the ring budget's 1.5 ohm. Its planted fault (tests/faults/trim_via_missing.patch) leaves via2 out of every trim switch's drain stack, which LVS must catch. In signoff/arbringswitch.toml the core has its `layout` key, so every RF row runs on the extracted core instead of the schematic and its estimated wire loads.

| Run, 2026-12-23 | tt | ss_hot | ff_cold |
|---|---|---|---|
| core.ring_ohm (at most 1.5 ohm) | 1.038 | 1.457 | 0.617 |
| core.na_ohm | 1.038 | 1.457 | 0.617 |
| core.nb_ohm | 0.994 | 1.394 | 0.590 |
| core.r1_ohm | 1.083 | 1.520 | 0.641 |

These come from `signoff sim signoff/sw_core.toml core --corner CORNER`. The DRC decks were run by hand on build/layout/sw_core.gds with the same switches that signoff uses, and gave no marker. LVS matched in `signoff extract signoff/sw_core.toml sw_core`, which also showed the planted fault as a mismatch in a patched copy. `signoff run` was not run on this configuration here.

## RF rows on the extracted core

The transmit rows hold on the extracted core at every corner. The first cut on the schematic gave 1.943 dB and 42.85 dB at tt.

| sparam_tx on the extracted core, 2026-12-23 | tt | ss_cold | ss_hot | ff_hot | Limit |
|---|---|---|---|---|---|
| tx_il (dB) | 1.927 | 2.246 | 2.327 | 1.833 | at most 2.5 |
| tx_iso (dB) | 43.87 | 43.59 | 39.18 | 42.04 | at least 25 |

These come from `signoff sim signoff/arbringswitch.toml sparam_tx --corner CORNER`. The receive side moved. The drawn core puts about 0.3 pF of wiring on each ring node, mostly between the drain and source strips of the shunts, against the 30 fF that the schematic estimated, so the tanks resonate lower and the best code drops.

| sparam_rx at tt, extracted core, 2026-12-23 | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| ANT-TX isolation (dB) | 22.93 | 24.82 | 20.78 | 17.62 | 14.66 | 12.62 | 10.85 | 9.67 |
| ANT-RX loss (dB) | 2.743 | 2.718 | 2.839 | 2.994 | 3.217 | 3.441 | 3.701 | 3.916 |

The best code at tt is now 1, where the schematic had it between 3 and 4, so the tank coils must be re-centred on the extracted core.
