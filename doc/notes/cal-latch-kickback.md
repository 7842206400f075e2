# Comparator decisions flipped by the latch

## What failed

The threshold bench at tt (nominal, no mismatch) first put the trip 1.6 dB low, and after a resize 2.1 dB high at 0 dBm and 5.3 dB high at -3 dBm, although the preamp and storage nodes showed the right sign. Two causes were seen in the waveforms of one decision.

- The StrongARM inputs hung on the offset-storage capacitors, which float at the clock edge. The kickback of the 8 um wide input pair swung them by several mV in the wrong direction and reversed decisions of a few mV.
- The SR latch gates were driven straight from the StrongARM outputs. Their gate capacitance depends on the state the SR latch holds, so the latch favoured its previous decision.

## Fix

A second resistively loaded stage now sits between the storage nodes and the StrongARM, with 0.2 pF on each output to absorb kickback. Two equal inverters buffer the StrongARM outputs into a NOR SR latch, so both outputs see the same load whatever the latch holds. The nominal trip then came within 0.05 dB of the nominal ratio at both tone levels.
