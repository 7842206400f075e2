# Time steps of the carrier transients

Every transient whose figure rests on the 2.45 GHz carrier runs at a fixed maximum step. A step is kept where a run at half of it, at tt with the nominal draw, gives the same decisions and moves each figure by no more than 0.02 dB or the bench's own resolution. This page gives the kept step of each bench, the run at half of it, and what the finer runs of the threshold bench showed beyond that.

## Trapezoidal steps and the ring

A trapezoidal step h acts as a bilinear map, so each linear part of the circuit answers a tone sampled at f as it would answer (2/h) tan(pi f h) in continuous time. For 2.45 GHz that is 2.4517 GHz at 6 ps, 2.4570 GHz at 12 ps, 2.4783 GHz at 24 ps and 2.5679 GHz at 48 ps. The receive-mode ring cancels sharply in frequency, so at 24 ps the top bench judged each code about 28 MHz above the tone (doc/notes/top-step-frequency-warp.md).

The top bench therefore drives the ring from a source at atan(pi f h) / (pi h), which the step maps back onto 2.45 GHz. The ring_step bench checks this on the extracted core at tt: the TX-to-RX rejection of codes 2 and 4 (the edges of tt's passing run) from fixed-step transients, with the tone as given and pre-warped.

| Step | Seen at | Code 2, tone as given | Code 2, pre-warped | Code 4, tone as given | Code 4, pre-warped |
|---|---|---|---|---|---|
| 6 ps | 2.4517 GHz | 24.44 dB | 24.32 dB | 25.75 dB | 25.86 dB |
| 12 ps | 2.4570 GHz | 24.81 dB | 24.32 dB | 25.42 dB | 25.86 dB |
| 24 ps | 2.4783 GHz | 26.34 dB | 24.32 dB | 23.98 dB | 25.86 dB |
| 48 ps | 2.5679 GHz | 30.50 dB | 24.32 dB | 18.04 dB | 25.86 dB |

Pre-warped, the rejection at 48 ps is within 0.005 dB of that at 6 ps. The AC run at 2.45 GHz gives 24.14 and 26.07 dB. The transient differs from it by about 0.2 dB at every step, which is the 0 dBm tone's own effect. The pre-warp holds only while the step stays at its nominal size. Where codes far from the null leak strongly, the error control shortens about a quarter of the steps to about 45 ps (1.6 to 2.5 us at ss_hot), which show the source about 14 MHz low. So the top bench writes every step, and arbmeas/top.py refuses a record where the frequency that the steps show the ring, averaged over any clock cycle, strays from 2.45 GHz by more than the tone's specified 5 MHz. At tt it strays by at most 1.3 MHz and at ss_hot by 2.3 MHz. At reltol=1e-4 the error control took every step under 48 ps, so the calibration keeps reltol=1e-3 (with xtrtol=7, since the bridges and d_cosim make ngspice cut trtol to 1).

## Kept steps

All runs below come from `make step-convergence` on 2026-12-24 at commit 8d3e36b, at tt with the nominal draw, on the machine that ran the .ci/run of commit 55caa82. CPU is that of each run and its children, with four runs side by side.

| Bench | Kept step | CPU | Half step | CPU | Decisions at half the step | Figures, kept / half |
|---|---|---|---|---|---|---|
| top (calibration, tone pre-warped) | 48 ps | 3.9 min | 24 ps | 7.6 min | same firings, code 3 applied | route_db -2.2759 / -2.2747 dB, cal_idd_ua 60.003 / 60.006 uA |
| threshold | 80 ps | 1.0 min | 40 ps | 2.1 min | same at both tones | error_db -0.125 / -0.125 dB at -3 and at 0 dBm (0.25 dB search step) |
| no_tone | 1 ns | 0.07 min | 0.5 ns | 0.08 min | check fails at both | check_margin_mv 13.725 / 13.725 mV |
| compression | 2 ps | 0.7 min | 1 ps | 1.2 min | none | comp20_db 0.0041 / 0.0041 dB, comp24_db 0.0068 / 0.0068 dB |
| switching | 5 ps | 1.1 min | 2.5 ps | 1.8 min | none | settle_ns 7.373 / 7.373 ns |

The top's S-parameter figures (iso_db, rx_il_db) come from a linear run and do not change with the transient's step. The top bench also prints the latch inputs before each firing. Between 48 and 24 ps they moved by at most 6.4 mV, at code 2, whose margin is 48 to 55 mV, so no decision came near its edge. At 12 ps (15.6 CPU-minutes) the firings and the code were the same again, route_db read -2.2743 dB, and the latch inputs stayed within 9.4 mV of the 48 ps run, the most at code 5, whose margin is 96 to 106 mV.

The corners where the steps stray most were run at half the step as well (`TOP_STEP=24e-12 signoff sim signoff/arbringswitch.toml top --corner C --samples 0` against the same at 48 ps, 2026-12-24, circuits and calibration deck of commit 55caa82).

| Corner | Decisions at 24 ps | Applied code | route_db at 48 / 24 ps | cal_idd_ua at 48 / 24 ps | Latch inputs moved by at most |
|---|---|---|---|---|---|
| ss_hot | same (codes 1 to 3 pass) | 2 | -2.507 / -2.505 dB | 48.55 / 48.55 uA | 14.5 mV, at code 1 (margin 42 to 56 mV) |
| ff_hot | same (codes 4 to 6 pass) | 5 | -2.208 / -2.207 dB | 80.16 / 80.16 uA | 3.1 mV |

At ss_hot code 3 passes by only 5.4 mV at 48 ps and 5.6 mV at 24 ps, the smallest margin of any decision at the four corners, and the step leaves it alone.

The threshold bench holds no ring, only the taps' capacitive dividers, so its tone is not pre-warped. Copies of the deck with the tone pre-warped and nothing else changed moved a decision at 80 ps (trip +0.125 dB at -3 dBm), because the detectors' rectification is not a linear part.

## Finer steps in the threshold bench

The half-step test passes at 80 ps, but finer steps do not all agree with it. Copies of benches/threshold.sp with only the step, and where stated reltol or the integration method, changed were run at tt with the nominal draw (ngspice by hand on 2026-12-24, the circuits of commit 8d3e36b). The latch inputs are s2p less s2n 1 ns before the firing, in mV, positive toward fail: at the first search decision of each tone (level 0) and, at -3 dBm, at the second one (2 dB more leakage), where the first passed.

| Step | reltol | Trip at -3 dBm | Trip at 0 dBm | Latch inputs, -3 dBm, level 0 | Same, 2 dB more leakage | Latch inputs, 0 dBm, level 0 | CPU |
|---|---|---|---|---|---|---|---|
| 80 ps | 1e-3 | -0.125 | -0.125 | -1.28 | +26.34 | -2.07 | 1.0 min |
| 40 ps | 1e-3 | -0.125 | -0.125 | -1.23 | +26.53 | -1.92 | 1.8 min |
| 30 ps | 1e-3 | -0.125 | -0.125 | -0.80 | +26.33 | -2.09 | 2.6 min |
| 20 ps | 1e-3 | +0.375 | +0.125 | +7.24 | | +4.10 | 3.4 min |
| 10 ps | 1e-3 | -0.125 | -0.125 | -4.11 | +64.18 | -7.89 | 6.5 min |
| 80 ps | 1e-4 | -0.375 | -0.375 | -3.42 | +24.36 | -7.09 | 1.9 min |
| 40 ps | 1e-4 | -0.125 | -0.125 | -1.33 | +26.35 | -2.14 | 2.1 min |
| 20 ps | 1e-4 | -0.125 | -0.125 | -2.53 | +26.63 | -2.06 | 3.7 min |
| 10 ps | 1e-4 | -0.125 | -0.625 | -1.16 | +61.44 | -17.94 | 6.0 min |
| 5 ps | 1e-4 | -0.125 | -0.125 | -1.80 | +49.72 | -3.63 | 11.8 min |
| 20 ps, gear | 1e-4 | -0.375 | -0.125 | -5.57 | +25.37 | -2.27 | 3.6 min |
| 10 ps, gear | 1e-4 | -0.125 | -0.625 | -2.48 | +52.00 | -18.08 | 6.4 min |

Nine of the twelve runs find the trip at -0.125 dB at both tones, and the others lie within two search steps of it (0.5 dB). At 80 ps and reltol=1e-4 the error control held the step near 63 ps, so that row is not a run at 80 ps. Two things are not converged. First, the latch inputs' slope against leakage: 2 dB more leakage gives about 26 mV from 20 to 80 ps but 50 to 64 mV at 5 and 10 ps, while the level-0 margins stay within a few millivolts, so the chain's gain changes with the step while its zero crossing barely does. Near the trip both detectors see nearly equal amplitudes, which would cancel an error that scales with amplitude. Second, single decisions at 20 ps (reltol=1e-3) and at 10 ps (reltol=1e-4, both methods) fall on the other side. The detector outputs of short copies at 10 and 20 ps showed the same gate ripple (13.5 mV peak to peak) but hold nodes 0.15 to 0.27 mV apart once the taps go live, so the tone's charge balance on the detectors' nonlinear gate capacitance, integrated at each step, is the likely seat. This was not run down further, and it stays open in signoff/pending (threshold_step_spread). The 80 ps step is kept because it passes the half-step test and agrees with most finer runs, and because nothing finer that CI can afford would remove the spread.

## The threshold bench at the other corners

The .ci/run of commit bcf738d (2026-12-24) ran the threshold bench at 80 ps at every corner, and its nominal trip at the slow corners came out one search decision away from the runs at 40 ps that came before it. The same deck was then run at 40 ps (`signoff sim benches/convergence.toml threshold_half --corner ss_hot,ss_cold,ff_hot --samples 0`) and, in a scratch copy with only the step changed, at 20 ps (`signoff sim signoff/arbringswitch.toml threshold --corner ss_hot,ss_cold --samples 0`), both on 2026-12-24 with the circuits of bcf738d. Trip error in dB, worse of -3 and 0 dBm, with the range of the two tones:

| Corner | 80 ps (CI) | 40 ps | 20 ps |
|---|---|---|---|
| tt | -0.125 | -0.125 | +0.125 to +0.375 (earlier table) |
| ss_cold | +0.125 | -0.125 to +0.125 | -0.375 to -0.125 |
| ss_hot | +0.625 to +0.875 | +0.375 to +0.625 | +0.375 to +0.625 |
| ff_hot | -0.125 | -0.125 | not run |

So at ss_hot both tones' last decision moves between 80 and 40 ps and holds at 20 ps, and at ss_cold one tone's last decision moves at each halving. Every one of these moves is a single search decision (0.25 dB), of the same kind as the spread at tt above, and the row keeps at least 0.6 dB of room at every step. The 80 ps step stays: 40 ps does not pass the half-step test at ss_cold either, and the threshold's 34 runs would take about 88 CPU-minutes at 40 ps in place of 44. The spread stays open in signoff/pending (threshold_step_spread).

## CPU of the kept steps in CI

In the .ci/run of commit bcf738d (2026-12-24, 8 cores, eight runs at once) a top run took 4.4 to 5.4 CPU-minutes (tt 5.0, ss_cold 5.2, ss_hot 5.2, ff_hot 5.0), a threshold run 1.1 to 1.5, a switching run about 1.0 and a compression run 0.65. The top and threshold runs took 1.2 to 1.3 times what they took in the table above (four at once, in an earlier session), and the switching and compression runs about the same.

## Retimed calibration chain

The carrier transients that hold the calibration analog were run again at tt at their kept step and at half of it once the taps, the detectors' auto-zero timer and the second stage had changed (circuits of commit c3e3ab7, nominal draw, 2026-12-24). Their decks did not change.

| Bench | Kept step | Half step | Decisions at half the step | Figures, kept / half |
|---|---|---|---|---|
| top (`TOP_STEP=24e-12` for the half) | 48 ps, 5.9 CPU-min | 24 ps, 9.3 CPU-min | same firings, code 3 applied | route_db -2.182 / -2.179 dB, cal_idd_ua 78.255 / 78.254 uA, latch inputs within 10.8 mV against margins of 242 mV or more |
| threshold (`benches/convergence.toml threshold_half` for the half) | 80 ps | 40 ps | same at both tones | error_db -0.125 / -0.125 dB at -3 and at 0 dBm |
| no_tone (`no_tone_nominal` and `no_tone_half`) | 1 ns | 0.5 ns | check fails at both | check_margin_mv 50.001 / 49.993 mV |
| noise_transient (doc/noise-transient.md) | 80 ps | 40 ps | 40 of 40 fired decisions the same | latch inputs 1.41 mV rms apart |

At the slow corners the threshold's nominal trip still moves by one search decision between 80 and 40 ps: ss_hot -0.125 against +0.125 dB at both tones, ss_cold +0.375 against +0.625 dB at -3 dBm (+0.375 dB at both steps at 0 dBm), while ff_hot reads -0.125 dB at both. This stays open as threshold_step_spread.

Two ways to cut the top bench's CPU were tried on the same run at tt and not kept. At a 64 ps step the error control cut steps where codes far from the null leak strongly, the frequency that the steps show the ring strayed by 60.8 MHz over a clock cycle, and arbmeas/top.py refused the record, after 5.7 CPU-minutes against 5.9 at 48 ps. With ngspice's device bypass (`.option bypass=1` in a copy of the calibration deck) the run took 4.4 CPU-minutes, but the calibration ended 1.7 us later with other decisions, so the bypass changes the answer.

## Co-simulation from a path with capitals

A top run from a checkout at /work/CapsCheckout/ArbRingSwitch (commit 8d3e36b, `signoff sim signoff/arbringswitch.toml top --corner tt --samples 0`, 2026-12-24) passed its image to d_cosim as top_bench.vvp, calibrated to code 3 with cal_done and printed the same figures as the run from /work/main (route_db -2.2759 dB, cal_idd_ua 60.003 uA, iso_db 26.017 dB).
