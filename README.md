# arbringswitch

arbringswitch is a transmit/receive SPDT switch for the antenna port of a 2.4 GHz radio in SKY130, built at transistor level. Its main figure is the input 1-dB compression point from the PA to the antenna, which must be at least 20 dBm. We get it with an asymmetrical passive ring: while transmitting, every shunt nfet_01v8 is on, so no off device ever sees the transmit swing and compression comes only from on-resistance. While receiving, the same devices are off, a tank coil resonates each one's off capacitance, and the quarter-wave and three-quarter-wave paths from the antenna to the PA port cancel. The ring follows Chen et al., "A 90-GHz Asymmetrical Single-Pole Double-Throw Switch with >19.5-dBm 1-dB Compression Point in Transmission Mode Using 55-nm Bulk CMOS Technology", Section III, scaled to 2.4 GHz with lumped sections.

The cancellation moves with process and temperature, so the four tanks share a 3-bit MIM trim code. An on-chip calibration sets it: an envelope detector pair compares the leakage at the receive port with a fixed fraction of a tone at the PA port, a clocked comparator decides once per code, and `cal_fsm` keeps the centre of the longest run of passing codes. When that run has an even length, its two middle codes are compared directly and the one that leaks less is kept. Before the sweep, one decision with the sense tap grounded and a small offset toward fail checks that a tone is present.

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

A calibration takes at most 5.0 us at 10 MHz: eight cycles of bias start-up, six for the tone check, three a code (two to settle, one decision) with two to read the last one, and ten more for the decision and the pair comparison of an even run. An odd run ends after 4.1 us.

## Results

Every figure below comes from the schematic: transistors with junction areas and estimated wire loads. The core is not drawn yet, so no figure comes from an extracted layout. The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -25 C), ss_hot (1.62 V, 85 C) and ff_hot (1.98 V, 85 C), with high res and cap at the slow corners and low at the fast one. The figures come from `signoff sim signoff/arbringswitch.toml BENCH --corner CORNER` runs of each bench at each corner on 2026-12-22, on the circuits of this commit (the 16 and 30 mismatch samples at tt from `signoff sim` without `--samples 0`). The `signoff run` of `.ci/run` on a clean clone of commit e09e053 (2026-12-22) gave the same figures with the same seeds, and ended SIGNOFF OPEN with every failed item on the pending list.

| Row | Figure | Limit | tt | ss_cold | ss_hot | ff_hot | Status |
|---|---|---|---|---|---|---|---|
| tx_il | sparam_tx.il_db | at most 2.5 dB | 1.943 | 2.263 | 2.338 | 1.849 | met |
| tx_iso | sparam_tx.iso_db | at least 25 dB | 42.85 | 42.59 | 38.53 | 41.13 | met |
| rx_il | top.rx_il_db | at most 3.0 dB | 2.627 | 3.076 | 3.168 | 2.693 | missed at ss_cold, ss_hot (pending) |
| rx_iso | top.iso_db | at least 20 dB | 23.28 | 25.15 | 23.76 | 19.88 | missed at ff_hot (pending) |
| rx_iso_mismatch | top.iso_db, 16 samples at tt | at least 20 dB | 14.15 to 23.34 | | | | missed in 2 of 16 samples (pending) |
| rx_iso_untrimmed | top.iso_untrimmed_db | printed | 23.33 | 14.29 | 13.55 | 17.35 | printed |
| tx_compression | compression.comp20_db | at most 1.0 dB | 0.0039 | 0.0045 | 0.0063 | 0.0045 | met |
| switch_time | switching.settle_ns | at most 50 ns | 6.97 | 6.56 | 7.78 | 7.78 | met |
| cal_current | top.cal_idd_ua, tt only | at most 100 uA | 36.4 | (29.9) | (30.6) | (46.8) | met |
| cal_threshold | threshold.error_db, 30 samples at tt | -1.5 to 1.5 dB | -3.09 to +3.97 | | | | missed (pending) |
| function_typical | top.route_db, tt only | at least -3.0 dB | -2.579 | | | | met |
| function | top.route_db | at least -3.0 dB | -2.579 | -2.933 | -2.992 | -2.482 | met |
| model_agreement | model.iso_error_db | at most 2.0 dB | | | | | not built yet |
| logic_failures, logic_reset_unknowns | logic.* | 0 | | | | | not built yet |
| flow_violations, flow_setup_slack, flow_hold_slack | flow.* | 0, at least 0 ns | | | | | not built yet |
| p1db_24dbm (stretch) | compression.comp24_db | at most 1.0 dB | 0.0065 | 0.0075 | 0.0107 | 0.0075 | met |
| rx_iso_28db (stretch) | top.iso_db, tt only | at least 28 dB | 23.28 | | | | missed |

The calibration current is judged at tt only. The other corners' values are printed in parentheses. Of its 36.4 uA at tt, 23.9 uA is the analog blocks from the transient and 12.5 uA is the logic, estimated from its synthesized sky130_fd_sc_hd netlist (clock pins and flip-flop clock energy at 10 MHz, other nets at an activity of 0.1, leakage). The threshold figure is the worse of a 0 dBm and a -3 dBm tone. With no mismatch it is -0.03 dB at both.

What the top bench saw at each corner (the passing run of codes and the applied code, with the best code of its own eight-code S-parameter sweep):

| Corner | Passing codes | Applied | Best | Isolation at applied code |
|---|---|---|---|---|
| tt | 1 to 5 | 3 | 4 | 23.28 dB |
| ss_cold | 0 to 2 | 1 | 1 | 25.15 dB |
| ss_hot | 0 to 2 | 1 | 1 | 23.76 dB |
| ff_hot | 4 to 7 | 5 | 7 | 19.88 dB |

The best code moves from 1 at the slow corners to 7 at ff_hot, much further than the two to three codes we planned for, so the trim range is too narrow and the calibration's run is cut at both ends. That is the cause of the misses in rx_il and rx_iso above, and it is the next piece of work.

The calibration does not yet work under mismatch in the whole-IP run. Of the 16 samples at tt, 7 passed every code and 5 failed every code, so the logic raised cal_err and kept the reset code 4, which happens to be good at tt. Two samples applied a code at the low edge and missed 20 dB. The cause was found in single-seed reruns: the comparator's auto-zero switches are nfets in subthreshold at the storage nodes' voltage, so the nodes keep the bias start-up's history instead of the offset. The threshold bench hides this because it starts from the auto-zero state, so its 1.0 dB sigma at 0 dBm does not predict the whole-IP run. The fix (transmission-gate switches, a settled bias before the first decision, and a threshold bench that starts like a calibration) is described in doc/notes/calibration-under-mismatch.md and not applied yet.

A calibration tone at 2.455 GHz, the edge of its 5 MHz tolerance, gave the same decisions and code 3 at tt (`TOP_TONE_HZ=2.455e9 signoff sim signoff/arbringswitch.toml top --corner tt --samples 0`, 2026-12-22). Rows that are not met, and every part that is not built yet, are listed with their reasons in `signoff/pending`, which CI prints. There is no feedback amplifier and no self-biased block in the IP (the bias is resistor-referenced and enabled from the logic), so no stability or start-up row applies.

The datasheet (doc/datasheet.md) has the curves. Design notes on the failures met along the way are in doc/notes/, and the design review's findings with the test or run that covers each are in doc/design_review.rst.

## Set-up and use

The project needs ngspice 45, Icarus Verilog, Yosys (with read_slang), the SKY130 PDK at $PDK_ROOT, Python 3.10 or later, and `signoff`, the project's sign-off tool, installed on the machine. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that everything that failed is on the pending list, which is the state of this first cut.

Main job, the whole IP calibrating with the 0 dBm tone at tt and then routing both ways, printing its figures:

```
make setup top
```

Tests, which are the measurement tests (pytest), the directed Icarus test of cal_fsm, and `signoff run signoff/arbringswitch.toml` whole:

```
make setup test
```

`bash .ci/run` is what CI runs. It installs the system packages, runs `make setup test`, and prints `signoff/pending` and the CPU time of each bench. On 8 cores its run of commit e09e053 took about 40 minutes and 238 CPU-minutes of ngspice: top 166 (20 runs of each of its two decks), threshold 35 and its planted fault's copy 33 (30 samples each), switching 2.6, compression 1.4 and sparam_tx 0.1. A top run is about 8 CPU-minutes, almost all of it the calibration transient. `make datasheet CORNER=ss_hot` remakes the plots of doc/img at one corner.

| Directory | Contents |
|---|---|
| ip/ | the blocks, hand-written SPICE, one block a file |
| rtl/, synth/ | cal_fsm and its Yosys script |
| benches/ | ngspice decks, and the top command bench in benches/top/ |
| arbmeas/ | Python that reads what ngspice writes and prints the figures |
| tests/ | pytest tests, the Icarus test in tests/logic/, inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | the locked limits (an unedited copy), the configuration and the pending list |
| doc/ | datasheet, design review, design notes and plots |
