# Model compresses far earlier than the transistors

## What we saw

The first run of the model records at tt put the model's transmit P1dB at 38.3 dBm, with 0.78 dB of compression at 38 dBm and 2.2 dB at 40 dBm. The same deck with the extracted core gave 0.04 dB at 36 dBm and 0.14 dB at 40 dBm, and a probe copy stepped further gave 0.31, 0.36 and 0.30 dB at 44, 48 and 52 dBm. The transistors have no P1dB in that range at all.

## Cause

sw_unit limits its channel current at isat, and the model bench fits isat to a DC sweep of each node from 0 to vdd with the gate held at vdd by the driver. At tt that gives 190 mA a ring unit, and the model compresses steeply once the shunt current nears it. At RF the gate is not held. It hangs from its 7 kohm res_high_po and follows the drain through the gate capacitance, so the channel stays in triode, and on the negative half the drain junction conducts. A copy of the compression deck at 40 dBm and tt with one ring unit's drain, gate and source saved (2026-12-23, circuits of commit 7c894a8) showed the drain between -0.98 and +1.82 V and the gate following at 0.49 V peak, so the gate-to-drain voltage never fell below 0.51 V. The same deck with the model's isat raised a hundredfold gave under 0.001 dB up to 48 dBm, so what compression the transistors have comes from the core and not from the blocks around it.

## Fix

The model is kept as it is. Its on-resistance and off-state values are what the model bench and the calibration records use, and they do not depend on isat. A current limit that follows the transistors would need the gate resistor, the gate capacitance and the drain junction inside sw_unit. Since a transistor level of the compression deck takes only about 12 s, the records now run the extracted core at nine levels up to 48 dBm and give that curve as the IP's compression. The model's curve stays beside it as a lower bound (doc/model_records.md).
