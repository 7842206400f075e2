# Seeded noise sources in the noise transient

## What failed

The first cut of benches/noise_transient.sp put each detector's drain-current noise in a current source with a gaussian trrandom. Beside a 1k resistor such a source held one value for the whole run (an rms of 2.16 V from a 1 mA source over 4 us, with every sample equal), so the decisions would have seen a fixed offset and no noise. Voltage sources with the same trrandom gave the right rms (1.002 V for 1 V).

With the sources as voltage sources, the silent run then stopped at the rise of bias_en (100 ns) with "Timestep too small ... trouble with node ven#branch". Removing the trrandom sources, and nothing else, let it run. The same stop came back at a 40 ps step when the draws were moved to 0.5 ns past the clock corners.

## Cause

ngspice 45 draws a new trrandom value only for voltage sources. Every draw of a trrandom source is a breakpoint, and the likely cause of the stop is a draw close to a PWL corner of the enable, which leaves the step control a breakpoint pair it cannot step between. This was not run down in ngspice's source.

## Fix

Each source is a trrandom voltage source on its own node, turned into a current by a B source (1 A/V) that a PWL gate multiplies. The draws start at 0.37 ns, so they stay 0.22 ns or more from every corner of the deck (whole nanoseconds and 0.15 ns past them). The silent runs at 80 and 40 ps and both noisy runs then ran to the end.
