# Receive loss at cap high

## What failed

The first cut lost 3.02 dB from ANT to RX at its best code with tt devices and MIM high, and 3.17 dB at ss_hot, against the specification's 3.0 dB (doc/spread-table-first-cut.md).

## Where the power goes

doc/loss-breakdown.md splits the loss at ss_hot, at the code the calibration applies there, by element. The section coils take about three quarters of it: the ring sections about 1.2 dB, because in receive mode the ring's own circulating current runs through all four of them with na swinging nearly as far as ant, and S5 with the 45-degree section about 0.96 dB. With 7 nH tanks the tank coils took 0.32 dB, and with 13 nH they take 0.17 dB. The detector tap at rx, the mismatch at ant and the trim banks take about 0.1 dB each, and the off shunts, straps, rx shunts and rx route together under 0.08 dB. So trim-switch and off-shunt loss are not the lever, and the coils of Q 12 set most of the figure.

## What we changed

| Step | Worst loss at the applied code, 15 spread cases |
|---|---|
| first cut, schematic core | 3.18 dB (ss_hot) |
| section MIMs at 0.88 of value, 7.0 nH tanks, 0.21 pF an end at na and nb, extracted core | 2.95 dB (ss_hot) |
| the same with 13 nH tanks and 0.52 pF an end | 2.82 dB (ss_hot) |

Drawing every section MIM at 0.88 of its value centres the sections on the MIM spread. The loss is convex in the cap corner and climbs much faster above nominal than below. We swept the factor with 7 nH tanks and 0.21 pF an end (sparam_rx at ss_hot, ff_hot and ss_cold on the extracted core, 2026-12-23, scratch edits of commit c272228):

| Factor | ss_hot, least loss over the codes | ff_hot, loss at the best code |
|---|---|---|
| 0.84 | 2.88 dB (code 2) | 2.72 dB |
| 0.88 | 2.96 dB (code 1) | 2.78 dB |
| 0.92 | 2.96 dB (code 1) | 2.70 dB |
| 0.96 | 3.02 dB (code 0) | 2.77 dB |

At 0.84 the peaks move up by about 0.4 code, and with the na and nb ends put back (0.165 pF an end) the whole spread gave 2.94 dB at worst but only 21.7 dB of isolation at the code applied at ss_cold, where 0.88 gave 22.1 dB at worst. We kept 0.88.

The larger tanks (doc/notes/ring-tuning-extracted-core.md) then took 0.13 dB off at ss_hot, because a coil of the same Q loses less the larger it is.

## What is left

At ss_hot the margin is now about 0.18 dB. The next levers are the detector tap at rx, which belongs to the calibration analog, and the ring's loading of the antenna node, which is set by the section impedances.
