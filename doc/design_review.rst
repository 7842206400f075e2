Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and saw only the
requirements and the plan. Each finding below was worked as a concrete case by nodal calculation
with Q 12 coils and then fixed in the plan. A second reading of the plan added C1 to C3, the review of
the revision after the first cut added R8 to R12, and the ring's re-centring on the drawn core was
reviewed once more (D1 and D2). The last column names the test or run that covers the finding, or
says that none does yet.

Serious findings
----------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A C-L-C quarter-wave section loses 20 log(1 + 1/Q) = 0.70 dB, not 0.36 dB, because its coil
       carries the end capacitor's current too. With 3 ohm per node at ss_hot, TX loss came to
       2.84 dB and RX loss at the best code to 3.0 to 3.3 dB.
     - serious
     - Budgets redone at 0.70 dB a section. Node and rx shunt 1 at 1.0 ohm (tt) and 1.5 ohm
       (ss_hot), S3 and S4 at 70.7 ohm, a 45-degree C-L-C in the receive branch, rx shunt 2 small.
     - tests/test_qwave.py (one qwave alone reads 0.70 dB at 2.45 GHz); sparam_tx and top at ss_hot
   * - R2
     - The receive-loss row judged all eight codes. The far codes detune the antenna node and
       give 3.7 dB at tt and 5.6 dB at cap high.
     - serious
     - rx_il judges the code the calibration chose (top.rx_il_db), as the receiver uses the switch.
       The 3.0 dB limit is unchanged.
     - top at every corner
   * - R3
     - A trip near -18 dBm at rx passed every code at tt, and at ff_hot the run was cut by code 7,
       so its centre gave 20 to 21 dB against 26 to 28 dB at the best code.
     - serious
     - Trip at a TX-to-RX rejection of about 22 dB. With the trip moved 1.5 dB either way, the
       passing run keeps a failing code on each side and its centre gives at least 23 dB.
     - top prints each code's decision, the run's edges, the chosen code and the best code of its
       own eight-code S-parameter sweep at every corner. After the revision (R8) the top runs of
       the .ci/run of commit 0e12435 applied the best code at all four corners, and the spread table
       (doc/spread-table.md) shows a failing code on each side of the run in all 15 cases.
   * - R4
     - Calibration started on reset release. With no tone, a weak tone or tx_en = 1 every code
       passed and code 3 was applied with cal_done, giving 17.9 to 18.9 dB at the hot corners.
     - serious
     - Start only on cal_start, refuse with tx_en = 1, raise cal_err on all-pass and no-pass and
       keep the previous code.
     - tests/logic (all-pass, no-pass, a run touching either end, cal_start with tx_en = 1,
       tx_en rising mid-calibration, reset mid-calibration, no tone). The no-tone case on transistors
       is the no_tone_cal_err row (R12).
   * - R5
     - A 4:3 sink ratio tripped at an amplitude near 1.11 nkT/q, which drifts by -1.65 dB at -25 C
       and +1.53 dB at 85 C.
     - serious
     - A reference detector identical to the sense one, with equal sinks, fed from a MIM divider at
       tx. The trip becomes a capacitor ratio.
     - cal_threshold_nominal, the threshold with mismatch off at every corner: -0.125 dB at tt and
       ff_hot, up to +0.625 dB at ss_hot at a 40 ps step (doc/calibration-analog.md) and +0.875 dB
       at the 80 ps step of the .ci/run of commit bcf738d, and within 0.4 dB at the five crossings
       (doc/crossings-calibration.md).
   * - R6
     - At the deeper trip, 1.5 dB moves the detector output by under 2 mV, and the worst of 30
       samples lies 2.3 to 3.1 sigma out, so a loose offset budget misses the window.
     - serious
     - Total offset sigma under 0.6 mV, from a large detector pair and a comparator that fires
       once per code.
     - cal_threshold row, 30 samples. With the detector of R9 it has 29 of 30 samples within the
       window at -3 dBm (doc/calibration-analog.md) and stays in signoff/pending.
   * - R7
     - CPU time. A count of 68 top runs did not hold, since signoff runs sampled rows at tt only
       (20 top runs).
     - serious (partly)
     - Isolation from S-parameters, a successive-approximation threshold bench, a CPU table of
       about 140 CPU-min.
     - .ci/run prints the CPU time of each bench. A top run now takes about 19 CPU-min (R11).

Moderate findings
-----------------

.. list-table::
   :header-rows: 1
   :widths: 40 35 25

   * - Failing case
     - Fix
     - Covered by
   * - Device C was taken out of the section MIM at NA and NB and also resonated by the tank, so
       those nodes were short by about 0.2 pF.
     - Section C stays whole at NA and NB, device C is absorbed only at R1 and R2.
     - ip/tx_ring.spice and ip/rx_branch.spice; sparam_rx best code near 3.5 at tt
   * - The isolation floor is set by the coils at 26 to 31 dB, not 37 to 40 dB.
     - Budget corrected. The 28 dB stretch row may be missed.
     - rx_iso_28db stretch row, printed
   * - A failed calibration fell back to the reset code and dropped a good one.
     - Keep the previous code.
     - tests/logic
   * - A 20 dBm PA in receive mode puts about 4.5 V peak on NB and N2.
     - The PA stays at 0 dBm or below while tx_en is 0 and across every edge. The switching bench
       uses 0 dBm tones.
     - switching (0 dBm tones); the port table of the README
   * - A stopped clock leaves a sweep code applied, and power-up without reset leaves a random
       state.
     - clk runs during a calibration, rst_n is required at power-up, and the FSM leaves unused
       states.
     - tests/logic; the logic bench's reset test on the RTL and the gate netlist
       (logic_reset_unknowns)
   * - cal_idd_ua left out the logic, which draws nothing in d_cosim.
     - The logic's current is added from OpenSTA's report_power on its synthesized netlist, with
       the activity of the same calibration replayed in Icarus, and labelled so.
     - top (cal_idd_ua, with its two parts printed)
   * - A 15 ps trapezoidal step shifts a null by up to 0.8 dB.
     - Isolation is read from S-parameters.
     - sparam_tx, top run two
   * - A large comparator input pair costs about 43 uA when fired every cycle.
     - Fire once per code.
     - top (cal_idd_ua)
   * - Larger shunts triple the gate C.
     - Gate resistors of 5 to 10 kohm, time constant under 10 ns, switching bench at ss_cold.
     - switching at ss_cold

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Id
     - Failing case
     - Fix
     - Covered by
   * - C1
     - A capacitance-only extraction hides the strap, via and ground-return resistance in series
       with the 1-ohm shunts. Each extra ohm at NA, NB or R1 costs about 0.2 dB of transmit loss,
       so about 1.5 ohm of metal takes the 2.18 dB of ss_hot to the 2.5 dB limit while a C-only
       extraction still passes.
     - Every strap, bus and ground return of the drawn core is a kit metal resistor
       (sky130_fd_pr__res_generic_m4 or _m5 under its marker) that the schematic carries too, so
       the C-only extraction keeps them. No fallback was needed.
     - sw_core's own row core.ring_ohm (1.047, 1.470 and 0.623 ohm at tt, ss_hot and ff_cold against
       1.5 ohm, `signoff run signoff/sw_core.toml`, 2026-12-23, doc/layout.md). Every RF row runs on
       the extracted core.
   * - C2
     - The detectors are square-law, so a tone below 0 dBm shrinks their outputs while the offset
       stays. At -6 dBm a one-sigma part leaves the 1.5 dB window.
     - The lowest supported tone level is stated, and the offset budget and the threshold row are
       taken at that level as well as at 0 dBm.
     - cal_threshold at -3 dBm and 0 dBm. The -3 dBm tone is the harder one (sigma 0.72 dB against
       0.37 dB at 0 dBm), doc/calibration-analog.md
   * - C3
     - The tone's frequency was not defined. A tone at the band edge (2.5 GHz) shifts the node
       susceptance by about 0.9 code per 50 MHz, and the even-run rule can then apply a code that
       leaves 19.6 dB at 2.4 GHz.
     - The calibration tone is 2.45 GHz with a stated tolerance (README port table), and the top
       bench uses it.
     - top (2.45 GHz tone). At the tolerance limit, 2.455 GHz, the top bench at tt passed its tone
       check, passed codes 2 to 4 and applied code 3 with 26.02 dB, as at 2.45 GHz
       (TOP_TONE_HZ=2.455e9, signoff sim top --samples 0, 2026-12-23, commit 7380cab)

Review of the revision after the first cut
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R8
     - At 1.5 times the step the runs at a trip moved down 1.5 dB span about 11.8 of the first
       cut's codes against 10.5 for eight codes, and the lower middle of a two-code run can lie a
       full step from the peak (20.6 dB against 23.3 dB at tt). The trip cannot rise above 24.9 dB.
     - serious
     - Trim step of 1.64 times (unit MIMs, 230 fF a node as drawn, 180 fF effective on the extracted
       core), tanks re-centred, trip at 24.08 dB (a 48 to 3 unit-capacitor ratio), and an even run
       settled by one direct comparison of its two middle codes in cal_fsm.
     - Spread table on the extracted core (doc/spread-table.md, `make spread` at commit a6de835):
       all 15 corners and crossings keep the run inside the codes at 22.5, 24 and 25.5 dB, and the
       lowest applied isolation is 24.03 dB. tests/logic covers the pair comparison both ways. In
       the .ci/run of commit 0e12435 the top applied the best code at all four corners, and at
       ss_hot it settled its run of codes 1 and 2 by the pair comparison and kept code 2. With
       the tone pre-warped (.ci/run of commit bcf738d) code 3 at ss_hot, which sits on the trip,
       passed as well, and the run of 1 to 3 applied code 2 again
       (doc/notes/spread-detector-ratio.md).
   * - R9
     - A common-source detector's own offset (about 4.5 mV of threshold sigma times a gain of 12)
       saturates the preamp, and an nMOS detector loaded to vdd sits above the pMOS pair's range at
       1.62 V.
     - serious
     - Each detector is auto-zeroed as a diode through its own gate-drain loop, the taps are grounded
       during auto-zero, and the preamp pair is an lvt pfet with headroom at ss_cold and ff_hot.
     - cal_threshold, 30 samples: 29 of 30 within 1.5 dB at -3 dBm, 30 of 30 at 0 dBm, still open
       (signoff/pending). rx_iso_mismatch, 16 samples: 16 of 16 at 26.03 to 26.06 dB, none in
       cal_err (.ci/run of commit 0e12435, 2026-12-23).
   * - R10
     - Each decision carried 18 to 24 percent of the previous code's signal.
     - serious
     - Auto-zero over about five of the preamp's time constants, with the detector's hold node and the
       tap ground released after the storage switches.
     - threshold bench memory check: in 30 samples and at the five crossings the decision after a
       level 10 dB above the trip equals the decision after one 10 dB below.
   * - R11
     - The CPU budget did not close: a threshold bench started from bias_en low and fired twice a
       step would cost about 190 CPU-min for 30 samples, and as much for its fault.
     - serious
     - One transient a threshold sample with the level stepped inside it, the divider fault aimed at
       the short cal_threshold_nominal row, the 10 MHz clock kept.
     - .ci/run's CPU table. The eight bias cycles are all needed (the bias settles within 1 mV by
       964 ns at ss_cold). The threshold's 34 runs took 64 CPU-min and its fault's copy 7.4, but the
       20 top runs took 301, so CI took 50 minutes (commit 0e12435), well over its 30-minute aim.
       After the step study (V2, V6) the .ci/run of commit bcf738d took 24 minutes and 159.2
       CPU-min, threshold 44.1 and top 101.0, and that of 7ecb3ec (documentation only over it)
       22.6 minutes and 139.0 CPU-min, threshold 39.8 and top 85.7, with the same figures.
   * - R12
     - A fixed no-tone offset moves the trip by 0.37 to 1.53 dB with tone level and temperature.
     - serious
     - One tone-check decision before the sweep, with the sense tap grounded and a step of about
       6.5 mV toward fail switched in for that decision alone.
     - no_tone_cal_err row, 16 samples at every corner: 60 of 64 fail the check as they must, so the
       row stays open (signoff/pending). The threshold bench passes its tone check with the -3 dBm
       tone in every sample.

Review of the ring re-centred on the drawn core
-----------------------------------------------

The drawn core put about 0.3 pF of wiring on each ring node, which moved the best code at tt from
3.5 to 1. The ring was re-centred by larger tanks (13 nH) with 0.52 pF taken from each section end
at na and nb, and every section MIM drawn at 0.88 of its value. This departs from the first review's
rule that the section capacitors at na and nb stay whole, so the change was reviewed again by a
reviewer who had no part in it. The capacitance at na and nb adds up to whole quarter-wave ends
within 0.06 pF at tt, ss_hot and ff_hot (no double count), and the transmit mode is unaffected since
na and nb are shorted by the on shunts there. Two findings were shown.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The kit's Magic deck puts the MIM top plate on a plane outside metal3 to metal4, so the
       extraction counts metal4 to bottom plate capacitance under every trim unit (about 4.3 fF a
       unit, 8.6 fF a code a node) that the MIM model already holds. With it removed, code 7 at
       ff_cold rises to 22.74 dB of rejection and passes the trip moved down to 22.5 dB.
     - moderate
     - Not applied yet. Move the spread down about 0.2 code (about 30 fF more off the na and nb
       ends), then rerun the spread table.
     - trim_capm_shielding in signoff/pending (a 'tool:' row). The applied code at ff_cold stays 5
       with 26.09 dB in that case.
   * - D2
     - The schematic core carries no estimate of the drawn wiring any more, so on the schematic the
       best code is 5 at tt and the run touches code 7 at ff_hot and ff_cold.
     - moderate
     - The schematic core is not an RF view. Every RF row, the spread and the crossings run on the
       extracted core, and the README says so.
     - signoff/arbringswitch.toml and benches/crossings.toml give sw_core its layout key.

Review of the revision after the drawn core
-------------------------------------------

The revision after the drawn core sets budgets for the calibration's decisions, the extraction and
the coil. Its review worked five cases by hand and with short runs (V1 to V5), and two more were
measured at the same review (V6, V7). The review of the drawn core and its calibration that led to
it found E1 to E5 in the calibration analog. The extraction and coil findings are not built yet and
are not listed here.

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 28 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - One decision carried 2.25 dB rms of noise at -3 dBm (2.63 dB at ss_hot), and only silent
       benches judged the calibration.
     - serious
     - A stronger tap (E3), gain after the storage (E4), a settled storage (E5) and counted
       decisions in cal_fsm. One firing now carries 0.88 to 2.01 dB at the four corners and 1.03
       to 2.32 dB over the crossings.
     - `make noise` and `make noise-table` (doc/calibration-analog.md, doc/calibration-decisions.md);
       the noise transient at tt fitted 1.04 dB against the 1.06 dB that its sources carry
       (doc/noise-transient.md); the calibration_yield row, met at 4 of 10,000. The tone check's
       share stays open (E2).
   * - E2
     - The tone check was a one-sigma test: without a tone it passed about one time in six, and a
       -3 dBm tone at ff_hot was refused about a quarter of the time.
     - serious
     - The step is now about half of ff_hot's least swing at -3 dBm (45 mV against 110 mV on the
       latch inputs), and the check is counted (CHECK_LEAD 5, CHECK_CAP 31).
     - no_tone_cal_err, met 64 of 64. The closed-form rows tone_check_no_tone_pass (2.4e-2 at
       ff_cold) and tone_check_tone_refused (9.9e-3 at ss_hot_mim_low) miss 1e-4 and stay open in
       signoff/pending, because the offset after the storage is drawn once a calibration
       (doc/notes/cal-tone-check-offset.md).
   * - E3
     - The sense tap gave the detector gate 0.38 of rx, 2.8 mV of swing at the trip.
     - serious
     - 96 sense units, the reference 6 from tx and 90 to ground, 13 by 13 um gate MIMs; the rx
       branch's end capacitor at r2 reduced from 0.13 to 0.112 pF.
     - benches/tap_gain.sp (outside CI): 0.534 at tt, 0.577 and 0.572 at ss_cold and ss_hot, 0.482
       at ff_hot, which misses 0.5 (doc/notes/tap-gate-fraction.md); rx_il and rx_iso in .ci/run.
   * - E4
     - The gain after the storage was 1.3 to 3.4 ahead of a StrongARM with a few millivolts of
       offset, which left cal_threshold at 29 of 30.
     - serious
     - A second stage of gain 9.7 to 12.3 with its pole at 3.4 to 4.9 ns, and no output capacitor.
     - cal_threshold, 30 of 30 at -3 dBm (-0.375 to +0.875 dB) and at 0 dBm (-0.375 to
       +0.375 dB); cal_threshold_nominal at every corner (doc/calibration-analog.md).
   * - E5
     - The storage opened with the chain settled to 80.5 percent (84.1 at ss_hot).
     - moderate
     - The detectors' auto-zero ends by a timer about 30 to 50 ns after the clock rises, so the chain
       has 122 to 155 ns before azc falls. A chain that was simply made faster raised the noise
       bandwidth (doc/notes/cal-chain-settling.md).
     - The noise bench's kick: the storage misses 0.12 to 0.61 percent of a hold step at the four
       corners.
   * - V1
     - A doubled tap grounded through its switch outside a calibration would cost about 0.2 dB of
       receive loss (0.56 dB at ss_hot as drawn).
     - serious
     - The tap switches are gated by enb, so the taps float while the bias is off. Floating, the
       tap costs 0.011 dB at ss_hot, judged in the receiver's own state.
     - doc/notes/tap-grounded-receive-loss.md (sparam_rx on the extracted core); rx_il, rx_iso,
       tx_il and tx_iso at every corner in .ci/run.
   * - V3
     - 10,000 seeded calibrations cannot show 99.99 percent.
     - moderate
     - The counted tone check's two rates in closed form (arbmeas/tone_check.py), each at most 1e-4,
       and the sweep by Monte Carlo at each corner's own noise and offset, at most 4 of 10,000.
     - calibration_yield, met at 4 of 10,000 (ff_hot_low_supply and ss_hot_mim_low); the two
       tone-check rows, open (E2).
   * - V4
     - A noise transient at the trip plus and minus 1 dB is decided by the trip's offset and by
       counting.
     - moderate
     - Offset and sigma fitted together from both error rates at one sigma either side, 120
       decisions a side, as a make target outside CI.
     - `make noise-transient` (doc/noise-transient.md): 1.043 +- 0.092 dB fitted, 0.98 of what the
       sources carry; the step converged at 80 ps against 40 ps.
   * - V5
     - Chopping does nothing on a silent bench.
     - moderate
     - No chopping; the gain-8 second stage of E4.
     - cal_threshold, 30 of 30.
   * - V2
     - At 3.3 CPU-minutes a microsecond of calibration, counted decisions and a later storage
       release would take a top run to 45 to 50 CPU-minutes and CI past 120 minutes.
     - serious
     - The CPU comes from the bench first: xtrtol=7 and KLU, a 48 ps step with the tone pre-warped,
       and route windows that follow the end of the calibration, so a top run at tt takes about
       3.9 CPU-minutes in place of 15.7 when run alone. The sequential stop (a lead of 2 at each
       code), the retimed storage in place of a later release and the tone-check step near half
       the least swing came with the calibration's own change.
     - .ci/run's CPU table. Before counting, the .ci/run of commit bcf738d took 159.2 CPU-minutes
       and that of 7ecb3ec 139.0. With counted decisions (LEAD 2, CAP 5, CHECK_LEAD 5, CHECK_CAP 31)
       the .ci/run of be354d2 (2026-12-24, 8 cores, clean clone) took 31 minutes and 169.5
       CPU-minutes (top 124.3 for 20 runs, threshold 32.2), 13 percent over the aim, which stays
       open in signoff/pending (ci_cpu_budget). A silent calibration is 65 cycles at tt, within the
       budget of about 15 over 50, but 77 and 94 for runs over every code
       (calibration_silent_length).
   * - V6
     - With xtrtol=7 the top bench's decisions moved with the step: at 48 ps codes 1 and 4 flipped
       and code 2 was applied (20.43 dB).
     - serious
     - The cause is the trapezoidal step's frequency warp, which put the ring at 2.478 GHz at 24 ps
       and 2.568 GHz at 48 ps. The source is pre-warped so that the ring is seen at 2.45 GHz, and
       each carrier transient keeps a step whose half moves no decision and no figure by more than
       0.02 dB or the bench's resolution.
     - doc/step-convergence.md (`make step-convergence`, commit 8d3e36b): the ring_step bench, and
       every carrier transient at its kept step and at half of it. The threshold bench's spread at
       finer steps is open (threshold_step_spread in signoff/pending).
   * - V7
     - From a checkout whose path holds capitals, d_cosim did not find cal_fsm's image and the
       top transient ran on with the logic's outputs held low after a mere warning.
     - serious
     - The image is compiled into the run folder and passed by a bare lower-case name, and the
       bench fails on the co-simulator's warning.
     - tests/test_cosim_path.py, and a top run from /work/CapsCheckout/ArbRingSwitch at commit
       8d3e36b that applied code 3 as from the usual path (doc/step-convergence.md).
   * - P1
     - On transistors the pair comparison favours the upper middle code when both leak nearly alike.
     - moderate
     - Documents narrowed; every committed even run keeps both middle codes above 21 dB.
     - benches/logic/ring_table.txt; no CI bench votes on transistors.
