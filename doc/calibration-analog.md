# Calibration analog

cal_sense holds the bias, the detector pair and the clocked comparator that cal_fsm reads while it sweeps the trim codes. The sense detector sees rx through 48 unit MIMs and the reference detector sees tx through 3 units with 45 more to ground, so both taps carry equal capacitance and the trip sits at a TX-to-RX rejection of 20 log(48/3) = 24.08 dB. cmp_out high means that the leakage at rx is above the trip, so the code fails.

## Detectors

Each detector is a 40 by 0.5 um nfet in common source with a 150k load from vdd, biased in weak inversion near 8 uA. Its conversion gain is the drop across the load over n kT/q, about 20, where the first cut's source follower had none. During auto-zero a small switch closes each detector's drain onto a 1 pF hold node that feeds its gate through 5k. The detector then settles as a diode at its own load current, so its threshold mismatch leaves only a few millivolts at the output instead of being multiplied by the gain. Between the auto-zeros the hold node pins the gate's mean voltage while the tone rectifies.

The taps are grounded by T switches while the chain auto-zeroes, so the stored offset holds no tone. The tap grounds release 3 ns after the comparator's storage switches open, and a 50k filter on each output keeps the carrier off the preamp's shared tail.

## Comparator

| Stage | Devices | Role |
|---|---|---|
| Preamp | lvt pfet pair 40/1, 60k loads, 20 uA tail | gain of about 5.5 to the storage nodes |
| Offset storage | 0.3 pF MIMs, transmission gates to vcm | stores the detectors' and the preamp's output offset |
| Second stage | nfet pair 8/2, 80k loads, 0.2 pF kickback capacitors | buffers the storage nodes from the latch |
| StrongARM and SR latch | 8/1 input pair | decides on the rising cmp_clk and holds the decision |

The latch fires on the rising edge of cmp_clk. About 6 ns later az rises and the chain auto-zeroes until cmp_clk falls, 100 ns in a calibration. The storage switches (azc) stay on about 40 ns longer, so they store the detectors' own switch charge, and the tap grounds follow 3 ns after azc. The preamp output pole is near 20 ns, so an auto-zero covers about five of its time constants.

The comparator holds auto-zero from bias enable until the first firing (the cold latch). The detectors start with empty hold nodes, and the flush firing in the last bias cycles then ends an auto-zero that has run for 800 ns with the bias on.

## Tone check

While tone_chk is high the sense tap stays grounded, and once azc has opened a step of about 6.5 mV is put on latp against latn toward fail. The step node swings from vss to vcm and drives a 1 by 1.6 um MIM into latp against a 1 by 1 um MIM into latn, so only a fraction of a unit MIM sets it. The reference detector's swing at -3 dBm must beat the step, which it does by 4.4 mV at ff_hot, the tightest corner at -3 dBm by that margin. In tone level the tightest corner is ss_hot, whose check fails at -5.94 dBm and passes at -5.75 dBm, while ff_hot still passes at -8 dBm (doc/model_records.md, `make model-records` at commit 1ab271f). Without a tone the check fails and cal_fsm ends in cal_err with the previous code kept. On the sweep no offset is added, so the trip does not move with tone level or temperature.

With az_live the detectors keep their gates and the taps stay live, and only the storage switches auto-zero. cal_fsm uses this for the pair comparison of an even run.

## Bias start-up

The bias is referenced to a 234k string from vdd. Probe copies of the threshold deck cut to 1300 ns, with the bias nodes saved (nominal draw, 2026-12-23, circuits of commit 0b6d990), gave these times from bias_en to the last excursion of each node beyond 5 mV and 1 mV of its value just before the tone check fires.

| Corner | nbias, 5 mV / 1 mV | pbias, 5 mV / 1 mV | vcm, 5 mV / 1 mV |
|---|---|---|---|
| tt at 1.62 V | 504 / 920 ns | 536 / 943 ns | 910 / 952 ns |
| ss_cold | 617 / 954 ns | 654 / 964 ns | 948 / 979 ns |
| ss_hot | 609 / 948 ns | 649 / 961 ns | 937 / 975 ns |
| ff_hot | 518 / 891 ns | 547 / 918 ns | 882 / 920 ns |

The slowest corner is ss_cold. Its tail biases are within 5 mV by 650 ns and within 1 mV by 964 ns, against the flush auto-zero ending 800 ns and the tone check firing 1000 ns after bias_en. vcm only sets the storage nodes' common mode and drifts by a few mV after the flush, which moves no decision. So the eight bias cycles of cal_fsm are all needed, and BIAS_CYCLES stays at 8.

## Results

All runs were made on 2026-12-23 on the schematic, with the circuits of commit 0b6d990. The trip error is in dB of rejection from 24.08 dB, with a search resolution of 0.25 dB.

| Check | Run | Result |
|---|---|---|
| cal_threshold, -3 dBm | `signoff sim signoff/arbringswitch.toml threshold --corner tt -j 4 --out build/cal-thr-mc`, 30 samples | -1.375 to +2.125 dB, sigma 0.72 dB, 29 of 30 within 1.5 dB (sample 11 at +2.125 dB) |
| cal_threshold, 0 dBm | same run | -0.875 to +0.875 dB, sigma 0.37 dB, 30 of 30 within 1.5 dB |
| cal_threshold_nominal | `signoff sim signoff/arbringswitch.toml threshold --corner tt,ss_cold,ss_hot,ff_hot -j 4 --samples 0 --out build/cal-thr-corners2` | -0.125 dB at tt and ff_hot, -0.125 to +0.125 dB at ss_cold, +0.375 to +0.625 dB at ss_hot |
| divider_tap_count fault | the same row at tt on a patched copy | -3.75 dB (trip below the search span at both tones), so the row fails |
| no_tone_cal_err | `signoff sim signoff/arbringswitch.toml no_tone --corner tt,ss_cold,ss_hot,ff_hot -j 3 --out build/cal-notone-mc`, 16 samples a corner | the check failed in 16, 14, 15 and 15 of 16 samples at tt, ss_cold, ss_hot and ff_hot |
| rx_iso_mismatch | `signoff sim signoff/arbringswitch.toml top --corner tt --samples 16 -j 4 --out build/cal-top-mc` | 24.817 to 24.843 dB, every sample passed its tone check, swept codes 0 to 2 as passing and applied code 1 with cal_done |
| cal_current | same run, nominal draw | 62.4 uA (60.9 to 63.4 uA over the samples) |

Every threshold sample passed its tone check with the tone present and gave the same decision after a level 10 dB above the trip and after one 10 dB below it.

These runs used a 40 ps step. The threshold bench now runs at 80 ps, and the .ci/run of commit bcf738d (2026-12-24) gave the same cal_threshold figures at tt at -3 dBm (-1.375 to +2.125 dB, sample 11 out) and -0.625 to +0.875 dB at 0 dBm, while cal_threshold_nominal read -0.125 dB at tt and ff_hot, +0.125 dB at ss_cold and +0.625 to +0.875 dB at ss_hot. That is one search decision away from the 40 ps figures at the slow corners, inside the spread that the step alone gives (doc/step-convergence.md).

A top run took 16 CPU-minutes for the nominal draw (16 min 7 s of user time for `signoff sim signoff/arbringswitch.toml top --corner tt --samples 0`), and the 17 runs of the mismatch command above took 266 CPU-minutes. The top's codes follow the trim bank and tanks of this commit, so the figures above judge the calibration and not the RF.

## Noise estimate

Every decision is one sample of the latch inputs (s2p against s2n), so the noise of the detectors and the comparator moves the trip from one decision to the next. ngspice has no periodic noise analysis and its devices are silent in transient, so the figures below are an estimate from `.noise` of a clocked circuit, not a simulation of the decisions themselves.

The bench (benches/noise.sp, in benches/noise.toml) first fires the comparator on the calibration's schedule with the tone at the trip and 1 dB either side, at -3 dBm and then at 0 dBm. That short transient gives the slope of the latch inputs and of the detector outputs against rejection, and the detectors' mean outputs at the trip. Two `.noise` runs then sit at the decision's operating point: bias on, clk low, the detector and storage switches open and the taps live. A DC operating point cannot hold the charge that the open switches leave behind, so 1 GH feeds tie each hold node to its own drain and each storage node to vcm. They act only below 30 Hz, under the 1 kHz start of the sweep. A source in each hold feed brings the detector outputs to the transient's means, which stands in for the rectified tone. The output is s2p against s2n, from 1 kHz to 1 GHz.

The storage takes one sample of the preamp output when azc falls, and the latch takes the second when cmp_clk rises, so the noise ahead of the storage capacitors is weighted by 4 sin²(π f T), with T the time between the two (132 ns at tt, 107 ns at ss_hot). Noise from the second stage on is sampled once and is integrated from 1 kHz. Nothing ahead of the latch averages over those 132 ns, so the decision sees the whole bandwidth of the chain. That bandwidth is set by the detector outputs with their 50k filters, whose corner at the preamp inputs is 6.2 MHz at tt (5.0 MHz at ss_hot), and then by the second stage (8.9 MHz at tt, 6.9 MHz at ss_hot). The preamp is faster than both during the decision, because its storage capacitor then sits in series with the second stage's gate. The chain's corner is 4.6 MHz at tt and its noise bandwidth 5.5 MHz (3.7 and 4.4 MHz at ss_hot).

Two kT/C terms are added by hand. Each storage node holds about 0.39 pF: the 12 by 12 um MIM (295 fF at 2 fF/um² with 0.15 um added to each side), about 90 fF of second-stage gate, the 4 fF step MIM and a few fF of wiring and switches. Its kT/C is 103 uV at 27 C, or 146 uV on latp against latn. Each hold node holds the 22 by 22 um MIM (0.98 pF), so 65 uV of kT/C is frozen there when az falls. The detector gives 21.7 times that at its output at tt (17.4 at ss_hot), 1.4 mV, which the storage would take away entirely if the preamp had settled when azc falls. A kick on the hold node in the bench shows that the preamp output has reached only 80.5 percent of its final step when azc falls 68 ns after az at tt (84.1 percent, 93 ns at ss_hot). The remaining 19.5 percent, 0.39 mV for the pair at the detector outputs, reaches the latch. Both terms use the nominal capacitance and the corner's temperature, which overstates them slightly at ss_hot, where the MIM density is high.

Run: `make noise`, 2026-12-23, commit d77acb8 (circuits unchanged since fb11c9c), schematic, nominal draw. Voltages are rms, and noise at the latch inputs is in uV.

| Figure | tt, -3 dBm | tt, 0 dBm | ss_hot, -3 dBm | ss_hot, 0 dBm |
|---|---|---|---|---|
| Slope between the detector outputs | 0.640 mV/dB | 1.275 mV/dB | 0.561 mV/dB | 1.114 mV/dB |
| Slope at the latch inputs | 11.01 mV/dB | 22.03 mV/dB | 5.63 mV/dB | 11.18 mV/dB |
| Double-sampled, ahead of the storage | 23 870 | 23 890 | 14 520 | 14 530 |
| Second stage and after, from 1 kHz | 534 | 534 | 492 | 492 |
| kT/C of the storage nodes | 495 | 496 | 364 | 363 |
| kT/C of the hold nodes, past the storage | 6 690 | 6 710 | 2 790 | 2 790 |
| Total at the latch inputs | 24 800 | 24 820 | 14 790 | 14 800 |
| Total referred to the detector outputs | 1.44 mV | 1.44 mV | 1.47 mV | 1.48 mV |
| Total on latp against latn | 7.30 mV | 7.30 mV | 6.47 mV | 6.49 mV |
| Trip error | 2.25 dB | 1.13 dB | 2.63 dB | 1.32 dB |
| Trip error, 3 sigma | 6.76 dB | 3.38 dB | 7.88 dB | 3.97 dB |

The two detector transistors give two thirds of the noise and their 5k gate resistors another fifth. The noise referred to the detector outputs is the same at both tones, and the trip error halves at 0 dBm only because the rectified swing doubles. The kit's poly resistors make noise, as the bench checks with a res_high_po beside 1 pF, whose noise integrates to 0.998 of kT/C at both corners.

So the estimate puts 3 sigma of the trip well outside the ±1.5 dB of cal_threshold at both tones and both corners, while the threshold bench, whose transient is silent, sees only mismatch. The 6.5 mV step of the tone check is 0.89 sigma of the noise on latp against latn at tt and 1.0 sigma at ss_hot, so read as Gaussian, a check with no tone would pass in about one decision in six. doc/notes/cal-decision-noise.md keeps this as a design failure.

The estimate leaves out the noise that the 2.45 GHz tone folds down to baseband through the detectors, the StrongARM latch's own noise, and the second stage's flicker noise below 1 kHz, which stays nearly constant over a calibration. It also takes the first of the two samples at the decision's operating point, although the storage switches are closed until that sample and the preamp is slower while they are. That sample is therefore quieter than assumed, and the double-sampled term could be up to a factor √2 lower.
