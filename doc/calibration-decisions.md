# Counted calibration decisions

One firing of the comparator carries 0.9 to 2.3 dB rms of noise at a -3 dBm tone over the corners and crossings (1.28 dB at tt, doc/calibration-analog.md), so cal_fsm no longer trusts a single firing. Every decision (the tone check, each code of the sweep and each pair comparison) fires until one side leads by a set number of votes or a cap is reached. A cap without a lead decides fail: the tone check then refuses, a code counts as failing and the pair keeps the lower code. So a code must show its lead to join the passing run.

## Counts

| Parameter | Value | Decisions | Sized from |
|---|---|---|---|
| LEAD | 2 | codes and pair votes | the logic bench's yield mode, below |
| CAP | 5 | codes and pair votes | the same |
| CHECK_LEAD | 5 | tone check | arbmeas/tone_check.py, below |
| CHECK_CAP | 31 | tone check | the same |

The fires counter holds caps up to 31.

## Schedule

A firing keeps the old cadence: cmp_clk high for one cycle, then two cycles for the chain to settle after its auto-zero, so a firing every three cycles. Its synchronised decision is read on the cycle that would fire the next one. When the firing in flight can end the decision, cal_fsm applies the next code under its auto-zero, so that the next code has settled by the read. If the decision goes on, the code is applied again and fires two cycles later. The tone check keeps tone_chk high between its firings. Only when a firing can end the check does tone_chk fall under an auto-zero that lasts a cycle longer, as before. A pair vote is a live firing at the lower middle code and a decision at the upper one, eight cycles a vote.

The sweep stops after a failing code when the codes above it cannot make a longer run. At tt, for example, codes 2 to 4 pass and code 5 fails, so codes 6 and 7 are not fired. The applied code is the same as the full rule's, which the logic bench checks on every case.

Silent lengths, in cycles of bias_en (100 ns):

| Calibration | Before | Now |
|---|---|---|
| Failed tone check | 14 | 26 |
| tt, codes 0 to 5 (odd run 2 to 4) | 41 | 65 |
| Odd run over every code (ff_hot) | 41 | 77 |
| Even run over every code | 50 | 94 |

A silent calibration is 11 cycles to the first check firing, 3 a firing, 2 from the check's read to code 0, 1 to decide and 17 for two pair votes. The budget of about 15 cycles over 50 is met at tt only. A contested decision adds 3 cycles a firing and 2 for each code taken back.

## Yield under noise

The logic bench's yield mode (benches/logic/tb_calibration.sv) runs 10,000 seeded calibrations through cal_fsm at each corner and crossing. Its comparator model puts each code's sense level at 10^((24.08 - R)/10) of the reference swing, where R is the detectors' ratio v(tx)/v(rx) = |1 + S22| / |S32| at 2.45 GHz. Each firing adds its own Gaussian noise and each calibration one offset. The tone is -3 dBm, the lowest of the datasheet's range. A calibration fails when it ends in cal_done with a code whose band-worst ANT-to-TX isolation over 2.4 to 2.5 GHz is under 20 dB. The row allows 4 in 10,000 at the worst corner.

The ratios and isolations come from benches/logic/ring_table.txt, which arbmeas/ring_table.py writes from sparam_rx run folders (`make ring-table`, the extracted core at tt, ss_cold, ss_hot, ff_hot and the eleven crossings of benches/crossings.toml). The table is to be regenerated whenever the rx branch or the taps change.

Each corner takes its own analog figures from benches/logic/noise_table.txt, which arbmeas/noise_table.py writes (`make noise-table`, about 25 CPU-minutes). For every corner and crossing it runs the noise estimate (benches/noise.sp) and the no-tone bench with 16 mismatch samples. The estimate gives one firing's trip error at -3 dBm, the latch inputs' slope against rejection and the tone check's step and reference swing. The spread of the no-tone check's margin over the samples is the offset after the storage, a voltage on the latch inputs (12.5 to 20.0 mV over the fifteen corners), and the table refers it to the corner's own slope. Plusargs replace the figures at every corner for sizing studies.

| Corner | One firing (dB) | Offset sigma (dB) | Check step over swing |
|---|---|---|---|
| tt | 1.281 | 0.323 | 0.223 |
| ss_cold | 0.876 | 0.285 | 0.229 |
| ss_hot | 1.473 | 0.437 | 0.359 |
| ff_hot | 2.014 | 0.668 | 0.407 |
| tt_mim_high | 1.049 | 0.253 | 0.200 |
| tt_mim_low | 1.684 | 0.458 | 0.264 |
| ss_nominal_mim | 1.329 | 0.331 | 0.232 |
| ff_nominal_mim | 1.231 | 0.317 | 0.217 |
| tt_cold | 1.033 | 0.256 | 0.170 |
| tt_hot | 1.633 | 0.426 | 0.294 |
| ff_hot_low_supply | 2.115 | 0.721 | 0.409 |
| ss_cold_mim_low | 1.455 | 0.490 | 0.276 |
| ss_hot_mim_low | 2.318 | 0.764 | 0.446 |
| ff_hot_mim_high | 1.260 | 0.427 | 0.324 |
| ff_cold | 1.296 | 0.300 | 0.136 |

The noise runs were `signoff sim benches/noise.toml noise` at the four corners and `signoff sim benches/crossings.toml noise` at the crossings, and the no-tone runs `signoff sim signoff/arbringswitch.toml no_tone` and `signoff sim benches/crossings.toml no_tone --samples 16`, all on 2026-12-24 with the circuits of commit c3e3ab7. `make noise-table` then reran every one of them (2026-12-24, commit 49e2bfd with only comments changed in ip/, 25 CPU-minutes in 6.9 minutes at four jobs) and wrote the same figures into the committed table. The estimate's figures at the four corners are discussed in doc/calibration-analog.md.

Calibrations of 10,000 at each corner that applied a code under 20 dB, from the calibration bench run by hand with these tables (2026-12-24, circuits of c3e3ab7, the bench of commit 49e2bfd, compiled with LEAD and CAP changed for the sizing):

| Inputs | LEAD, CAP | Worst corner | Others |
|---|---|---|---|
| Old chain, one figure for every corner (2.63 dB, 0.72 dB) | 2, 5 | 318 (tt_cold) | tt_mim_high 267, tt_mim_low 211, 0 to 83 elsewhere |
| New chain, ff_hot's trip error (2.01 dB) and cal_threshold's offset at tt (0.33 dB) at every corner | 1, 1 | 300 (tt_mim_high) | |
| The same | 2, 5 | 46 (tt_mim_high) | ff_nominal_mim 17, 0 to 4 elsewhere |
| The same | 3, 7 | 17 (tt_mim_high) | ff_nominal_mim 2, 0 elsewhere |
| Per-corner table, offset 17.6 mV at every corner | 2, 5 | 6 (ss_hot_mim_low) | ff_hot_low_supply 4, 0 to 2 elsewhere |
| Per-corner table, as committed | 2, 5 | 4 (ff_hot_low_supply, ss_hot_mim_low) | tt_mim_low 1, 0 elsewhere |
| Per-corner table, as committed | 3, 5 | 3 (tt_mim_low, ss_hot_mim_low) | ff_hot 2, ff_hot_low_supply 2 |
| Per-corner table, as committed | 3, 7 | 0 | 0 at every corner |

A single figure for every corner puts the hottest corner's noise and offset on the tt crossings, where the inner codes of doc/notes/cal-yield-inner-code.md sit, and overstates the yield loss there. With each corner's own figures LEAD 2 and CAP 5 meet the row, at its limit of 4 in 10,000 at the two hot, low-gain crossings. LEAD 3 with CAP 7 would give 0, but it adds three cycles to every code of a silent calibration (83 cycles at tt), against the cycle budget of about 15 over the earlier 50. LEAD 2 and CAP 5 are therefore kept. The 16-sample offset sigmas carry about 18 percent of their own error, so the row has no margin to spare at those two crossings.

The same runs show what the tone check costs. At ss_hot_mim_low the check refused 112 of 10,000 calibrations at -3 dBm, and 35 at ff_hot_low_supply. A calibration under noise takes 62 to 102 cycles on average (tt 70), and the longest of 10,000 at any corner took 220.

## Tone check in closed form

arbmeas/tone_check.py gives the probability that the counted check passes with no tone and that it refuses a -3 dBm tone, as an exact sum over the paths of the walk up to the cap, integrated over a Gaussian offset on a fixed grid. It reads the noise, step, swing and offset of every corner from the same noise table and reports the worst corner for each rate. It takes the check's lead and cap from the calibration bench's log, so the logic bench prints both rows. One firing fails with no tone when the step plus the offset beats the noise, and with a tone when the step beats the reference swing.

| Inputs | CHECK_LEAD, CAP | No tone passes | -3 dBm tone refused |
|---|---|---|---|
| Old chain: noise 7.30 mV, step 6.5 mV, swing 10.9 mV, offset 2.34 mV on latp against latn | 5, 31 | 1.03e-2 | 0.100 |
| New chain, the four corners, offset 17.6 mV on the latch inputs | 5, 31 | 1.37e-2 (tt) | 2.38e-3 (ff_hot) |
| New chain, the noise table as committed | 5, 31 | 2.38e-2 (ff_cold) | 9.86e-3 (ss_hot_mim_low) |
| The same | 8, 31 | 4.88e-3 | 2.51e-2 |
| The same | 4, 31 | 4.12e-2 | 1.06e-2 |

No lead and cap up to the counter's 31 brings both rates under 1e-4, and a longer lead trades one for the other. The offset is drawn once a calibration, so counting does not average it. For 1e-4 the step must beat about 3.7 offset sigmas at the corner where it is weakest against the noise, and the swing must beat the step by as much where the swing is least. At ff_cold the step is 53.8 mV against 20.0 mV of offset sigma and 86.7 mV of noise a firing, and at ss_hot_mim_low the swing is 71.6 mV against a step of 31.9 mV and 12.5 mV of offset sigma. The step is a fixed voltage after the storage, while the swing follows the detectors' gain, which falls 4.5 times from ff_cold to ss_hot_mim_low. So the check needs either a step that tracks the detectors' gain or an offset after the storage of about 7 mV, half of today's. CHECK_LEAD 5 with CHECK_CAP 31 stays, and both rows stay open in signoff/pending (doc/notes/cal-tone-check-offset.md).

## Top bench

`signoff sim signoff/arbringswitch.toml top --corner tt --samples 0 -j 1 --out build/top-tt` (2026-12-24, circuits of commit c3e3ab7) fired the flush, five check firings and two firings at each of codes 0 to 5, and applied code 3 with cal_done after 6.50 us of calibration. It gave iso_db 26.279 dB, rx_il_db 2.235 dB, route_db -2.182 dB and cal_idd_ua 78.3 uA. The check's latch inputs stayed within -660 to -664 mV over its five firings with tone_chk held high, and every code decision had at least 242 mV of margin. It took 5.9 CPU-minutes alone (7.02 us of transient at its 48 ps step).
