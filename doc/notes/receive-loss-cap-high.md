# Receive loss at cap high

## What failed

The first cut lost 3.02 dB from ANT to RX at its best code with tt devices and MIM high, and 3.17 dB at ss_hot, against the specification's 3.0 dB (doc/spread-table-first-cut.md).

## Where the power goes

doc/loss-breakdown.md splits the loss at ss_hot, at the code the calibration applies there, by element. The section coils take about three quarters of it: the ring sections about 1.0 dB, because in receive mode the ring's own circulating current runs through all four of them with na swinging nearly as far as ant, and S5 with the 45-degree section about 0.8 dB. The rest is the mismatch at ant (0.27 dB), the tank coils (0.14 dB), the detector tap at rx (0.13 dB) and the trim banks (0.08 dB), and the off shunts, straps, rx shunts and rx route together take under 0.07 dB. So trim-switch and off-shunt loss are not the lever, and the coils of Q 12 set most of the figure.

## What we changed

| Step | Worst loss at the applied code, 15 spread cases |
|---|---|
| first cut, schematic core | 3.18 dB (ss_hot) |
| section MIMs at 0.88 of value, 7.0 nH tanks, 0.21 pF an end at na and nb, extracted core | 2.95 dB (ss_hot) |
| the same with 13 nH tanks and 0.52 pF an end | 2.82 dB (ss_hot) |
| the same with the rx branch ends at r1 and r2 set for least loss | 2.59 dB (ss_hot) |

Drawing every section MIM at 0.88 of its value centres the sections on the MIM spread. The loss is convex in the cap corner and climbs much faster above nominal than below. We swept the factor with 7 nH tanks and 0.21 pF an end (sparam_rx at ss_hot, ff_hot and ss_cold on the extracted core, 2026-12-23, scratch edits of commit c272228):

| Factor | ss_hot, least loss over the codes | ff_hot, loss at the best code |
|---|---|---|
| 0.84 | 2.88 dB (code 2) | 2.72 dB |
| 0.88 | 2.96 dB (code 1) | 2.78 dB |
| 0.92 | 2.96 dB (code 1) | 2.70 dB |
| 0.96 | 3.02 dB (code 0) | 2.77 dB |

At 0.84 the peaks move up by about 0.4 code, and with the na and nb ends put back (0.165 pF an end) the whole spread gave 2.94 dB at worst but only 21.7 dB of isolation at the code applied at ss_cold, where 0.88 gave 22.1 dB at worst. We kept 0.88.

The larger tanks (doc/notes/ring-tuning-extracted-core.md) then took 0.13 dB off at ss_hot, because a coil of the same Q loses less the larger it is.

Last, the end capacitors of the rx branch were set on the extracted core. The schematic had given S5 0.81 pF at r1 and the 45-degree section 0.54 and 0.43 pF, but the drawn rx shunt 1 brings about 0.2 pF of strip wiring to r1 and the ring loads ant with about 7 mS. We swept them at tt and ss_hot and then over the 15 spread cases (sparam_rx on the extracted core, 2026-12-23, scratch copies of commit 5b5478b). Taking 0.3 pF from r1 and 0.3 pF from r2 gave the least worst-case loss short of leaving r2 with almost no MIM:

| S5 at r1, 45-degree at r1 and r2 (pF) | Worst loss at the applied code | Worst isolation at an applied code |
|---|---|---|
| 0.81, 0.54, 0.43 | 2.82 dB | 23.61 dB |
| 0.51, 0.54, 0.23 | 2.63 dB | 23.87 dB |
| 0.41, 0.54, 0.23 | 2.63 dB | 23.75 dB |
| 0.61, 0.54, 0.13 | 2.61 dB | 24.17 dB |
| 0.51, 0.54, 0.13 | 2.59 dB | 24.07 dB |
| 0.51, 0.54, 0.05 | 2.57 dB | 24.22 dB |

We kept 0.51, 0.54 and 0.13 pF. The mismatch at ant grows (0.27 dB against 0.10 dB) but the section coils carry less current.

## What is left

At ss_hot the margin is now about 0.4 dB. The next levers are the detector tap at rx, which belongs to the calibration analog, and the ring's loading of the antenna node, which is set by the section impedances.
