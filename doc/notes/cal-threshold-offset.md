# Trip spread under mismatch

## What failed

With the detectors auto-zeroed through their own gate-drain loops, the trip no longer depends on the detectors' threshold mismatch. What is left is the comparator's residual offset, mostly the second stage's, divided by the preamp gain and the storage divider (about 5.5 from the detector outputs to latp). A residual offset of 0.6 mV at the preamp input moves the trip by about 1 dB at -3 dBm, where the detector difference changes by about 0.6 mV per dB near the trip.

## Attempt 1: the chain as it stands

`signoff sim signoff/arbringswitch.toml threshold --corner tt -j 4 --out build/cal-thr-mc` (30 samples, 2026-12-23, commit 0b6d990) put 29 of 30 samples within 1.5 dB at both tones. The trip error ranged from -1.375 to +2.125 dB at -3 dBm (sigma 0.72 dB) and from -0.875 to +0.875 dB at 0 dBm (sigma 0.37 dB). Sample 11 missed, at +2.125 dB at -3 dBm and +0.875 dB at 0 dBm. The ratio of its two errors (2.4) is close to the ratio of the detector slopes at the two tones, so it is an input-referred offset and not a memory of the search.

## Attempt 2: more preamp gain

The pair went from 40 to 60 um wide and the loads from 60k to 68k, for about 25 percent more gain. Probe runs of the threshold deck (nominal draw, cut to 1140 ns, 2026-12-23) showed the gain at ss_cold up from 5.7 to 6.5, but at ff_hot the loads dropped 0.78 V and pushed the pair into triode. The gain there fell from 4.7 to 1.8 and the tone check failed with a -3 dBm tone present. The change was dropped. The preamp's headroom is set at ff_hot, where the resistor-referenced bias gives the most current, and at ss_cold, where the lvt pair needs the most gate drive.
