# Switch core layout

`sw_core` holds the four ring units, the two rx shunts, their gate resistors and the four trim banks. It is drawn by layout/sw_core.py with klayout.db, flat in one cell, and every size in it comes from ip/sw_core_gen.py, which also writes the schematic ip/sw_core.spice. Change a size in the generator, then remake both:

```
python3 ip/sw_core_gen.py > ip/sw_core.spice
make layout          # build/layout/sw_core.gds, never committed
make layout-image    # doc/img/sw_core_layout.png
```

![sw_core, drawn by layout/sw_core.py](img/sw_core_layout.png)

The picture was made by `make layout-image` on 2026-12-23 at commit dd9e9a3.

## Floorplan

The core is 247 by 107 um. Four ring columns on a 54 um pitch hold the ring units in the order 1, 3, 4, 2, so the na units sit at the ends and the nb units in the middle (A-B-B-A). The two nodes then see trim banks with the same centroid, and a gradient across the core moves both by the same amount. Rx shunt 1 and rx shunt 2 sit to the right of the ring, and the ground bus runs along the bottom of the whole core.

Each ring column has, from left to right, the gate resistor, the shunt (20 fingers of 20 um on a 0.48 um pitch), a tap, and the three trim switches under their banks. Going up a column there is the ground bus, the return, the source bar, the shunt, the drain plate on met4 that also carries the banks' top plates, the banks, and then the strap up to the node's bus. The nb bus runs on met4 between the two middle columns, and the na bus runs on met5 above it across the whole ring, so the two nodes never overlap.

A trim bit is built from `TRIM_UNITS[bit]` unit MIMs of side `TRIM_UNIT_SIDE`, two rows high, on one met3 bottom plate that runs down to the bit's switch. Bits are 1.5 um apart so that a MIM never comes within 1.34 um of another bit's plate (capm.11). The column pitch, the bank and the strap lengths are all computed from these constants, so the drawing follows a larger trim step without edits. The trim step is now 115 fF a unit (7.43 um), so bit 0 adds 230 fF to a node, with 2, 4 and 8 switch fingers for bits 0 to 2. That took the column pitch from 48 to 54 um and lengthened the na bus and straps.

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
| Rbus1, Rbus2 (na) | met5 | 24 | 71 | 0.081 |
| Rstrap1, Rstrap2 (na) | met5 | 12 | 45.1 | 0.103 |
| Rbus3, Rbus4 (nb) | met4 | 24 | 17 | 0.033 |
| Rstrap3, Rstrap4 (nb) | met4 | 12 | 17.1 | 0.066 |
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

| Run, 2026-12-23, commit 258f92c | tt | ss_hot | ff_cold |
|---|---|---|---|
| core.ring_ohm (at most 1.5 ohm) | 1.047 | 1.470 | 0.623 |
| core.na_ohm | 1.047 | 1.470 | 0.623 |
| core.nb_ohm | 1.003 | 1.407 | 0.597 |
| core.r1_ohm | 1.083 | 1.520 | 0.641 |

These come from `signoff sim signoff/sw_core.toml core --corner tt,ss_hot,ff_cold`. The longer na bus and straps of the larger trim bank cost about 0.01 ohm at ss_hot, which leaves 0.03 ohm of margin there. `signoff run signoff/sw_core.toml` passed on the same commit and again at commit 26b5d4d with zero DRC errors in both decks, an LVS match, the row met at all three corners and the planted fault caught by LVS (sw_core.area_um2 = 26459).

## RF rows on the extracted core

Every RF row runs on the extracted core. The transmit rows hold at every corner.

| Extracted core, 2026-12-23, commit a6de835 | tt | ss_cold | ss_hot | ff_hot | Limit |
|---|---|---|---|---|---|
| tx_il (dB) | 1.810 | 1.915 | 1.994 | 1.909 | at most 2.5 |
| tx_iso (dB) | 43.68 | 43.62 | 39.27 | 41.80 | at least 25 |
| comp20 (dB) | 0.004 | 0.005 | 0.006 | 0.005 | at most 1 |
| comp24 (dB) | 0.007 | 0.008 | 0.011 | 0.008 | at most 1, stretch |
| settle (ns) | 7.4 | 6.6 | 7.8 | 7.8 | at most 50 |

These come from `signoff sim signoff/arbringswitch.toml sparam_tx compression switching --corner tt,ss_cold,ss_hot,ff_hot`. The drawn core puts about 0.3 pF of wiring on each ring node, mostly between the drain and source strips of the shunts, against the 30 fF that the schematic estimated. The tank coils, the section capacitors at na and nb and the rx branch ends at r1 and r2 were re-centred on it (doc/notes/ring-tuning-extracted-core.md, doc/notes/receive-loss-cap-high.md), and the receive side at every code, corner and crossing is in doc/spread-table.md. At tt it reads:

| sparam_rx at tt, extracted core | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| ANT-TX isolation (dB) | 11.58 | 15.39 | 20.41 | 26.00 | 22.13 | 16.65 | 12.96 | 10.55 |
| ANT-RX loss (dB) | 3.25 | 2.78 | 2.49 | 2.34 | 2.38 | 2.61 | 2.91 | 3.22 |

No estimated wire load of the core is left in a netlist that an RF row uses. The analog top keeps estimates only for the routes between blocks outside the core (the RF taps, the section and coil routes in tx_ring and rx_branch, and the driver outputs up to the core's edge). The gate driver no longer carries the gate and trim lines across the core.
