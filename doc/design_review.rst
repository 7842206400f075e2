Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and saw only the
requirements and the plan. Each finding below was worked as a concrete case by nodal calculation
with Q 12 coils and then fixed in the plan. A second reading of the plan added C1 to C3. The last
column names the test or run that covers the finding, or says that none does yet.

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
       own eight-code S-parameter sweep at every corner. In the runs of 2026-12-22 the chosen code
       was the best one at ss_cold and ss_hot, but at ff_hot the run was cut by code 7 and code 5
       was applied where 7 is best. The trim range is too narrow (doc/notes/trim-range-corners.md),
       so R3 is still open at ff_hot and rx_iso is listed in signoff/pending.
   * - R4
     - Calibration started on reset release. With no tone, a weak tone or tx_en = 1 every code
       passed and code 3 was applied with cal_done, giving 17.9 to 18.9 dB at the hot corners.
     - serious
     - Start only on cal_start, refuse with tx_en = 1, raise cal_err on all-pass and no-pass and
       keep the previous code.
     - tests/logic (all-pass, no-pass, a run touching either end, cal_start with tx_en = 1,
       tx_en rising mid-calibration, reset mid-calibration). A top run with no tone is not built yet
       and is listed in signoff/pending.
   * - R5
     - A 4:3 sink ratio tripped at an amplitude near 1.11 nkT/q, which drifts by -1.65 dB at -25 C
       and +1.53 dB at 85 C.
     - serious
     - A reference detector identical to the sense one, with equal sinks, fed from a MIM divider at
       tx. The trip becomes a capacitor ratio.
     - threshold with mismatch off, run once outside CI (signoff sim threshold --samples 0 at each
       corner, 2026-12-22): -0.03 dB at tt, -0.16 dB at ss_cold and -0.03 dB at ff_hot, the worse of
       the 0 dBm and -3 dBm tones, so within 0.3 dB of tt. The search steps by 0.06 dB.
   * - R6
     - At the deeper trip, 1.5 dB moves the detector output by under 2 mV, and the worst of 30
       samples lies 2.3 to 3.1 sigma out, so a loose offset budget misses the window.
     - serious
     - Total offset sigma under 0.6 mV, from a large detector pair and a comparator that fires
       once per code.
     - cal_threshold row, 30 samples, still missed (listed in signoff/pending). The whole-IP run
       under mismatch fails worse than the threshold bench predicts, because the comparator's
       auto-zero switches never reset its storage nodes
       (doc/notes/calibration-under-mismatch.md).
   * - R7
     - CPU time. A count of 68 top runs did not hold, since signoff runs sampled rows at tt only
       (20 top runs).
     - serious (partly)
     - Isolation from S-parameters, a successive-approximation threshold bench, a CPU table of
       about 140 CPU-min.
     - .ci/run prints the CPU time of each bench. Its run of commit e09e053 took 238 CPU-min, of
       which top took 166 (about 8 CPU-min a run, over the plan's 4)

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
     - tests/logic; the Icarus reset test is not built yet (logic_reset_unknowns, pending)
   * - cal_idd_ua left out the logic, which draws nothing in d_cosim.
     - The logic's current is added from its synthesized netlist and labelled so.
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
     - The drawn core is extracted with its metal resistance (resistance extraction, or resistors
       computed from the drawn geometry), and that netlist serves every RF row. Until then the
       schematic carries an estimated strap and ground-return resistance.
     - not built yet (core layout); listed in signoff/pending
   * - C2
     - The detectors are square-law, so a tone below 0 dBm shrinks their outputs while the offset
       stays. At -6 dBm a one-sigma part leaves the 1.5 dB window.
     - The lowest supported tone level is stated, and the offset budget and the threshold row are
       taken at that level as well as at 0 dBm.
     - threshold (both tone levels)
   * - C3
     - The tone's frequency was not defined. A tone at the band edge (2.5 GHz) shifts the node
       susceptance by about 0.9 code per 50 MHz, and the even-run rule can then apply a code that
       leaves 19.6 dB at 2.4 GHz.
     - The calibration tone is 2.45 GHz with a stated tolerance (README port table), and the top
       bench uses it.
     - top (2.45 GHz tone). At the tolerance limit, 2.455 GHz, the top bench at tt gave the same
       decisions and applied code 3 (TOP_TONE_HZ=2.455e9, signoff sim top --samples 0, 2026-12-22)
