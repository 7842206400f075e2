# Noise transient of the calibration analog

ngspice's devices are silent in a transient, so the noise of a calibration decision has so far been judged only by the estimate from `.noise` (doc/calibration-analog.md, "Noise estimate"). The noise transient checks that estimate with transistors. benches/noise_transient.sp holds the calibration analog alone at tt (bias, env_det, comparator and cal_sense from ip/, the -3 dBm tone at tx and the leakage at rx as in the threshold bench) and adds seeded noise sources where the estimate finds most of its noise. It fires the comparator at two leakage levels, one sigma of the estimate either side of the trip, and fits the trip's offset and sigma from the two error rates.

## Injected sources

The estimate at tt and -3 dBm puts 69.0 percent of its variance in four devices: the thermal channel noise of the two detector transistors (about 28 percent each) and the thermal noise of their 2k gate resistors (about 7 percent each, body and heads). Each of these gets a trrandom source (gaussian, type 2) on its own node, held for 1 ns and turned into a current by a B source. A value held for T with rms s has a one-sided density of 2 s² T sinc²(fT), which is flat within 1 percent to 55 MHz. The chain's noise bandwidth is about 10 MHz, and the hold keeps 99.96 percent of the carried variance.

| Source | Injected between | Density | rms every 1 ns | Derived from |
|---|---|---|---|---|
| det_sense, det_ref | detector drain and vss | 2.479 pA/√Hz | 55.43 nA | 4kT/R of the 101.6k load times the estimate's ratio of channel noise to load noise, which is 1.63 times 2qI at the 11.78 uA of the silent run |
| gate_sense, gate_ref | hold node and gate | 2.368 pA/√Hz | 52.95 nA | 4kT/R of 2957 ohm, the gate resistor's body and head at tt |

The load's Norton current and the channel noise both enter the drain node against ac ground, so they reach the latch through the same transfer, and their ratio in the estimate gives the drain-current noise without a model of the channel. The gate resistor's source is its Norton equivalent, which is exact for a resistor in series.

All sizes live in benches/noise_transient_sources.sp, which `make noise-transient-sources` writes from a fresh `make noise` run at tt and a silent run of this deck. That run also gives the silent trip and the resistances and drain current used above. The deck includes ip/ directly, so a changed chain needs only that target and then `make noise-transient`.

The rest of the estimate is not injected. The detectors' flicker noise is 21.3 percent of its variance, and the hold and storage kT/C, the second stage and the other devices ahead of the storage make up the remaining 9.7 percent. So the injected sources should give sqrt(0.690 × 0.9996) = 0.830 of the estimate's sigma, and every comparison below is against that share. The injected sources also act during auto-zero, so the hold nodes freeze a sample of them, and the 0.28 percent of it that the storage misses at tt reaches the decision. The carried share does not count this, but it is negligible now that the chain settles before the storage opens.

## Runs and fit

Each run is one corner of benches/noise_transient.toml. The corners are tt with the run's mode, count and step set as parameters, and the configuration carries no rows, so CI never runs it.

| Corner | Noise | Firings | Step |
|---|---|---|---|
| tt_silent | off | 7 search decisions, 2 dB down to 0.0625 dB | 80 ps |
| tt_silent_half | off | the same | 40 ps |
| tt_noisy | on from the fifth fired decision | 4 quiet, then 120 above and 120 below the trip in turn | 80 ps |
| tt_noisy_half | the same | 4 quiet, then 20 and 20 | 40 ps |

Every decision keeps the calibration's cycle of 300 ns (clock high 100 ns), so the storage samples 132 ns before the latch as in the estimate. A noisy run fires at the silent trip plus and minus d, where d is one sigma of the estimate. Its first four decisions are made before the noise gate opens and give the latch inputs at both levels, whose chord converts the fit from dB to millivolts at the same step. With p+ the share of fails above the trip and p- the share of passes below it,

sigma = 2d / (z+ + z-) and shift = d (z- - z+) / (z+ + z-), with z = Φ⁻¹(1 - p),

where shift is the noisy trip's offset from the silent one. At the expected 0.83 sigma both levels sit about 1.2 sigma from the trip, where the error rate is about 12 percent and 120 decisions a side give a binomial error of 8.9 percent on sigma (about 1/√N). Signoff fixes the seed of each run (seed 1 at the nominal draw) and refuses `setseed` in a deck, so all firings sit in one run.

## Results

Runs: `make noise-transient-sources` and then `make noise-transient`, both on 2026-12-24 with the circuits of commit c3e3ab7 (the 96-unit taps, the retimed storage and the gain-12 second stage), schematic, nominal draw. The sources file that the first target wrote is committed with this record. The estimate inside them is the `make noise` run at tt of the first target: 66.17 mV rms on the latch inputs, 51.66 mV/dB, 1.281 dB of trip at -3 dBm.

| Figure | Result |
|---|---|
| Silent trip | -0.094 dB (search bracket 0.0625 dB), decisions pfffffp |
| Chord of the latch inputs over ±1.281 dB | 55.45 mV/dB (-59.37 and +82.69 mV) |
| Wrong decisions | 17 of 120 above the trip (14.2 percent), 10 of 120 below (8.3 percent) |
| Fitted sigma | 1.043 ± 0.092 dB (8.8 percent), 57.85 mV on the latch inputs |
| Carried share of the estimate | 1.064 dB, 54.95 mV |
| Fitted over carried | 1.053 in mV, 0.981 in dB |
| Noisy trip from the silent one | +0.162 ± 0.112 dB |

The fit agrees with the estimate's carried share within a third, and within its own binomial error. Against the whole estimate, which also holds the detectors' flicker noise and the kT/C terms that are not injected, the fitted sigma is 0.81. The earlier record on the 96-unit taps with the older comparator (commits 03f8a54 and 0ee9b6f, 2026-12-24) fitted 1.155 ± 0.100 dB against 1.219 dB carried. Its ratio in mV was 1.047, so both chains bear out the estimate to within 5 percent.

The step is converged. The noisy run at 40 ps draws the same values, and its 40 fired decisions all matched the first 40 of the 80 ps run, with the latch inputs 1.41 mV rms apart against about 58 mV of noise. The silent run at 40 ps took the same first six decisions and moved the latch inputs by at most 3.10 mV. Its last decision, at 0.0625 dB from the previous level, went the other way, because the trip lies within 0.6 mV (0.01 dB) of that level at 80 ps, so the silent trip read -0.031 dB at 40 ps against -0.094 dB at 80 ps.

CPU, one thread a run, two runs at once: `make noise-transient-sources` took 3.3 CPU-minutes in 2.6 minutes, and `make noise-transient` 20.7 CPU-minutes in 15.3 minutes.

## What neither run carries

Neither the transient nor the estimate carries the noise that the 2.45 GHz tone folds down through the detectors, nor the StrongARM latch's own noise. The detectors rectify the tone, so their channel noise near 2.45 GHz and its harmonics mixes to baseband, and the injected sources are stationary while the real channel noise follows the tone's swing of the gate. The latch's input pair and its regeneration add noise at the moment of decision, behind only the second stage's gain. Both would widen the decisions beyond these figures. The detectors' flicker noise and the hold nodes' kT/C are in the estimate but are not injected here.
