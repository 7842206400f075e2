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

A top run took 16 CPU-minutes for the nominal draw (16 min 7 s of user time for `signoff sim signoff/arbringswitch.toml top --corner tt --samples 0`), and the 17 runs of the mismatch command above took 266 CPU-minutes. The top's codes follow the trim bank and tanks of this commit, so the figures above judge the calibration and not the RF.
