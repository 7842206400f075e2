# Receive loss of a grounded detector tap

## What failed

Commit 30a7041 doubled the sense tap to 96 unit MIMs and left it grounded outside a calibration, as the 48-unit tap had been. The comparator holds the tap grounds on while the bias is off, so in the receiver's own state (tx_en low, bias off) the 250 fF tap hung from rx through the 100-ohm ground switch (about 140 ohm at ss_hot, where the gate sees 1.62 V). The receive loss at the best code went up by far more than the 0.27 dB that R (omega C)^2 predicted:

| Corner, best code | 48 units, grounded | 96 units, grounded | No sense tap |
|---|---|---|---|
| tt, code 3 | 2.338 dB | 2.563 dB | 2.226 dB |
| ss_hot, code 2 | 2.581 dB | 2.942 dB | 2.381 dB |

So the doubled tap cost 0.56 dB at ss_hot and left 0.06 dB of margin to the specification's 3.0 dB.

Runs: sparam_rx on the extracted core, 2026-12-24, `signoff sim signoff/arbringswitch.toml sparam_rx --corner tt,ss_hot`, at commit 30a7041, with the env_det of commit 4833da5 for the 48-unit column, and with the 96 sense MIMs tied to vss in place of rx (scratch edit) for the last column.

## Cause

The AC run of env_det (benches/tap_gain.sp) puts the grounded tap at 225 fF and 1.25 mS at rx at tt, and at 229 fF and 2.29 mS at ss_hot. The conductance is nearly twice the estimate at ss_hot because the switch resistance rises with the slow corner, the heat and the low supply together. The 225 fF also sits on the rx end of the 45-degree section, whose own MIM is only 114 fF, so the receive path is detuned as well as loaded.

## Fix

Each tap switch is now enabled by a NOR of the opposite control line and enb inside env_det, so with the bias off both the ground and the series switches of both taps are off and the taps float. Floating, the sense tap loads rx with 15 fF and 47 uS at tt (17 fF and 43 uS at ss_hot), most of the conductance being its 20k bias resistor. On the extracted core at commit 32c9caf the tap then costs 0.011 dB at ss_hot (best code 2, 0.011 to 0.019 dB over the codes) and 0.013 dB at tt (code 3), against a run with the tap tied to vss. The r2 end of the 45-degree section gives up the 16 fF that the floating tap adds.

Note that a floating tap follows rx at about 0.94 of its swing, where the grounded tap held its node still. By arithmetic, not by a run, the off switches' drain junctions on the tap node start to conduct near 0.5 V of peak swing at rx, which is about 7 dBm at the antenna in receive mode. The receive path's own linearity runs should include the tap for signals of that size.

## The calibration's view

The tap now loads rx in three ways: floating in the receiver's own state (15 fF), live through the series switch and the gate MIM during a decision (71 fF and 282 uS at tt, 74 fF and 367 uS at ss_hot) and grounded while the chain auto-zeroes (225 fF). A decision sees the live tap, so the ring that the detectors judge is loaded at rx by about 56 fF more than the ring that the receiver uses. Before this change it was loaded by about 160 fF less, since the receiver then saw the grounded tap.

The table compares, per code at 2.45 GHz, the receive-mode rejection -20 log |S32| (bias off) with what the detectors compare with the trip, 20 log |1 + S22| / |S32| = 20 log v(tx)/v(rx) in a decision state (bias on, az_live high, so both taps live). Runs: sparam_rx on the extracted core at commits 30a7041 and 32c9caf, and a scratch copy of it with bias_en and az_live driven high and 1 GH feeds holding the detector gates at their auto-zero bias, 2026-12-24.

| Corner | Code | -20 log \|S32\|, before | after | 20 log v(tx)/v(rx) in a decision, before | after |
|---|---|---|---|---|---|
| tt | 1 | 18.43 | 18.08 | 18.84 | 18.83 |
| tt | 2 | 24.37 | 24.03 | 25.94 | 25.92 |
| tt | 3 | 29.27 | 28.97 | 31.35 | 31.34 |
| tt | 4 | 26.30 | 25.98 | 28.28 | 28.29 |
| ss_hot | 1 | 26.80 | 26.21 | 28.53 | 28.52 |
| ss_hot | 2 | 29.28 | 28.76 | 31.16 | 31.13 |
| ss_hot | 3 | 22.90 | 22.43 | 24.20 | 24.21 |
| ss_hot | 4 | 17.42 | 16.77 | 17.26 | 17.25 |

The detectors' view moves by under 0.05 dB at every code, so the calibration's decisions do not change. The receive-mode |S32| falls by 0.3 to 0.65 dB, and it now lies within 0.15 dB of the |S32| of the decision state at every code (0.25 to 0.6 dB before). So the part of the gap that came from the tap's state is gone, and what remains between the spread table's rejection and the detectors' ratio is the |1 + S22| term of doc/notes/spread-detector-ratio.md, now 0.75 to 2.4 dB over codes 1 to 4 at tt and 0.5 to 2.4 dB at ss_hot. The receive-mode isolation of the specification (ANT to TX, band-worst) rose by 0.35 to 0.66 dB at the best codes of the four corners, and every passing run and applied code of the spread table stayed as it was at commit a6de835.
