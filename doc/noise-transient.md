# Noise transient of the calibration analog

ngspice's devices are silent in a transient, so the noise of a calibration decision has so far been judged only by the estimate from `.noise` (doc/calibration-analog.md, "Noise estimate"). The noise transient checks that estimate with transistors. benches/noise_transient.sp holds the calibration analog alone at tt (bias, env_det, comparator and cal_sense from ip/, the -3 dBm tone at tx and the leakage at rx as in the threshold bench) and adds seeded noise sources where the estimate finds most of its noise. It fires the comparator at two leakage levels, one sigma of the estimate either side of the trip, and fits the trip's offset and sigma from the two error rates.

## Injected sources

The estimate at tt and -3 dBm puts 70.3 percent of its variance in four devices: the thermal channel noise of the two detector transistors (24.1 percent each) and the thermal noise of their 5k gate resistors (11.0 percent each, body and heads). Each of these gets a trrandom source (gaussian, type 2) on its own node, held for 1 ns and turned into a current by a B source. A value held for T with rms s has a one-sided density of 2 s² T sinc²(fT), which is flat within 1 percent to 55 MHz. The chain's noise bandwidth is 5.5 MHz, and the hold keeps 99.99 percent of the carried variance.

| Source | Injected between | Density | rms every 1 ns | Derived from |
|---|---|---|---|---|
| det_sense, det_ref | detector drain and vss | 2.019 pA/√Hz | 45.15 nA | 4kT/R of the 151.4k load times the estimate's ratio of channel noise to load noise (37.2, flat from 10 kHz to 30 MHz), which is 1.58 times 2qI at the 8.05 uA of the silent run |
| gate_sense, gate_ref | hold node and gate | 1.670 pA/√Hz | 37.33 nA | 4kT/R of 5946 ohm, the gate resistor's body and head at tt |

The load's Norton current and the channel noise both enter the drain node against ac ground, so they reach the latch through the same transfer, and their ratio in the estimate gives the drain-current noise without a model of the channel. The gate resistor's source is its Norton equivalent, which is exact for a resistor in series.

All sizes live in benches/noise_transient_sources.sp, which `make noise-transient-sources` writes from a fresh `make noise` run at tt and a silent run of this deck. That run also gives the silent trip and the resistances and drain current used above. The deck includes ip/ directly, so a changed chain needs only that target and then `make noise-transient`.

The rest of the estimate is not injected:

| Part of the estimate | Share of its variance at tt |
|---|---|
| Detector flicker noise | 18.0 percent |
| kT/C of the hold nodes, past the storage | 7.2 percent |
| Other devices ahead of the storage | 4.4 percent |
| Second stage and after, storage kT/C | 0.1 percent |

So the injected sources should give sqrt(0.703 × 0.9999) = 0.838 of the estimate's sigma, and every comparison below is against that share. The injected sources also act during auto-zero, so the hold nodes freeze a sample of them, and 19.5 percent of it reaches the decision as in the estimate's hold term. The carried share does not count this, so the transient may read up to about 5 percent above it (sqrt(0.703 + 0.072) against sqrt(0.703)).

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

where shift is the noisy trip's offset from the silent one. At the expected 0.84 sigma both levels sit about 1.19 sigma from the trip, where the error rate is about 12 percent and 120 decisions a side give a binomial error of 8.9 percent on sigma (about 1/√N). Signoff fixes the seed of each run (seed 1 at the nominal draw) and refuses `setseed` in a deck, so all firings sit in one run.

## Results

Runs: `make noise-transient-sources` at commit 03f8a54 and `make noise-transient` at commit 0ee9b6f, which adds only the sources it wrote, both on 2026-12-24 with the circuits of a9f2fe9, schematic, nominal draw. The estimate inside them is the `make noise` run at tt of the first target: 24.81 mV rms on the latch inputs, 17.06 mV/dB, 1.454 dB of trip at -3 dBm. These are the figures of today's chain with 96 sense units, below the 2.25 dB that doc/calibration-analog.md records for the 48-unit chain.

| Figure | Result |
|---|---|
| Silent trip | -0.219 dB (search bracket 0.0625 dB), decisions pffffpp |
| Chord of the latch inputs over ±1.454 dB | 18.85 mV/dB (-22.75 and +32.06 mV) |
| Wrong decisions | 13 of 120 above the trip (10.8 percent), 12 of 120 below (10.0 percent) |
| Fitted sigma | 1.155 ± 0.100 dB (8.7 percent), 21.78 mV on the latch inputs |
| Carried share of the estimate | 1.219 dB, 20.80 mV |
| Fitted over carried | 1.047 in mV, 0.948 in dB |
| Noisy trip from the silent one | +0.027 ± 0.126 dB |

The fit agrees with the estimate's carried share within a third, and within its own binomial error. The dB ratio is lower than the mV ratio because the chord at 80 ps (18.85 mV/dB) is steeper than the estimate's slope at 40 ps (17.06 mV/dB), which is the slope spread of doc/step-convergence.md. The millivolt figure is the direct check of the noise. The estimate's caveat that the double-sampled term could be up to √2 lower, because the first sample is taken while the storage switches are closed, is not borne out: the transient is within 5 percent of the estimate.

The step is converged. The silent run at 40 ps gave the same seven decisions and the same trip, and its latch inputs moved by at most 1.34 mV. The noisy run at 40 ps draws the same values, and its 40 fired decisions all matched the first 40 of the 80 ps run, with the latch inputs 1.14 mV rms apart against about 21 mV of noise.

CPU, one thread a run, two runs at once: `make noise-transient-sources` took 3.7 CPU-minutes (the noise bench 1.2, the two silent runs 2.5), tt_noisy 20.1 and tt_noisy_half 7.1 CPU-minutes, so `make noise-transient` took 27.2 CPU-minutes in 20 minutes.

## What neither run carries

Neither the transient nor the estimate carries the noise that the 2.45 GHz tone folds down through the detectors, nor the StrongARM latch's own noise. The detectors rectify the tone, so their channel noise near 2.45 GHz and its harmonics mixes to baseband, and the injected sources are stationary while the real channel noise follows the tone's swing of the gate. The latch's input pair and its regeneration add noise at the moment of decision, behind only the second stage's gain. Both would widen the decisions beyond these figures. The detectors' flicker noise and the hold nodes' kT/C are in the estimate but are not injected here.
