# Calibration blocks at the crossings

The threshold and no-tone benches were run once, with the nominal draw, at the crossings of benches/crossings.toml that the specification's ranges allow: slow devices cold with low passives, fast devices hot at 1.62 V, and passives moved against the devices. The threshold bench starts from bias_en low, checks the tone at -3 dBm and searches the trip at -3 dBm and 0 dBm inside one transient. A trip error is in dB of TX-to-RX rejection from the nominal 24.08 dB, and the memory check repeats one level just past the trip after a level 10 dB above it and after one 10 dB below it. The no-tone margin is the latch input difference just before the tone check fires, positive toward fail.

| Crossing | Devices, supply, temperature, passives | Trip error at -3 dBm | Trip error at 0 dBm | Memory check | No-tone check | No-tone margin |
|---|---|---|---|---|---|---|
| ss_cold_mim_low | ss, 1.62 V, -25 C, low | -0.375 dB | -0.125 dB | same decision | fail | 10.0 mV |
| ff_hot_low_supply | ff, 1.62 V, 85 C, low | -0.125 dB | -0.125 dB | same decision | fail | 8.6 mV |
| ss_hot_mim_low | ss, 1.62 V, 85 C, low | +0.125 dB | +0.125 dB | same decision | fail | 8.2 mV |
| ff_hot_mim_high | ff, 1.98 V, 85 C, high | +0.375 dB | +0.375 dB | same decision | fail | 19.2 mV |
| ff_cold | ff, 1.98 V, -25 C, low | -0.125 dB | -0.125 dB | same decision | fail | 15.7 mV |

Every crossing passed its tone check with the tone present, kept the trip within 0.4 dB of nominal and decided the memory check the same way after both levels. Without a tone the check failed at every crossing, which ends the calibration in cal_err. No block stopped working, so no case was added as a row. The search resolution is 0.25 dB, so a trip error is good to 0.125 dB.

Runs, on 2026-12-23 at commit 68ca190 (the circuits are those of commit 0b6d990):

    signoff sim benches/crossings.toml threshold --corner ss_cold_mim_low --samples 0 --out build/cal-cross-thr1
    signoff sim benches/crossings.toml threshold --corner ff_hot_low_supply,ss_hot_mim_low,ff_hot_mim_high,ff_cold -j 3 --samples 0 --out build/cal-cross-thr2
    signoff sim benches/crossings.toml no_tone --corner ss_cold_mim_low,ff_hot_low_supply,ss_hot_mim_low,ff_hot_mim_high,ff_cold -j 3 --samples 0 --out build/cal-cross-notone

`make crossings-calibration` runs the same two benches at the same five crossings in one command. The crossings were run with mismatch off. The no-tone check's spread under mismatch at the four main corners is in the no_tone_cal_err row.
