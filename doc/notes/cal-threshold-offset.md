# Trip spread under mismatch

## What failed

With the detectors auto-zeroed through their own gate-drain loops, the trip no longer depends on the detectors' threshold mismatch. What is left is the comparator's residual offset, mostly the second stage's, divided by the preamp gain and the storage divider (about 5.5 from the detector outputs to latp). A residual offset of 0.6 mV at the preamp input moves the trip by about 1 dB at -3 dBm, where the detector difference changes by about 0.6 mV per dB near the trip.

## Attempt 1: the chain as it stands

`signoff sim signoff/arbringswitch.toml threshold --corner tt -j 4 --out build/cal-thr-mc` (30 samples, 2026-12-23, commit 0b6d990) put 29 of 30 samples within 1.5 dB at both tones. The trip error ranged from -1.375 to +2.125 dB at -3 dBm (sigma 0.72 dB) and from -0.875 to +0.875 dB at 0 dBm (sigma 0.37 dB). Sample 11 missed, at +2.125 dB at -3 dBm and +0.875 dB at 0 dBm. The ratio of its two errors (2.4) is close to the ratio of the detector slopes at the two tones, so it is an input-referred offset and not a memory of the search.

## Attempt 2: more preamp gain

The pair went from 40 to 60 um wide and the loads from 60k to 68k, for about 25 percent more gain. Probe runs of the threshold deck (nominal draw, cut to 1140 ns, 2026-12-23) showed the gain at ss_cold up from 5.7 to 6.5, but at ff_hot the loads dropped 0.78 V and pushed the pair into triode. The gain there fell from 4.7 to 1.8 and the tone check failed with a -3 dBm tone present. The change was dropped. The preamp's headroom is set at ff_hot, where the resistor-referenced bias gives the most current, and at ss_cold, where the lvt pair needs the most gate drive.

## Attempt 3: a second offset storage ahead of the StrongARM

The no-tone margins of attempt 2 show where the residual sits. At the latch inputs their spread over 16 samples was 3.3 to 4.6 mV sigma, while the tone-check step there was only 8 to 19 mV, because the second stage gave a gain of 1.3 to 3. ss_cold sample 9 had 5.9 mV toward fail at the latch inputs and still decided pass, so the StrongARM's own offset reached several millivolts, and sample 15 had almost nothing left ahead of the latch, so the second stage's offset also counted. A StrongARM offset of a few millivolts divided by a gain of 1.3 to 3 is of the same size as the whole 2.4 mV sigma on latp, so the latch was the larger part and the second stage the next. We therefore stored the second stage's output offset as well and raised its gain, so that the StrongARM's offset is divided by both stages.

These changes were made to ip/comparator.spice and were not kept:

| Part | Before | Attempt 3 |
|---|---|---|
| Second-stage loads | 80k | 200k, about 0.5 V drop |
| Second-stage output capacitors | 10 by 10 um MIM | 5 by 5 um MIM |
| StrongARM inputs | second-stage outputs | 10 by 10 um MIM from each second-stage output, transmission gates to a reference on azc2 |
| azc2 | none | azc or azc delayed by two long-L inverters, about 3 ns |
| Tap grounds | azc or azc delayed | azc2 or azc2 delayed |
| Tone-check step | tone_chk and not azc | tone_chk and not azc2 |
| Latch reference (ref2) | none | 140k and 220k from vdd through an enb pfet, 20 by 20 um MIM |

The new devices were placed at the end of the subcircuit, so that a seed should draw the same mismatch as before for the devices that were already there. That was not checked device by device. The first try returned the StrongARM gates to vcm. Their kickback then reached vcm and moved the bias, and ff_hot sample 8 passed the tone check with no tone (doc/notes/cal-latch-reference.md), so the gates got their own reference.

In the no_tone deck at each corner with mismatch off, the second stage's gain from latp to the latch inputs came out at 5.8 (ss_cold) to 7.9 (tt). Its drains sat at 1.23 to 1.47 V against gates at 0.99 to 1.12 V, so it stays in saturation at 1.62 V, and its stored output offset is far inside its linear range. The preamp was not changed.

All runs were made on 2026-12-23 on commit b70df38 with the changes above in the working tree.

| Run | Result |
|---|---|
| Sample 11 alone: the threshold deck of attempt 1's sample 11 (seed 11) with the new cells, run with ngspice and posted with `python -m arbmeas.threshold threshold` | +0.125 dB at -3 dBm and -0.125 dB at 0 dBm (attempt 1: +2.125 and +0.875 dB) |
| `signoff sim signoff/arbringswitch.toml threshold --corner tt,ss_cold,ss_hot,ff_hot -j 2 --samples 0 --out build/cal3-thr-corners` | -0.375 and -0.125 dB at tt, -1.125 and -0.625 dB at ss_cold, -1.875 and -1.375 dB at ss_hot, +0.125 dB at ff_hot (at -3 and 0 dBm) |

So cal_threshold_nominal missed at ss_hot, where attempt 2's circuit gave +0.375 to +0.625 dB, and the acceptance stopped there. The 30-sample cal_threshold run and the top runs were not made with this change.

The shift is about the same in dB at both tones (-1.875 and -1.375 dB at ss_hot), so it is not a fixed input offset, which would be about 2.4 times larger at -3 dBm. Runs of the threshold row with one corner factor changed at a time (`signoff sim signoff/arbringswitch.toml threshold --corner C --samples 0 --at X -j 1`) gave:

| Corner and factor | -3 dBm | 0 dBm |
|---|---|---|
| tt | -0.375 dB | -0.125 dB |
| tt, vdd 1.62 V | -0.375 dB | -0.125 dB |
| tt, 85 C | +0.125 dB | +0.125 dB |
| ss, 1.62 V, 27 C, res and cap high | -1.625 dB | -1.125 dB |
| ss_hot | -1.875 dB | -1.375 dB |

Three more decks, copies of the ss row's deck with only the model includes changed and run with ngspice, separate the kit factors:

| Devices, resistors and capacitors at 1.62 V and 27 C | -3 dBm | 0 dBm |
|---|---|---|
| ss, res and cap typical | -0.125 dB | -0.125 dB |
| ss, res high, cap low | +0.125 dB | +0.125 dB |
| tt, res and cap high | +0.125 dB | -0.125 dB |
| ss, res and cap high | -1.625 dB | -1.125 dB |

Neither slow devices alone nor high capacitance alone moves the trip, only the two together. Going from -25 to 85 C moves it by a further -0.75 dB.

A rerun of the ss_hot deck with the comparator and detector nodes saved (build/cal3-sshot-probe) shows why. The detector difference is still settling when the latch fires. For the firing at 2100 ns it was -1.2 mV at 2060 ns and +0.17 mV at the firing. The second stage, with 200k and about 0.13 pF on each output, follows latp with a time constant of roughly 30 ns at this corner, so the latch sees latp as it was well before the firing. At 2100 ns latp stood 0.2 mV above latn, while the latch inputs were still 12 mV the other way, and the decision at 1800 ns was taken with latp 3.1 mV up but the latch inputs only 0.65 mV up. The StrongARM itself resolved within 2.4 ns of every clock edge, far ahead of az. Only with both slow devices and high capacitance are the detectors and the chain slow enough together for the error to reach a step of the search.

Two more runs of the same probe deck (ss_hot, nominal draw) bound the effect. With the 5 by 5 um MIMs taken off the second-stage outputs in a copy of the cells (build/cal3-sshot-fast), the trip error became -1.375 dB at -3 dBm and -0.875 dB at 0 dBm. The latch inputs still lagged latp there, for example -5.6 mV against latp 0.09 mV up at 2100 ns. The committed circuit in the same deck (build/cal3-sshot-old) gave its recorded +0.625 and +0.375 dB, with the detector difference settling in the same way. So a fourth attempt with this storage needs the second stage's output pole well under 10 ns at ss_hot (a lower load with more current, at the same drop), or more time between the tap release and the firing, before the 30-sample run is worth making.

A first step in that direction was tried on copies of the nominal decks only: the second-stage tail doubled to 8 by 4 um (about 10 uA), the loads halved to 100k and the output MIMs removed, which keeps the gain and the drop and halves the pole. The trip error was then -0.125 dB at tt, -0.625 and -0.375 dB at ss_cold and -1.125 and -0.875 dB at ss_hot (at -3 and 0 dBm, build/cal3-fast2-CORNER). That is inside 1.5 dB but still about 1.5 dB below attempt 2 at ss_hot, and ff_hot, the mismatch runs and the top were not run with it.

## Status

The circuits stay as in attempt 2. cal_threshold still misses with sample 11 at +2.125 dB (29 of 30 within 1.5 dB, attempt 1's run), and attempt 3 was stopped at cal_threshold_nominal.
