# Detector gate fraction of the doubled tap

## What failed

The doubled sense tap of commit 30a7041 (96 unit MIMs, 10 by 10 um gate MIMs) put 0.479 of v(rx) on the detector gate at 2.45 GHz at tt and 0.520 at ss_hot, where the plan asks for at least 0.5. ss_cold gave 0.522 and ff_hot 0.430.

Runs: `signoff sim benches/tap.toml tap_gain --corner tt,ss_cold,ss_hot,ff_hot` (benches/tap_gain.sp, env_det alone with the bias on, the taps live and the hold nodes fed from their drains), 2026-12-24, with the env_det of commit 30a7041 in a scratch edit.

## Cause

The fraction is the product of three dividers, which a probe of the same run split at tt as follows.

| Step | tt | ff_hot |
|---|---|---|
| rx to the tap node | 0.753 | 0.706 |
| series switch, tap node to csense | 0.950 | 0.950 |
| gate MIM, csense to the gate | 0.670 | 0.641 |
| product | 0.480 | 0.430 |

So the 210 fF gate MIM worked into about 100 fF of gate node (the 40 by 0.5 um detector with its overlaps and Miller part, the shunt switch and the wiring), and it threw away a third of the tap's voltage. The doubled tap had raised only the first step.

## Fix

Both gate MIMs went from 10 by 10 to 13 by 13 um (about 350 fF). The trip ratio stays at 24.08 dB at every corner, because both taps keep equal totals and identical gate networks.

| Gate MIM | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| 10 by 10 um | 0.479 | 0.522 | 0.520 | 0.430 |
| 12 by 12 um | 0.519 | | 0.558 | |
| 13 by 13 um (kept) | 0.534 | 0.577 | 0.572 | 0.482 |
| 14 by 14 um | 0.547 | | 0.584 | |
| 15 by 15 um | 0.557 | | 0.594 | 0.504 |

A 6 um series switch in place of the 4 um one gained under 0.01 at every corner. ff_hot, where the MIMs are low against the transistor capacitance, stays at 0.482. Reaching 0.5 there takes 15 by 15 um, which puts about 560 fF on the 5k gate resistor of the auto-zero loop (2.8 ns against the loop's 4 ns first time constant), so we kept 13 by 13 um (2.2 ns, against 1.6 ns before). The threshold bench's trip moved by 0.25 dB at tt and by up to 0.75 dB at ss_hot, inside cal_threshold_nominal's 1.5 dB but more than the 0.5 dB that the numerics alone give at ss_hot (threshold_step_spread on the pending list). Scratch runs at tt that took one change at a time gave -0.375 and -0.125 dB for the larger gate MIMs alone and +0.125 dB at both tones for the switch gating alone (in an earlier form with an inverter ahead of each NOR), so neither change moves the trip by more than the decisions' own spread there.

| Trip error, dB | tt, -3 dBm | tt, 0 dBm | ss_hot, -3 dBm | ss_hot, 0 dBm |
|---|---|---|---|---|
| env_det of 30a7041 | -0.125 | -0.125 | +0.375 | +0.125 |
| env_det of 32c9caf | +0.125 | +0.125 | -0.375 | -0.125 |

Runs: `signoff sim signoff/arbringswitch.toml threshold --corner tt,ss_hot --samples 0`, 2026-12-24, at both commits.
