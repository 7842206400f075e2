# Counted calibration decisions

One firing of the comparator carries about 2.25 dB rms of noise at a -3 dBm tone (doc/calibration-analog.md), so cal_fsm no longer trusts a single firing. Every decision (the tone check, each code of the sweep and each pair comparison) fires until one side leads by a set number of votes or a cap is reached. A cap without a lead decides fail: the tone check then refuses, a code counts as failing and the pair keeps the lower code. So a code must show its lead to join the passing run.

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

The analog inputs sit in one block at the top of the bench, with their sources. Today they are the worse corner's single-firing trip error of `make noise` at d77acb8 (2.63 dB at ss_hot), cal_threshold's offset sigma at -3 dBm (0.72 dB) and the tone check's step against the reference swing at ff_hot (6.5 against 10.9 mV). Every corner takes the same figures. Plusargs replace them.

Runs of 2026-12-24, commit b27e47e with the table of commit 3db6d41 (`signoff sim signoff/arbringswitch.toml logic`, and the bench compiled with LEAD and CAP changed for the sizing), calibrations of 10,000 that applied a code under 20 dB:

| Inputs | LEAD, CAP | Worst corner | Others |
|---|---|---|---|
| Today (2.63 dB, 0.72 dB) | 2, 5 | 318 (tt_cold) | tt_mim_high 267, tt_mim_low 211, 0 to 83 elsewhere |
| Halved (1.32 dB, 0.36 dB) | 1, 1 | 37 (tt_mim_high) | tt_cold 26, ss_nominal_mim 24 |
| Halved | 2, 5 | 3 (tt_cold) | at most 1 elsewhere |
| Halved | 3, 7 | 0 | 0 at every corner |

The new chain is expected to halve both dB figures, so LEAD 2 and CAP 5 are the smallest counts that meet the row on it. On today's chain no count meets it, mostly because the offset is drawn once a calibration and counting does not average it. At tt_cold code 2 passes with 1.75 dB to spare on the trip but has only 19.88 dB of band-worst isolation, so any run that ends at code 3 can apply it (doc/notes/cal-yield-inner-code.md).

## Tone check in closed form

arbmeas/tone_check.py gives the probability that the counted check passes with no tone and that it refuses a -3 dBm tone at ff_hot, as an exact sum over the paths of the walk up to the cap, integrated over a Gaussian offset on a fixed grid. It takes the check's lead and cap from the calibration bench's log, so the logic bench prints both rows. One firing fails with no tone when the step plus the offset beats the noise, and with a tone when the step beats the reference swing.

| Inputs, on latp against latn | CHECK_LEAD, CAP | No tone passes | -3 dBm tone refused |
|---|---|---|---|
| Today: noise 7.30 mV, step 6.5 mV, swing 10.9 mV, offset 2.34 mV | 1, 1 | 0.198 | 0.283 |
| Today | 5, 31 | 1.03e-2 | 0.100 |
| New chain: swing 2.99 sigma, step 1.49 sigma, offset 0.27 sigma (0.3 dB) | 5, 31 | 5.1e-5 | 7.9e-5 |
| New chain, offset 0.32 sigma (0.36 dB) | 5, 31 | 1.4e-4 | 2.7e-4 |

A lead of 5 with a cap of 31 meets both rows only with the second stage's target offset of 0.3 dB. The cap has to be large because a tone near the step walks slowly, and a cap without a lead refuses.

## Top bench

`signoff sim signoff/arbringswitch.toml top --corner tt --samples 0 -j 1 --out build/fsm-top` (2026-12-24, commit b27e47e with the top bench of 3db6d41) fired the flush, five check firings and two firings at each of codes 0 to 5, applied code 3 with cal_done after 6.50 us of calibration and gave iso_db 25.75 dB, rx_il_db 2.563 dB, route_db -2.507 dB and cal_idd_ua 65.1 uA. The check's latch inputs stayed within -212 to -221 mV over its five firings with tone_chk held high. It took 6.4 CPU-minutes, against about 5 for the same run before counting.
