# Auto-zero switch at the detector gates

## What failed

The first auto-zero shorted each detector gate to vgate (about 0.98 V) through an nmos, later a transmission gate. In a threshold deck run at tt (one transient at a rejection of 22 dB, outside the search), the switch left about 60 to 90 percent of the tone on the gates, because at that gate voltage neither device is well on. The wide transmission gate also dumped its channel charge into vgate, which has an 80 ns time constant, so both gates drifted by about 10 mV through the decision window and hid the 1.5 mV detector swing.

## Fix

Each input now reaches its gate through a tap node and a second MIM. The auto-zero switch is an nmos from the tap to ground, fully on at 1.8 V of gate drive, and its charge lands on the tap, which a 20k return clears in a few ns. The gates keep their own 50k feed from vgate and never see a switch. With this, the gate keeps about 22 percent of the tone during auto-zero and vgate moves by 0.3 mV.
