# arbringswitch datasheet

arbringswitch is a transmit/receive SPDT switch for the antenna port of a 2.4 GHz radio in SKY130. The antenna, PA and LNA ports are 50 ohm, and the switch is a passive ring of four quarter-wave sections loaded by nfet_01v8 shunts. In transmit mode every shunt is on, so no off device sees the PA swing and the transmit path compresses only through on-resistance. In receive mode the shunts are off, a tank coil resonates each one's off capacitance, and the two paths from the antenna to the PA port cancel. That cancellation moves with process and temperature, so a 3-bit trim code shared by the four tanks is set by an on-chip calibration against a tone from the PA. Every block is transistor-level SPICE apart from the coils, which are models of Q 12, and the calibration search, which is synthesisable SystemVerilog (cal_fsm).

## Block diagram

```
   ant o----N1================ S1 ================N2----o tx (PA)
            ||                                     ||   \__ MIM divider --> env_det reference
            S4 (70.7 ohm)                          S2 (50 ohm)
            ||                                     ||
            NB=========== S3 (70.7 ohm) ===========NA
            |                                       |
      ring units 3, 4                        ring units 1, 2
            |
   N1--S5-- R1 ---L1--- R2 ----o rx (LNA)
            |           |   \__ MIM coupling --> env_det sense
       rx shunt 1   rx shunt 2

   ring unit: shunt nfet_01v8, res_high_po gate resistor, trim bank of 1, 2 and 4 unit MIMs, tank coil
   tx_en -> gate_driver -> every shunt gate       trim[2:0] -> gate_driver -> four trim banks
   env_det -> comparator -> cal_fsm -> trim[2:0], bias_en, cmp_clk, tone_chk, az_live
```

S1 to S5 are lumped C-L-C quarter-wave sections. The drawn core (sw_core) holds the shunts, gate resistors, trim banks, straps and ground returns. Its layout is described in [layout.md](layout.md).

![sw_core layout](img/sw_core_layout.png)

*The drawn core, 247 by 107 um. Made by `make layout-image` on 2026-12-23 at commit dd9e9a3, and the core has not changed since.*

## Ports

| Port | Direction | Function |
|---|---|---|
| ant | RF | antenna, 50 ohm, at DC ground through the coils |
| tx | RF in | PA, 50 ohm |
| rx | RF out | LNA, 50 ohm |
| tx_en | in | 1 selects transmit mode, 0 selects receive mode |
| cal_start | in | a rising edge starts a calibration |
| clk | in | calibration clock, 10 MHz |
| rst_n | in | asynchronous reset, active low, required at power-up |
| cal_done | out | the last calibration applied its code |
| cal_err | out | the last calibration was refused or aborted, found no tone, or found every code passing or none, and the previous code is kept |
| trim[2:0] | out | the code on the four trim banks |
| vdd | supply | 1.8 V, 1.62 to 1.98 V |
| vss | supply | ground and substrate |

## Modes

| Mode | tx_en | Shunts | Signal path | PA level at tx |
|---|---|---|---|---|
| Transmit | 1 | on | tx to ant | up to 20 dBm (specified), simulated up to 28 dBm |
| Receive | 0 | off, tanks tuned by trim | ant to rx | 0 dBm or below |
| Calibrating | 0 | off, trim swept | tone at tx, leakage sensed at rx | tone of -3 to 0 dBm at 2.45 GHz within 5 MHz |

The PA must stay at 0 dBm or below while tx_en is 0 and across every tx_en edge, because in receive mode the off shunts see the swing at the ring nodes and a larger level would turn them back on. A tx_en edge settles in under 8 ns at every corner (switch_time in the results below).

The receive path is detuned while a calibration sweeps the codes, so no signal should be received until cal_done or cal_err is asserted.

## Calibration

A calibration starts on a rising edge of cal_start with tx_en low, a running clk and the tone at tx. The bias is turned on, the comparator is auto-zeroed once with the bias settled, and a tone check with the sense tap grounded confirms that a tone is present. The codes are then applied in turn from 0. A decision passes when the leakage at rx lies below the trip, which is a TX-to-RX rejection of 24.08 dB set by a ratio of MIM capacitors (96 to 6). The centre of the longest run of passing codes is applied, the lowest run on a tie. For a run of even length the two middle codes are compared directly (the comparator is auto-zeroed with the taps live at the lower one and decides at the upper one) and the code that leaks less is kept, unless the two are close, where the comparison favours the upper code. The sweep stops once the codes above cannot make a longer run.

Every decision is counted, because one firing of the comparator carries 0.9 to 2.3 dB rms of noise at a -3 dBm tone. The comparator fires once every three cycles until one answer leads the other by a set count, or a cap is reached, and a cap without a lead counts as fail.

| Decision | Lead | Cap (firings) |
|---|---|---|
| Tone check | 5 | 31 |
| Each code of the sweep | 2 | 5 |
| Each vote of the pair comparison | 2 | 5 |

| Phase | Cycles, without noise | What happens |
|---|---|---|
| Start | 2 to 3 | cal_start passes a two-flip-flop synchroniser, then bias_en is asserted |
| Bias start-up | 8 | bias settles, and the comparator fires once to auto-zero |
| Tone check | 3 to reach the first firing, then 3 a firing | tone_chk is asserted, decisions with the sense tap grounded and an offset toward fail |
| Sweep | 2, then 6 a code | codes from 0 up, two firings each when none is contested |
| Decision | 1 | an odd run's centre is applied with cal_done |
| Pair comparison | 17 | even run only, two votes at az_live |

At 10 MHz and without noise a calibration takes 65 cycles (6.5 us) from bias_en to cal_done at tt, where codes 0 to 5 are fired, 77 cycles for an odd run that takes every code, 94 for an even run that takes every code, and 26 for a calibration refused by the tone check. A contested decision adds three cycles a firing. Under the noise of the comparator a calibration at -3 dBm takes 62 to 102 cycles on average over the corners and crossings, and the longest of 10,000 seeded calibrations at any of them took 220 cycles (doc/calibration-decisions.md). The start synchroniser adds 0.2 to 0.3 us ahead of that.

| Case | Outcome | trim[2:0] afterwards |
|---|---|---|
| some codes pass and some fail | cal_done | centre of the run, or a middle code of an even run chosen by the pair comparison |
| cal_start with tx_en high | cal_err, no sweep | unchanged |
| tx_en rises during a calibration | cal_err | the code held before the calibration |
| tone check fails (no tone) | cal_err | unchanged |
| every code passes, or none | cal_err | the code held before the calibration |
| rst_n low | cal_done and cal_err low | reset code 4 |

cal_done and cal_err stay as they are until the next cal_start or reset. The bias is on only while a calibration runs.

The trip meets cal_threshold in 30 of 30 mismatch samples at both tones, and a calibration without a tone ends in cal_err in 64 of 64 samples over the four corners (rows below). Under noise, the logic bench's model of the ring, detectors and comparator applied a code under 20 dB of band-worst isolation in at most 4 of 10,000 seeded calibrations at a -3 dBm tone at every corner and crossing (row calibration_yield). The counted tone check does not meet its own two rows. With no tone it passes in 2.4e-2 of calibrations at ff_cold, and it refuses a -3 dBm tone in 9.9e-3 at ss_hot_mim_low, against 1e-4 for each, because the comparator's offset after its storage is fixed for a calibration ([cal-tone-check-offset](notes/cal-tone-check-offset.md)). A refused calibration ends in cal_err and keeps its code, so it can be repeated. A tone at 0 dBm is preferred where the system allows it, and a calibration must only be started with the tone present.

<!-- model records: calibration against tone level and frequency -->
The calibration was also run against tone level and frequency, with cal_fsm in Icarus answered by the Verilog-A model's isolation at each code and the detector trip that copies of the threshold and no-tone benches find at each level ([model records](model_records.md), `make model-records` on 2026-12-23 at commit 1ab271f, mismatch off). At 2.45 GHz and 0 dBm it applies the same codes as the top bench at all four corners. With tones of -3 to 0 dBm every corner applies a code with at least 20 dB of isolation over 2.4 to 2.5 GHz for tone frequencies from 2.400 to 2.550 GHz, and at 2.45 GHz every corner does so from -6 dBm up.

These model records were made on the earlier comparator and 48-unit taps, and have not been made again on the present chain. The tone must lie between -3 and 0 dBm at 2.45 GHz, the range over which the rows above are judged. Below -3 dBm the tone check is not specified. A tone at 2.35 or 2.38 GHz puts the applied code one step off at the slow corners (19.7 dB at ss_cold and 18.6 dB at ss_hot on the transistors, on the earlier chain).
<!-- end of model records -->

## Supply and current

The IP runs from one supply of 1.8 V (1.62 to 1.98 V). While calibrating at tt it draws 78.3 uA, of which 62.1 uA is the analog blocks' mean supply current over the calibration transient and 16.2 uA is the logic's, from OpenSTA's report_power on its synthesized netlist with the activity of the same calibration (row cal_current and the calibration table below). Outside a calibration the bias is off and the analog blocks draw only leakage, which is not measured. The gate driver's charge per tx_en edge is not measured either.

<!-- logic records: OpenSTA power and the routed logic -->
The logic's part of the calibration current is read by OpenSTA's report_power from the synthesized netlist of cal_fsm, with the activity of the same calibration replayed in Icarus, at the tt Liberty and 1.8 V. That netlist has no clock tree and no wiring. The routed block from the stock OpenROAD flow, replayed with the same inputs and read with its parasitics, drew 37.9 uW (21.0 uA) at tt against 20.7 uW (11.5 uA) for the synthesized netlist on the same calibration, its six clkbuf_4 taking 10.4 uW (`bash flow/run.sh` and benches/top/power.tcl with the routed SPEF, 2026-12-23, circuits of commit 04f5648 with the flow's clock buffers limited to clkbuf_2 and clkbuf_4). The routed logic would therefore add about 9.5 uA to the cal_current row. That comparison was made on the logic before its decisions were counted, and has not been made again.
<!-- end of logic records -->

## Results

Every limit is the specification's, from 2.4 to 2.5 GHz with 50-ohm ports. The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -25 C), ss_hot (1.62 V, 85 C) and ff_hot (1.98 V, 85 C), with high res and cap at the slow corners and low at the fast one. Mismatch rows use fixed seeds, at tt apart from the no-tone row, which runs 16 samples at every corner.

| View | What the bench simulates |
|---|---|
| extracted core | sw_core as extracted from its layout (C only, with the straps and returns as kit metal resistors), and every other block as its SPICE netlist of transistors and kit passives |
| schematic | the calibration blocks alone, as SPICE netlists |
| model | the Verilog-A model of the switch |
| RTL | cal_fsm in Icarus |
| routed logic | cal_fsm after the OpenROAD flow |

Rows judged at fewer corners leave the other corners empty. signoff's own report calls every row of this configuration "on the schematic", while the view column follows the netlist that each bench holds.

<!-- results begin -->
<!-- Written by `make datasheet-table` (python3 -m arbmeas.datasheet). Rerun it rather than editing. -->

Run: `bash .ci/run` at commit be354d2 on 2026-12-24, read from the signoff reports of signoff/arbringswitch.toml and signoff/sw_core.toml.

| Row | Parameter | Limit | Unit | View | tt | ss_cold | ss_hot | ff_hot | Status |
|---|---|---|---|---|---|---|---|---|---|
| tx_il | transmit insertion loss, TX to ANT in transmit mode, worst over 2.4 to 2.5 GHz | at most 2.5 | dB | extracted core | 1.810 | 1.915 | 1.995 | 1.908 | met |
| rx_il | receive insertion loss, ANT to RX in receive mode, worst over 2.4 to 2.5 GHz, at the code that the on-chip calibration chose | at most 3 | dB | extracted core | 2.235 | 2.340 | 2.393 | 2.211 | met |
| tx_iso | transmit-mode isolation, ANT to RX, worst over 2.4 to 2.5 GHz | at least 25 | dB | extracted core | 43.71 | 43.63 | 39.28 | 41.83 | met |
| rx_iso | receive-mode isolation, ANT to TX, worst over 2.4 to 2.5 GHz, at the code that the on-chip calibration chose | at least 20 | dB | extracted core | 26.28 | 27.53 | 25.90 | 26.08 | met |
| rx_iso_mismatch | receive-mode isolation after calibration, every fixed-seed mismatch sample | at least 20 | dB | extracted core | 26.25 to 26.28 (16 samples) |  |  |  | met |
| rx_iso_untrimmed | receive-mode isolation at the reset code, before calibration; printed | no limit | dB | extracted core | 22.41 | 14.83 | 14.25 | 23.04 | printed (stretch) |
| tx_compression | TX to ANT gain compression at 2.45 GHz, 20 dBm input against a small level | at most 1 | dB | extracted core | 0.0041 | 0.0045 | 0.0063 | 0.0048 | met |
| switch_time | control edge to the RF envelope of the path turned on within 1 dB of final, worst of both edges | at most 50 | ns | extracted core | 7.373 | 6.965 | 8.189 | 8.189 | met |
| cal_current | supply current while calibrating, analog blocks from the transient plus the logic from its synthesized netlist (budget sum about 50 uA) | at most 100 | uA | extracted core | 78.26 |  |  |  | met |
| cal_threshold | detector and comparator trip level (rx leakage against the tone at tx) from its nominal, untrimmed, every fixed-seed mismatch sample | at least -1.5, at most 1.5 | dB | schematic | -0.375 to 0.875 (30 samples) |  |  |  | met |
| function_typical | whole IP calibrates, then routes TX to ANT and ANT to RX; the worse of the two gains | at least -3 | dB | extracted core | -2.182 |  |  |  | met |
| function | whole IP calibrates, then routes TX to ANT and ANT to RX; the worse of the two gains | at least -3 | dB | extracted core | -2.182 | -2.289 | -2.324 | -2.131 | met |
| model_agreement | Verilog-A model against transistors, receive-mode isolation at 2.45 GHz, worst magnitude over the eight codes | at most 2 | dB | model | 0.5662 | 0.8135 | 0.7331 | 0.2448 | met |
| logic_failures | failed checks of the self-checking calibration bench | at most 0 |  | model | 0 |  |  |  | met |
| logic_reset_unknowns | outputs unknown after reset | at most 0 |  | RTL and gate netlist | 0 |  |  |  | met |
| flow_violations | routing and antenna violations of the routed logic | at most 0 |  | routed logic | 0 |  |  |  | met |
| flow_setup_slack | worst setup slack, slow and fast corners, 5% derate | at least 0 | ns | routed logic | 76.93 |  |  |  | met |
| flow_hold_slack | worst hold slack, slow and fast corners, 5% derate | at least 0 | ns | routed logic | 0.2741 |  |  |  | met |
| p1db_24dbm | TX to ANT gain compression at 2.45 GHz and 24 dBm input (an input P1dB of 24 dBm) | at most 1 | dB | extracted core | 0.0068 | 0.0075 | 0.0107 | 0.0081 | met (stretch) |
| rx_iso_28db | receive-mode isolation after calibration at the typical corner | at least 28 | dB | extracted core | 26.28 |  |  |  | missed (stretch) |
| cal_threshold_nominal | detector and comparator trip level from its nominal with mismatch off, at every corner | at least -1.5, at most 1.5 | dB | schematic | -0.125 | 0.375 | -0.125 | -0.125 | met |
| no_tone_cal_err | tone-check decision with nothing at tx or rx, 1 for fail, which makes cal_fsm end in cal_err with the previous code kept | at least 1 |  | schematic | 16 of 16 at 1 | 16 of 16 at 1 | 16 of 16 at 1 | 16 of 16 at 1 | met |
| calibration_yield | of 10,000 seeded calibrations under noise at a -3 dBm tone, those that apply a code under 20 dB of band-worst receive-mode isolation, at the worst corner or crossing (model of the ring, detectors and comparator in the logic bench, with each corner's own noise and offset) | at most 4 |  | RTL against a model of the analog | 4.000 |  |  |  | met |
| tone_check_no_tone_pass | probability that the counted tone check passes with no tone, over the comparator offset, at the worst corner or crossing of the noise table | at most 0.0001 |  | closed form | 0.02381 |  |  |  | missed |
| tone_check_tone_refused | probability that the counted tone check refuses a -3 dBm tone, over the comparator offset, at the worst corner or crossing of the noise table | at most 0.0001 |  | closed form | 0.009864 |  |  |  | missed |

Calibration of the top bench at each corner (0 dBm tone at 2.45 GHz, nominal draw):

| Corner | Tone check | Passing codes | Applied code | Outcome | Duration (us) | Analog current (uA) | Logic current (uA) | Isolation at the applied code (dB) |
|---|---|---|---|---|---|---|---|---|
| tt | passed | 2 to 4 | 3 | cal_done | 6.50 | 62.05 | 16.20 | 26.28 |
| ss_cold | passed | 1 to 3 | 2 | cal_done | 5.90 | 45.07 | 16.24 | 27.53 |
| ss_hot | passed | 1 to 3 | 2 | cal_done | 5.90 | 47.20 | 16.27 | 25.90 |
| ff_hot | passed | 4 to 6 | 5 | cal_done | 7.70 | 86.24 | 16.16 | 26.08 |

The drawn core's own configuration (signoff/sw_core.toml) is judged at tt, ss_hot, ff_cold and ended SIGNOFF PASS. DRC: pass (no violation). LVS: pass (223 devices and 9 ports match).

| Row | Parameter | Limit | Unit | View | tt | ss_hot | ff_cold | Status |
|---|---|---|---|---|---|---|---|---|
| ring_node_on_resistance | DC resistance from na or nb to ground in transmit mode, the two ring units in parallel with their straps, buses and returns | at most 1.5 | ohm | extracted core | 1.047 | 1.470 | 0.6228 | met |
<!-- results end -->

The trip rows (cal_threshold and cal_threshold_nominal) give the trip's error in dB of TX-to-RX rejection from its nominal 24.08 dB, with tones of -3 dBm and 0 dBm at tx and a search step of 0.25 dB. A no-tone sample at 1 is a tone check that failed, as it must. Pads, ESD, bond wires and the package are not in any netlist. The coils are models of Q 12 at 2.45 GHz, so every RF figure assumes coils of that quality.

## Plots

The plots below were made by `make datasheet TOP_RUN=<the top run at tt>` on 2026-12-24 at commit 3e55326, whose circuits and benches are those of the results run (be354d2; 3e55326 changes only documentation, the pending list and the datasheet generator's names of views). The calibration trace comes from the top run at tt of the .ci/run of be354d2. `make datasheet` also writes Touchstone files of both modes into build/datasheet/ (arbringswitch_tx_CORNER.s3p, and arbringswitch_rx_CORNER_codeN.s3p for each of the eight codes, ports 1 ant, 2 tx and 3 rx).

![Transmit mode](img/sparam_tx.png)

*Transmit mode at the four corners: loss from tx to ant, isolation from ant to rx, and return loss at ant and tx. Dashed lines are the limits. Run: `signoff sim signoff/arbringswitch.toml sparam_tx --corner tt,ss_cold,ss_hot,ff_hot` inside `make datasheet`, 2026-12-24, commit 3e55326.*

![Receive mode at the applied code](img/sparam_rx.png)

*Receive mode at the four corners, each at the code that its calibration applies (3, 2, 2 and 5): isolation from ant to tx, loss from ant to rx, and return loss at ant and rx. The codes are predicted from the same run at the 24.08 dB trip and are those that the top bench applied in the results run. Run: `signoff sim signoff/arbringswitch.toml sparam_rx --corner tt,ss_cold,ss_hot,ff_hot` inside `make datasheet`, 2026-12-24, commit 3e55326.*

![Isolation against code](img/isolation_code.png)

*Receive-mode isolation from ant to tx at each of the eight codes, worst over the band (solid) and at 2.45 GHz (dotted), with the applied code marked. Same run as above.*

![Compression](img/compression.png)

*Transmit gain from tx to ant at 2.45 GHz at tt against the PA's available power, from 0 to 28 dBm, and its compression against the 0 dBm level. The gain falls by 4.1 mdB at 20 dBm and by 11.5 mdB at 28 dBm. Run: `make compression-sweep` (`signoff sim benches/datasheet.toml compression_level --corner tt --at pa_dbm=0,2,...,28`, one run a level) inside `make datasheet`, 2026-12-24, commit 3e55326.*

<!-- model records: P1dB and isolation against frequency -->
Neither view reaches its 1 dB compression point below the 24 dBm stretch row. The transistors with the extracted core compress by 0.32 to 0.38 dB at 48 dBm and have no P1dB up to there, while the Verilog-A model reaches it at 35.6 to 39.1 dBm, because its current limit is fitted with the gate held at vdd and at RF the gate follows the drain through its 7 kohm resistor ([model-compression-held-gate](notes/model-compression-held-gate.md)). Breakdown is in neither view, and at 30 dBm ant already swings about 10 V, so levels above the 24 dBm row are not a rating. From 2.3 to 2.6 GHz the model's receive-mode isolation lies within 1.27 dB of the transistors' at every code and corner. Run: `make model-records` on 2026-12-23 at commit 1ab271f ([model records](model_records.md)).
<!-- end of model records -->

![Switching](img/switching.png)

*RF envelope after each tx_en edge at the four corners with 0 dBm tones, on the extracted core: ant after the edge into transmit mode and rx after the edge into receive mode. The grey band lies within 1 dB of the final level, and each triangle marks the time after which the envelope stays within it. Run: `signoff sim signoff/arbringswitch.toml switching --corner tt,ss_cold,ss_hot,ff_hot` inside `make datasheet`, 2026-12-24, commit 3e55326.*

![Calibration](img/calibration.png)

*A calibration at tt with the 0 dBm tone: trim code against time with each comparator firing (green passes, red fails, grey an auto-zero only), and the logic signals below it, on the extracted core with cal_fsm in d_cosim. After the tone check's five firings, each code is fired twice, codes 2 to 4 pass, code 5 fails, codes 6 and 7 are not fired, and code 3 is applied with cal_done 6.50 us after bias_en. Code 6 is set while the last firing at code 5 is read, as the next code would be. Run: the top bench at tt with the nominal draw, in the `signoff run signoff/arbringswitch.toml` of `bash .ci/run`, 2026-12-24, commit be354d2.*
