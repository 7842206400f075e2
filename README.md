# arbringswitch

arbringswitch is a transmit/receive SPDT switch for the antenna port of a 2.4 GHz radio in SKY130, built at transistor level. Its main figure is the input 1-dB compression point from the PA to the antenna, which must be at least 20 dBm. We get it with an asymmetrical passive ring: while transmitting, every shunt nfet_01v8 is on, so no off device ever sees the transmit swing and compression comes only from on-resistance. While receiving, the same devices are off, a tank coil resonates each one's off capacitance, and the quarter-wave and three-quarter-wave paths from the antenna to the PA port cancel. The ring follows Chen et al., "A 90-GHz Asymmetrical Single-Pole Double-Throw Switch with >19.5-dBm 1-dB Compression Point in Transmission Mode Using 55-nm Bulk CMOS Technology", Section III, scaled to 2.4 GHz with lumped sections.

The cancellation moves with process and temperature, so the four tanks share a 3-bit MIM trim code. An on-chip calibration sets it: an envelope detector pair compares the leakage at the receive port with a fixed fraction of a tone at the PA port, a clocked comparator decides once per code, and `cal_fsm` keeps the centre of the longest run of passing codes. When that run has an even length, its two middle codes are compared directly and the one that leaks less is kept, unless the two are close, where the comparison favours the upper code. Before the sweep, one decision with the sense tap grounded and a small offset toward fail checks that a tone is present.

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

   ring unit: shunt nfet_01v8 (20 fingers of 20 um), res_high_po gate resistor,
              trim bank of 1, 2 and 4 unit MIMs, tank coil (in tx_ring)
   tx_en -> gate_driver -> every shunt gate       trim[2:0] -> gate_driver -> four trim banks
   env_det -> comparator -> cal_fsm -> trim[2:0], bias_en, cmp_clk, tone_chk, az_live
```

S1 to S5 are lumped C-L-C quarter-wave sections of cap_mim_m3_1 and a coil of Q 12. Coils are models and stay outside the drawn core (`sw_core`: shunts, gate resistors, trim banks, straps and ground returns), which is laid out by layout/sw_core.py (doc/layout.md).

| Block | File | Function |
|---|---|---|
| coil | ip/coil.spice | inductor with the series resistance of Q 12 at 2.45 GHz |
| qwave | ip/qwave.spice | lumped pi quarter-wave section |
| tx_ring | ip/tx_ring.spice | S1 to S4 and the four tank coils |
| rx_branch | ip/rx_branch.spice | S5 and the 45-degree C-L-C |
| sw_core | ip/sw_core.spice | four ring units, rx shunts 1 and 2, gate resistors, trim banks |
| gate_driver | ip/gate_driver.spice | inverter chain to the shunt gates, trim-bit buffers |
| bias | ip/bias.spice | resistor-referenced bias, on only while calibrating |
| env_det | ip/env_det.spice | subthreshold detector pair, sense from rx and reference from tx |
| comparator | ip/comparator.spice | auto-zeroed preamp, StrongARM latch and SR latch |
| cal_sense | ip/cal_sense.spice | joins bias, env_det and comparator |
| arbringswitch | ip/arbringswitch.spice | the analog top |
| cal_fsm | rtl/cal_fsm.sv | calibration search, synthesisable SystemVerilog |

## Ports

| Port | Direction | Function |
|---|---|---|
| ant | RF | antenna, 50 ohm, DC at ground through the coils |
| tx | RF in | PA, 50 ohm. The PA must be at 0 dBm or below while tx_en is 0 and across every tx_en edge |
| rx | RF out | LNA, 50 ohm |
| tx_en | in | 1 selects transmit (every shunt on), 0 selects receive |
| cal_start | in | a rising edge starts a calibration. Needs tx_en = 0, a running clk and a tone at tx of 2.45 GHz within 5 MHz, at -3 dBm to 0 dBm |
| clk | in | calibration clock, 10 MHz |
| rst_n | in | asynchronous reset, active low, required at power-up. Trim goes to the reset code 4 |
| cal_done, cal_err | out | last calibration applied its code, or was refused, aborted, found no tone, all-pass or no-pass (the previous code is kept) |
| trim[2:0] | out | code applied to the four trim banks |
| vdd, vss | supply | 1.8 V (1.62 to 1.98 V), ground and substrate |

Without noise, a calibration at 10 MHz takes 65 cycles (6.5 us) from bias_en to cal_done at tt, 77 cycles for an odd run that takes every code, 94 (9.4 us) for an even run that takes every code, and 26 for a calibration refused by the tone check (cal_fsm's directed cases in tests/logic/tb_cal_fsm.sv, run by `make logic-test` in the .ci/run of commit be354d2). Under the comparator's noise at a -3 dBm tone, the longest of 10,000 seeded calibrations at any corner or crossing took 220 cycles, or 22 us (the calibration bench of commit 49e2bfd, 2026-12-24, doc/calibration-decisions.md). The start synchroniser adds 0.2 to 0.3 us ahead of bias_en. The datasheet's Calibration section gives the cycles of each phase.

## Results

The RF rows run on the drawn core: sw_core is laid out by layout/sw_core.py, extracted by Magic with C only and its straps and ground returns kept as kit metal resistors (doc/layout.md), and that netlist stands in for its schematic in every bench. The coils, sections, gate driver and calibration analog are not drawn and run from their SPICE netlists, and the threshold and no-tone benches hold no core at all. In the table, "extracted" marks a row whose bench holds the extracted core and "schematic" a row on SPICE netlists only. Note that signoff's own table says "on the schematic" for every row, while its notes list the cells it took from SPICE (every cell but sw_core). The schematic sw_core alone is no longer an RF view, because the ring is tuned to the drawn wiring (design review D2).

The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -25 C), ss_hot (1.62 V, 85 C) and ff_hot (1.98 V, 85 C), with high res and cap at the slow corners and low at the fast one. Every figure comes from the `signoff run` inside `.ci/run` on a clean clone of commit be354d2 (2026-12-24), which ended SIGNOFF OPEN with every failed item on the pending list. Mismatch rows use fixed seeds at tt (16 samples for the top, 30 for the threshold) and 16 samples at every corner for the no-tone row.

| Row | Figure | Limit | View | tt | ss_cold | ss_hot | ff_hot | Status |
|---|---|---|---|---|---|---|---|---|
| tx_il | sparam_tx.il_db | at most 2.5 dB | extracted | 1.810 | 1.915 | 1.995 | 1.908 | met |
| tx_iso | sparam_tx.iso_db | at least 25 dB | extracted | 43.71 | 43.63 | 39.28 | 41.83 | met |
| rx_il | top.rx_il_db | at most 3.0 dB | extracted | 2.235 | 2.340 | 2.393 | 2.211 | met |
| rx_iso | top.iso_db | at least 20 dB | extracted | 26.28 | 27.53 | 25.90 | 26.08 | met |
| rx_iso_mismatch | top.iso_db, 16 samples at tt | at least 20 dB | extracted | 26.25 to 26.28 | | | | met, none in cal_err |
| rx_iso_untrimmed | top.iso_untrimmed_db | printed | extracted | 22.41 | 14.83 | 14.25 | 23.04 | printed |
| tx_compression | compression.comp20_db | at most 1.0 dB | extracted | 0.0041 | 0.0045 | 0.0063 | 0.0048 | met |
| switch_time | switching.settle_ns | at most 50 ns | extracted | 7.37 | 6.97 | 8.19 | 8.19 | met |
| cal_current | top.cal_idd_ua, tt only | at most 100 uA | extracted | 78.26 | | | | met |
| cal_threshold | threshold.error_db, 30 samples at tt | -1.5 to 1.5 dB | schematic | -0.375 to +0.875 | | | | met |
| cal_threshold_nominal | threshold.error_db, mismatch off | -1.5 to 1.5 dB | schematic | -0.125 | +0.375 | -0.125 | -0.125 | met |
| no_tone_cal_err | no_tone.check_fail, 16 samples | at least 1 | schematic | 16 of 16 | 16 of 16 | 16 of 16 | 16 of 16 | met |
| function_typical | top.route_db, tt only | at least -3.0 dB | extracted | -2.182 | | | | met |
| function | top.route_db | at least -3.0 dB | extracted | -2.182 | -2.289 | -2.324 | -2.131 | met |
| model_agreement | model.iso_error_db | at most 2.0 dB | model | 0.566 | 0.814 | 0.733 | 0.245 | met |
| logic_failures | logic.failures | 0 | RTL against a model of the analog | 0 | | | | met |
| logic_reset_unknowns | logic.reset_unknowns | 0 | RTL and gate netlist | 0 | | | | met |
| calibration_yield | logic.yield_low_isolation, worst of 15 corners and crossings | at most 4 of 10,000 | RTL against a model of the analog | 4 | | | | met |
| tone_check_no_tone_pass | logic.check_no_tone_pass, worst corner or crossing | at most 1e-4 | closed form | 2.38e-2 | | | | missed (pending) |
| tone_check_tone_refused | logic.check_tone_refused, worst corner or crossing | at most 1e-4 | closed form | 9.86e-3 | | | | missed (pending) |
| flow_violations | flow.violations | 0 | routed logic | 0 | | | | met |
| flow_setup_slack | flow.setup_slack_ns, slow and fast, 5% derate | at least 0 ns | routed logic | 76.93 | | | | met |
| flow_hold_slack | flow.hold_slack_ns, slow and fast, 5% derate | at least 0 ns | routed logic | 0.274 | | | | met |
| p1db_24dbm (stretch) | compression.comp24_db | at most 1.0 dB | extracted | 0.0068 | 0.0075 | 0.0107 | 0.0081 | met |
| rx_iso_28db (stretch) | top.iso_db, tt only | at least 28 dB | extracted | 26.28 | | | | missed |

The threshold figures are in dB of TX-to-RX rejection from the nominal trip of 24.08 dB, the worse of a -3 dBm and a 0 dBm tone, with a search step of 0.25 dB. The calibration current is judged at tt only, and is 62.05 uA of analog supply current from the calibration transient plus 16.20 uA of logic current from OpenSTA's report_power on the synthesized cal_fsm with the activity of the same calibration replayed in Icarus. The routed block added about 9.5 uA to the logic's part when it was measured on the earlier logic without counting (doc/notes/logic-current-clock-tree.md), and it has not been measured again. The model row sets the Verilog-A model (ip/sw_unit.va, compiled by OpenVAF) against the transistors with the extracted core at every code, with its on-resistance and off-state values taken from runs of that core at the same corner, and its worst code is the deepest null at each corner (3, 2, 2 and 5). The logic bench checks cal_fsm's applied code, flags and firings against the calibration rule and its counted decisions over the cases of a model of the ring, detectors and comparator, with fixed seeds, and the reset test finds no unknown output on the RTL or the gate netlist. Its yield mode runs 10,000 seeded calibrations under noise at a -3 dBm tone on each of the 15 corners and crossings, with each code's detector ratio and band-worst isolation from benches/logic/ring_table.txt (`make ring-table`) and each corner's single-firing noise, offset and tone-check step from benches/logic/noise_table.txt (`make noise-table`). The two tone-check rows are exact sums over the counted check's paths on the same noise table (arbmeas/tone_check.py), at the worst corner or crossing (doc/calibration-decisions.md). The flow rows come from the stock OpenROAD flow for sky130hd (flow/run.sh) and OpenSTA at ss_100C_1v60 and ff_n40C_1v95. Four planted faults, each a patch that signoff applies to a copy, were caught in the same run:

| Patch | Slip | Caught by |
|---|---|---|
| tests/faults/divider_tap_count.patch | ten MIM units in the reference divider's tap in place of six | cal_threshold_nominal (-3.75 dB, the trip below the search span) |
| tests/faults/ring_unit_fingers.patch | ring units of 18 fingers in place of 20, which raises the model's on-resistance | ring_node_on_resistance (signoff/sw_core.toml) |
| tests/faults/trim_via_missing.patch | via2 left out of every trim switch's drain stack in the drawn core | LVS (signoff/sw_core.toml) |
| tests/faults/tie_last_run.patch | the run search keeps the last of equal runs | logic_failures (1556) |

The ring-unit slip raises a unit's on-resistance by about a ninth. tx_il keeps 0.5 dB of room at its worst corner, so the slip is aimed at the core's on-resistance row, and the RF rows were not run on the slipped copy. The model takes its values from the slipped core, so model_agreement follows it rather than flagging it.

The core's own configuration (signoff/sw_core.toml, corners tt, ss_hot and ff_cold) passed in the same run: zero DRC errors, an LVS match, and a DC resistance from a ring node to ground in transmit mode of 1.047, 1.470 and 0.623 ohm against 1.5 ohm.

What the top bench saw at each corner (the passing run of codes and the applied code, with the best code of its own eight-code S-parameter sweep):

| Corner | Passing codes | Applied | Best | Isolation at applied code |
|---|---|---|---|---|
| tt | 2 to 4 | 3 | 3 | 26.28 dB |
| ss_cold | 1 to 3 | 2 | 2 | 27.53 dB |
| ss_hot | 1 to 3 | 2 | 2 | 25.90 dB |
| ff_hot | 4 to 6 | 5 | 5 | 26.08 dB |

Every one of the 16 mismatch samples at tt passed its tone check and applied code 3 with cal_done. Each code took two firings, as no decision was contested in these silent transients. At ss_hot code 3 passed by 30.3 mV at the latch inputs, the smallest margin of any decision, where the run of 0e12435 failed it: its v(tx)/v(rx) sits on the trip at 2.45 GHz and falls by about 0.77 dB for every 10 MHz, and that run judged the ring up to 28 MHz high (doc/notes/top-step-frequency-warp.md). The applied code is 2 either way. The spread table (doc/spread-table.md, `make spread`) predicts the same applied codes from linear runs over the four corners and eleven single factors and crossings, and keeps a failing code on each side of the run with the trip moved 1.5 dB either way. It judges -20 log |S32| against the trip, though, while the detectors compare v(tx) with v(rx), which is 0.4 to 2.3 dB higher, so its runs at ss_cold and ss_hot are a code shorter than the top bench's. That is open in signoff/pending (spread_detector_ratio, doc/notes/spread-detector-ratio.md). The RF benches at the crossings are in doc/crossings.md (`make crossings`) and the calibration blocks' in doc/crossings-calibration.md. No bench stopped working and no row was missed there. The receive loss by element is in doc/loss-breakdown.md (`make breakdown`).

The calibration's decisions are counted, because one firing of the comparator carries 0.88 to 2.01 dB rms of trip error at a -3 dBm tone over the four corners (`make noise`, doc/calibration-analog.md) and 1.03 to 2.32 dB over the crossings. The detector taps were doubled and float outside a calibration, a second stage of gain 10 to 12 follows the offset storage, and the storage opens only once the chain has settled, which brought cal_threshold to 30 of 30 and no_tone_cal_err to 64 of 64. cal_fsm then fires each code until one answer leads by 2 (cap 5) and the tone check until one leads by 5 (cap 31), which meets calibration_yield at its limit of 4 in 10,000 at the two hot, low-gain crossings. The counted tone check misses its two rows, because the offset after the storage (12.5 to 20.0 mV on the latch inputs) is drawn once a calibration and the step does not follow the detectors' gain (doc/notes/cal-tone-check-offset.md). A noise transient at tt with seeded sources at the detectors fitted 1.04 dB against the 1.06 dB that its sources carry of the estimate (doc/noise-transient.md, `make noise-transient`).

A calibration tone at 2.455 GHz, the edge of its 5 MHz tolerance, gave the same decisions at tt as the 2.45 GHz tone: the tone check passed, codes 2 to 4 passed, and code 3 was applied with 26.02 dB (`TOP_TONE_HZ=2.455e9 signoff sim signoff/arbringswitch.toml top --corner tt --samples 0`, 2026-12-23, commit 7380cab). Rows that are not met, and every part that is not built yet, are listed with their reasons in `signoff/pending`, which CI prints. There is no feedback amplifier and no self-biased block in the IP (the bias is resistor-referenced and enabled from the logic), so no stability or start-up row applies.

The datasheet (doc/datasheet.md) gives the IP as a customer reads it, with the results block of this table, plots of every mode at the four corners and the records of the model. Design notes on the failures met along the way are in doc/notes/, and the design review's findings with the test or run that covers each are in doc/design_review.rst.

## Set-up and use

The project needs ngspice 45, Icarus Verilog, Yosys (with read_slang), the SKY130 PDK at $PDK_ROOT, Python 3.10 or later, KLayout with its Python module (at $PYTHON_EXE) and Magic and Netgen for the layout, OpenVAF for the model, OpenROAD and OpenSTA with the stock OpenROAD flow at $FLOW_HOME for the logic, and `signoff`, the project's sign-off tool, installed on the machine. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that everything that failed is on the pending list, which is the state of the IP today (the core's own configuration, signoff/sw_core.toml, ends SIGNOFF PASS).

Main job, the whole IP calibrating with the 0 dBm tone at tt and then routing both ways, printing its figures:

```
make setup top
```

Tests, which are the measurement tests (pytest), the directed Icarus test of cal_fsm, and `signoff run signoff/arbringswitch.toml` whole:

```
make setup test
```

`bash .ci/run` is what CI runs. It installs the system packages, runs `make setup test`, and prints `signoff/pending` and the CPU time of each bench. On 8 cores its run of commit be354d2 on a clean clone (2026-12-24) took 31 minutes of wall time and 169.5 CPU-minutes of ngspice. The table gives each bench's ngspice processes, sampled, beside the run of commit 7ecb3ec (2026-12-24), before the calibration's decisions were counted:

| Bench | ngspice runs | CPU-minutes, be354d2 | CPU-minutes, 7ecb3ec |
|---|---|---|---|
| top (20 runs of two decks) | 40 | 124.3 | 85.7 |
| threshold | 34 | 32.2 | 39.8 |
| threshold_copy (the divider fault's copy) | 4 | 4.9 | 4.5 |
| switching | 4 | 3.5 | 4.1 |
| compression | 4 | 2.3 | 2.3 |
| no_tone | 64 | 1.8 | 2.0 |
| model | 12 | 0.3 | 0.5 |
| sparam_tx | 4 | 0.1 | 0.1 |
| core_copy | 6 | 0.0 | 0.0 |
| all | 172 | 169.5 | 139.0 |

The flow bench adds about 3 CPU-minutes of OpenROAD, and the logic bench about 3 CPU-minutes of Icarus, most of it the yield mode's 150,000 calibrations. The sum is 13 percent over the 150 CPU-minutes that CI aims at, which stays open in signoff/pending (ci_cpu_budget). What holds it up is the top bench's 20 calibration transients, 5.4 to 7.5 CPU-minutes each with eight at once (ff_hot the longest). A counted calibration at tt fires 18 times where the earlier one fired 10, and lasts 6.5 us in place of 4.1 us, and the top bench's 48 ps carrier step runs at its maximum over nearly the whole transient, so its CPU follows the calibration's length. A 64 ps step and ngspice's device bypass were tried and not kept (doc/step-convergence.md). At 170 CPU-minutes CI needs about 85 minutes of ngspice on 2 cores, and its longest run (the top at ff_hot, 77 cycles) stays inside the top bench's 60-minute time-out on a machine four times slower. The threshold bench's 80 ps step and the top bench's solver options (xtrtol=7 and KLU), its 48 ps step with the tone pre-warped and route windows that follow the end of the calibration are kept from the step study, where half of each step moved no decision at tt (doc/step-convergence.md, `make step-convergence`, and its section on the retimed chain). At ss_hot and ss_cold the threshold bench's nominal trip moves by one search decision (0.25 dB) between 80 and 40 ps, which stays open in signoff/pending (threshold_step_spread). The eight bias cycles are all needed (doc/calibration-analog.md), and the saved nodes are only those that arbmeas/top.py reads.

The receive-mode spread table, the RF benches at the crossings and the loss breakdown are make targets outside CI (`make spread`, `make crossings`, `make breakdown`). So are the records that are too long for CI:

| Target | What it does | Output |
|---|---|---|
| `make datasheet TOP_RUN=<top run folder>` | S-parameters, switching and the compression sweep at the four corners, then the plots and the Touchstone files of every mode, corner and code (about 7 CPU-minutes without a top run) | doc/img/*.png, build/datasheet/*.s3p |
| `make datasheet-table REPORT=<build/signoff> RUN="<commit> <date>"` | the results block of the datasheet from a sign-off build folder | doc/datasheet.md |
| `make cancellation` | the ring's two-path cancellation expression from each path's gain and phase against ngspice's isolation, every code and corner | doc/cancellation.md |
| `make model-records` | the Verilog-A model in place of the core: compression, isolation from 2.3 to 2.6 GHz at every code, and the calibration against tone level and frequency (about 37 CPU-minutes) | doc/model_records.md |
| `make step-convergence` | every carrier transient (top, threshold, no_tone, compression, switching) at tt at its kept step and at half of it, the top also at a quarter, and the ring's rejection at fixed steps with the tone as given and pre-warped (about 35 CPU-minutes) | printed, recorded in doc/step-convergence.md |
| `make noise` | the calibration chain's noise at the latch inputs from .noise in the decision phase, referred to the trip in dB, at the four corners (about 1 CPU-minute a corner) | doc/calibration-analog.md |
| `make noise-table` | the noise estimate and the no-tone bench with 16 samples at the four corners and every crossing, written as each corner's single-firing noise, offset and tone-check step for the logic bench's yield mode and the closed-form tone check (about 25 CPU-minutes) | benches/logic/noise_table.txt |
| `make ring-table` | sparam_rx on the extracted core at the four corners and every crossing, written as each code's detector ratio and band-worst isolation for the logic bench's yield mode (about 2 CPU-minutes a corner) | benches/logic/ring_table.txt |
| `make noise-transient-sources`, then `make noise-transient` | the calibration analog at tt with seeded noise sources sized from the estimate, fired either side of the trip, with offset and sigma fitted from the two error rates (about 24 CPU-minutes) | benches/noise_transient_sources.sp, recorded in doc/noise-transient.md |
| `make flow` | cal_fsm through the stock OpenROAD flow for sky130hd to a routed block, timed at the slow and fast corners with a 5 percent derate (about 3 CPU-minutes) | build/flow |

The layout is drawn by `make layout` into build/, which CI does before the sign-off, and `make layout-image` remakes doc/img/sw_core_layout.png.

| Directory | Contents |
|---|---|
| ip/ | the blocks, hand-written SPICE, one block a file, ip/sw_core_gen.py, which writes ip/sw_core.spice, and the Verilog-A model (ip/sw_unit.va, ip/sw_core_model.spice) |
| layout/ | the klayout.db script that draws sw_core, and its snapshot script |
| rtl/, synth/, flow/ | cal_fsm, its Yosys script, and the stock OpenROAD flow's configuration, constraints and script |
| benches/ | ngspice decks, the command benches (top, model, logic, flow), and the configurations of the benches outside CI (crossings, datasheet, model records) |
| arbmeas/ | Python that reads what ngspice writes and prints the figures |
| tests/ | pytest tests, the Icarus test in tests/logic/, inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | the locked limits (an unedited copy), the IP's configuration, the core's own configuration and the pending list |
| doc/ | datasheet, design review, layout, spread, crossings and loss tables, design notes and plots |
