# Calibration analog

cal_sense holds the bias, the detector pair and the clocked comparator that cal_fsm reads while it sweeps the trim codes. The sense detector sees rx through 96 unit MIMs. The reference detector sees tx through 6 units with 90 more to ground, so both taps carry equal capacitance and the trip sits at a TX-to-RX rejection of 20 log(96/6) = 24.08 dB, whatever the gate and switch capacitance is. cmp_out high means that the leakage at rx is above the trip, so the code fails.

## Taps

Each tap node reaches its detector gate through a series switch and a 13 by 13 um gate MIM (about 350 fF). A tap is grounded by shunt switches at both ends of its series switch, which is then off, because a shunt alone left a quarter of the tone on the gate. Every switch gate is fed through 20k, so the tone that its own capacitance picks up stays off the enables. 20k resistors to ground set the DC level of the tap node and of the node between the series switch and the gate MIM, and they make most of the floating tap's conductance.

Outside a calibration the bias is off, and the taps float. Each tap switch is enabled by a NOR of enb with the opposite control line (a ground switch by not live, a series switch by not ground), so every tap switch is off while enb is high. A grounded sense tap had loaded rx with 1.2 mS and cost 0.56 dB of receive loss at ss_hot. Floating, it costs 0.011 dB there (best code 2) and 0.013 dB at tt (code 3), against a run with the tap tied to vss. The rx branch's end capacitor at r2 went from 0.13 pF to 0.112 pF to give up the floating tap's capacitance. doc/notes/tap-grounded-receive-loss.md keeps these runs (sparam_rx on the extracted core, 2026-12-24, commits 30a7041 and 32c9caf).

The tap loads rx in three ways, by the AC runs of benches/tap_gain.sp in the same note:

| Tap state | When | Load on rx at tt | Load on rx at ss_hot |
|---|---|---|---|
| Floating | bias off (the receiver's own state) | 15 fF, 47 uS | 17 fF, 43 uS |
| Live | during a decision | 71 fF, 282 uS | 74 fF, 367 uS |
| Grounded | while the chain auto-zeroes | 225 fF, 1.25 mS | 229 fF, 2.29 mS |

A decision therefore judges a ring loaded at rx by about 56 fF more than the ring that the receiver uses. When the tap began to float, the detectors' ratio moved by under 0.05 dB at every code (same note).

The gate MIM sets how much of v(rx) reaches the detector gate at 2.45 GHz. benches/tap_gain.sp (outside CI, runs of 2026-12-24 recorded in doc/notes/tap-gate-fraction.md) gave these fractions with 13 by 13 um gate MIMs:

| Corner | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| v(gate) / v(rx) | 0.534 | 0.577 | 0.572 | 0.482 |

ff_hot, where the MIMs run low against the transistor capacitance, misses 0.5. Reaching it there takes 15 by 15 um MIMs, which would slow the gate's pole in the auto-zero loop, so 13 by 13 um was kept. These fractions were taken on the env_det of commit 32c9caf, which still had 150k loads and 5k gate feeds, and they have not been rerun with the present 100k loads and 2k feeds.

## Detectors

Each detector is a 40 by 0.5 um nfet in common source with a 100k load (two 50k high-poly halves) from vdd through an enable pfet, biased in weak inversion near 12 uA. Its conversion gain is the drop across the load over n kT/q, about 20. The drop is the same as that of the earlier 150k at 8 uA, while the drain noise goes as the drop times the load and the drain pole as the load, so the lower load is quieter and faster.

During auto-zero (az) a small switch closes each detector's drain onto its own hold node, a 22 by 22 um MIM (0.98 pF) that feeds the gate through 2k. The detector then settles as a diode at its own load current, in about 5 ns, so its threshold mismatch leaves only a few millivolts at the output instead of being multiplied by the gain. Between the auto-zeroes the hold node pins the gate's mean voltage while the tone rectifies. The 2k keeps the loop's second pole well above its first one, and it is kept small because its noise reaches the output with the detector's gain. Each drain also carries a 35 fF hold MIM, and a 50k filter on each output keeps the carrier off the preamp's shared tail.

The taps are grounded while the chain auto-zeroes, so the stored offset holds no tone. The tap grounds release 3 ns after the comparator's storage switches (azc) open.

## Comparator

| Stage | Devices | Role |
|---|---|---|
| Preamp | lvt pfet pair 40/1, 60k loads, 20 uA tail | pole near 14 ns with the storage |
| Offset storage | 9 by 9 um MIMs (about 0.17 pF), transmission gates to vcm | stores the detectors' and the preamp's output offset when azc falls |
| Second stage | nfet pair 12/1.5, 140k loads, 9 uA tail, no output capacitor | buffers the storage nodes from the latch and divides the latch's offset by its gain |
| StrongARM and SR latch | 8/1 input pair, equal inverters on both outputs | decides on the rising cmp_clk, within 2.4 ns, and holds the decision |

The latch fires on the rising edge of cmp_clk. A delay of four inverters with L of 2 um holds az off for about 8 ns, so the latch has decided before its inputs are pulled toward vcm, and then az and azc rise together. The detectors' auto-zero no longer lasts until the clock falls. A timer of 300k and a 10 by 10 um MIM ends az while the clock is still high, and the storage switches (azc) fall well after the clock falls, held by a second 300k and 10 by 10 um stage. The chain then settles on the hold nodes' frozen kT/C and on the detectors' own switch charge for 122 to 155 ns before the storage takes it. A faster chain that settled within the older timing raised the noise bandwidth, as doc/notes/cal-chain-settling.md explains.

The transient of the noise bench below (`make noise NOISE_CORNERS=tt,ss_cold,ss_hot,ff_hot`, 2026-12-24, circuits of commit c3e3ab7, sampled every 1 ns) gives this timing and these gains at the calibration's cadence of one firing every 300 ns with the clock high for 100 ns:

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| cmp_clk rise to az rise | 8 ns | 12 ns | 14 ns | 6 ns |
| cmp_clk rise to az fall | 37 ns | 51 ns | 51 ns | 28 ns |
| cmp_clk fall to azc fall | 68 ns | 106 ns | 93 ns | 50 ns |
| az fall to azc fall | 131 ns | 155 ns | 142 ns | 122 ns |
| azc fall to the next decision | 132 ns | 94 ns | 107 ns | 150 ns |
| Share of a hold-node step that the storage misses | 0.28 % | 0.12 % | 0.61 % | 0.27 % |
| Gain, detector outputs to latp against latn | 3.6 | 3.4 | 3.3 | 2.6 |
| Second-stage gain | 12.3 | 12.0 | 9.7 | 12.1 |
| Second-stage pole | 4.0 ns | 4.6 ns | 4.9 ns | 3.4 ns |

The gains are ratios of the slopes in the noise table below. The second stage's pole is short enough that the latch's kickback decays long before the next decision.

The comparator holds auto-zero from bias enable until the first firing (the cold latch). The detectors start with empty hold nodes, and the flush firing in the last bias cycles then ends an auto-zero that has run for about 740 ns with the bias on.

## Tone check

While tone_chk is high the sense tap stays grounded, and once azc has opened a step is put on latp against latn toward fail. The step node swings from vss to vcm through an lvt pull-up and drives a 1 by 1.5 um MIM into latp against a 1 by 1 um MIM into latn, so only the difference of the two sets the step. The reference detector's swing must beat it. The noise bench fires the check without a tone and with the -3 dBm tone (same run as above):

| Corner | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Step at the latch inputs | 50.0 mV | 56.3 mV | 48.1 mV | 45.0 mV |
| Reference swing at -3 dBm, at the latch inputs | 224.3 mV | 246.2 mV | 134.0 mV | 110.4 mV |
| Step over swing | 0.22 | 0.23 | 0.36 | 0.41 |

On latp against latn the step is 3.7 to 5.0 mV. The swing grows with the tone power (the slope at the latch inputs doubles from -3 to 0 dBm at every corner), so by arithmetic on these figures, not by a run, a silent single firing of the check would pass down to about -9.5 dBm at tt and ss_cold, -7.5 dBm at ss_hot and -6.9 dBm at ff_hot. The tone levels in doc/model_records.md were found on the older chain of commit 1ab271f, with its smaller step, and have not been rerun on this one.

Without a tone the check fails and cal_fsm ends in cal_err with the previous code kept. On the sweep no offset is added, so the trip does not move with tone level or temperature.

With az_live the detectors keep their gates and the taps stay live, and only the storage switches auto-zero. cal_fsm uses this for the pair comparison of an even run.

## Bias start-up

The bias is referenced to a 234k string from vdd. Probe copies of the threshold deck cut to 1300 ns, with the bias nodes saved (nominal draw, 2026-12-23, circuits of commit 0b6d990), gave these times from bias_en to the last excursion of each node beyond 5 mV and 1 mV of its value just before the tone check fires. That was an older chain (48 sense units, 150k detector loads, the earlier comparator), and the table has not been made again on this one.

| Corner | nbias, 5 mV / 1 mV | pbias, 5 mV / 1 mV | vcm, 5 mV / 1 mV |
|---|---|---|---|
| tt at 1.62 V | 504 / 920 ns | 536 / 943 ns | 910 / 952 ns |
| ss_cold | 617 / 954 ns | 654 / 964 ns | 948 / 979 ns |
| ss_hot | 609 / 948 ns | 649 / 961 ns | 937 / 975 ns |
| ff_hot | 518 / 891 ns | 547 / 918 ns | 882 / 920 ns |

The slowest corner is ss_cold. Its tail biases are within 5 mV by 650 ns and within 1 mV by 964 ns. The flush clock is high from 700 to 800 ns after bias_en, and the deck fires the tone check 1000 ns after bias_en (1100 ns in cal_fsm). On the present chain the flush's az ends 28 to 51 ns after its clock rises and its storage opens 50 to 106 ns after the clock falls, so about 730 to 750 ns and 850 to 910 ns after bias_en. vcm only sets the storage nodes' common mode and drifts by a few mV after the flush, which moves no decision. So the eight bias cycles of cal_fsm are all needed, and BIAS_CYCLES stays at 8.

## Results

All runs below were made on 2026-12-24 with the circuits of commit c3e3ab7, on the schematic of the calibration blocks, with the nominal draw unless samples are stated. The trip error is in dB of rejection from 24.08 dB. The threshold bench runs at an 80 ps step and searches with a resolution of 0.25 dB, so every trip error is an odd multiple of 0.125 dB (doc/step-convergence.md gives what the step alone moves).

| Check | Run | Result |
|---|---|---|
| cal_threshold, -3 dBm | `signoff sim signoff/arbringswitch.toml threshold --corner tt -j 6 --out build/thr-tt`, 30 samples | -0.375 to +0.875 dB, sigma 0.33 dB, 30 of 30 within 1.5 dB |
| cal_threshold, 0 dBm | same run | -0.375 to +0.375 dB, sigma 0.17 dB, 30 of 30 within 1.5 dB |
| cal_threshold_nominal, tt | same run, nominal draw | -0.125 dB at both tones |
| cal_threshold_nominal, other corners | `signoff sim signoff/arbringswitch.toml threshold --corner ss_cold,ss_hot,ff_hot --samples 0 -j 3 --out build/thr-corners` | +0.375 dB at ss_cold, -0.125 dB at ss_hot and ff_hot, the same at both tones |
| no_tone_cal_err | `signoff sim signoff/arbringswitch.toml no_tone -j 3 --out build/notone`, 16 samples at each of tt, ss_cold, ss_hot and ff_hot | the check failed in 64 of 64 samples, as it must |
| Top bench | `signoff sim signoff/arbringswitch.toml top --corner tt --samples 0 -j 1 --out build/top-tt` | see below |

The posts of the build/thr-tt run stopped because the python they ran under lacked scikit-rf, so signoff gave no verdict on the cal_threshold rows. The post (`python3 -m arbmeas.threshold threshold`) was run again in each of its 31 folders with the project venv's python, and the figures above come from those post2.log files. The sigmas are sample standard deviations over the 30 samples. Every threshold sample, and every corner of build/thr-corners, passed its tone check with the tone present and gave the same decision after a level far above and after one far below the trip.

Both threshold spreads are about 17 mV at the latch inputs (0.33 dB at 51.7 mV/dB and 0.17 dB at 102.9 mV/dB, the slopes of the noise run at tt). The offset is therefore a fixed voltage after the storage, about 1.4 mV on latp against latn, near the 1.1 mV of pair sigma for which the second stage's input pair is sized. It does not scale with the tone, so in dB it halves at 0 dBm.

The no-tone bench reads the latch inputs just before the check fires, positive toward fail:

| Corner | Check margin, least to most | Mean | Sigma |
|---|---|---|---|
| tt | 29.6 to 87.1 mV | 51.9 mV | 16.7 mV |
| ss_cold | 35.3 to 93.4 mV | 59.1 mV | 17.6 mV |
| ss_hot | 30.3 to 75.7 mV | 49.4 mV | 13.5 mV |
| ff_hot | 24.0 to 82.4 mV | 47.1 mV | 16.7 mV |

The means lie within about 3 mV of the nominal steps of the noise run, and the sigmas match the 17 mV offset of the threshold samples. The log is /work/runs/notone.log.

The top bench at tt (build/top-tt/spec/top/tt/command.log) fired the flush, five check firings and two firings at each of codes 0 to 5, found codes 2 to 4 passing and applied code 3 with cal_done after 6.50 us of calibration. It gave iso_db 26.279 dB, rx_il_db 2.235 dB, route_db -2.182 dB and cal_idd_ua 78.3 uA (62.05 uA of analog supply from the transient and 16.20 uA of logic from report_power on the synthesized netlist). The run took 5.9 CPU-minutes of user time on its own.

Some older checks have not been run on this chain. The planted divider_tap_count fault was last run on the chain of commit 0b6d990 (trip below the search span at both tones, so the row failed), and the top bench's mismatch run (rx_iso_mismatch, 16 samples) was last made there too.

## Noise estimate

Every decision is one sample of the latch inputs (s2p against s2n), so the noise of the detectors and the comparator moves the trip from one decision to the next. ngspice has no periodic noise analysis and its devices are silent in transient, so the figures below are an estimate from `.noise` of a clocked circuit, not a simulation of the decisions themselves. The threshold and no-tone benches are silent, so they see only mismatch.

The bench (benches/noise.sp, in benches/noise.toml) first fires the comparator on the calibration's schedule: the flush, the tone check without a tone and with the -3 dBm tone, and then the tone at the trip and 1 dB either side, at -3 dBm and then at 0 dBm. That short transient gives the step and the reference swing of the check, the slope of the latch inputs and of the detector outputs against rejection, the detectors' mean outputs at the trip and the storage timing. Two `.noise` runs then sit at the decision's operating point, with the bias on, clk low, the detector and storage switches open and the taps live. A DC operating point cannot hold the charge that the open switches leave behind, so 1 GH feeds tie each hold node to its own drain and each storage node to vcm. They act only below 30 Hz, under the 1 kHz start of the sweep. A source in each hold feed brings the detector outputs to the transient's means, which stands in for the rectified tone. The output is s2p against s2n, from 1 kHz to 1 GHz.

The storage takes one sample of the preamp output when azc falls, and the latch takes the second when cmp_clk rises, so the noise ahead of the storage capacitors is weighted by 4 sin²(π f T), with T the time between the two (94 to 150 ns, in the timing table above). Noise from the second stage on is sampled once and is integrated from 1 kHz. Nothing ahead of the latch averages over T, so the decision sees the whole bandwidth of the chain. That bandwidth is set mostly by the detector outputs with their 50k filters, whose corner at the detector outputs is 8.2 MHz at tt (6.8 MHz at ss_hot). The second stage, with no capacitor on its outputs, has its corner between 32 and 46 MHz, so it hardly filters the decision sample. The chain's corner at the latch inputs is 7.4 MHz at tt and its noise bandwidth 9.4 MHz.

Two kT/C terms are added by hand. Each storage node holds about 0.26 pF: the 9 by 9 um MIM (173 fF at 2 fF/um² with 0.15 um added to each side), about 80 fF of second-stage gate with its Miller part, the step MIM and a few fF of wiring and switches. Its kT/C is 126 uV at 27 C, or 179 uV on latp against latn, which the second stage's gain carries to the latch inputs. Each hold node holds 0.98 pF, so 65 uV of kT/C is frozen there when az falls. The storage takes it away except for the share that the chain has not settled when azc falls. A kick on the hold node in the bench measures that share (the table above), and it is now under 1 percent. Both terms use the nominal capacitance and the corner's temperature, although the MIMs run high at the ss corners and low at ff_hot.

The figures come from `make noise NOISE_CORNERS=tt,ss_cold,ss_hot,ff_hot` (2026-12-24, circuits of commit c3e3ab7, schematic, nominal draw, build/noise/spec/noise/<corner>/post.log). Noise is rms at the -3 dBm tone unless the row says 0 dBm, and noise at the latch inputs is in uV.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Slope between the detector outputs | 1.162 mV/dB | 1.514 mV/dB | 0.971 mV/dB | 0.794 mV/dB |
| Slope at the latch inputs | 51.66 mV/dB | 61.88 mV/dB | 30.92 mV/dB | 24.96 mV/dB |
| Double-sampled, ahead of the storage | 66 090 | 54 140 | 45 450 | 50 130 |
| Second stage and after, from 1 kHz | 2 385 | 2 041 | 2 304 | 2 663 |
| kT/C of the storage nodes | 2 196 | 1 955 | 1 888 | 2 351 |
| kT/C of the hold nodes, past the storage | 245 | 85 | 330 | 178 |
| Total at the latch inputs | 66 170 | 54 220 | 45 550 | 50 260 |
| Total on latp against latn | 5.38 mV | 4.50 mV | 4.71 mV | 4.17 mV |
| Total referred to the detector outputs | 1.49 mV | 1.33 mV | 1.43 mV | 1.60 mV |
| Trip error of one firing (sigma_db_m3) | 1.281 dB | 0.876 dB | 1.473 dB | 2.014 dB |
| Trip error, 3 sigma | 3.84 dB | 2.63 dB | 4.42 dB | 6.04 dB |
| Trip error of one firing at 0 dBm (sigma_db_0) | 0.644 dB | 0.447 dB | 0.743 dB | 1.013 dB |
| Trip error at 0 dBm, 3 sigma | 1.93 dB | 1.34 dB | 2.23 dB | 3.04 dB |
| Noise bandwidth of the chain | 9.4 MHz | 9.0 MHz | 7.8 MHz | 10.2 MHz |

The trip error is the total at the latch inputs over the slope there. The two detector transistors make most of the noise, 37.5 to 38.5 percent of the variance each at every corner and both tones. Their 2k gate resistors add 4.7 to 5.6 percent each in the body and 1.5 to 1.8 percent in the heads, so the detector pair and its gate feeds give about nine tenths of the total. The noise referred to the detector outputs is nearly the same at both tones (1.49 and 1.51 mV at tt), and the trip error halves at 0 dBm only because the rectified swing doubles. ff_hot has the largest error, because its slope at the trip is the smallest and its noise the largest. The kit's poly resistors make noise, as the bench checks with a res_high_po beside 1 pF, whose noise integrates to 0.998 of kT/C at all four corners.

Whether these figures are small enough is for the counted decisions of cal_fsm to judge. doc/calibration-decisions.md takes the single-firing trip error, cal_threshold's offset and the tone check's step and swing as the inputs of its yield and tone-check figures, so they are not repeated here.

The estimate leaves out the noise that the 2.45 GHz tone folds down to baseband through the detectors, the StrongARM latch's own noise, and the second stage's flicker noise below 1 kHz, which stays nearly constant over a calibration. It also takes the first of the two samples at the decision's operating point, although the storage switches are closed until that sample. On the chain of commit a9f2fe9 the noise transient (doc/noise-transient.md), which injects seeded sources at the detectors, came within 5 percent of the share of the estimate that it carries. It has not been run on this chain.
