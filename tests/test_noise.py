import math

import numpy as np
import pytest

from arbmeas import noise
from arbmeas.noise import NoiseError, figures, main

VDD = 1.8
TEMP_C = 27.0
KT = noise.BOLTZMANN * (TEMP_C + 273.15)

# synthetic bench: firings every 300 ns from 800 ns, azc falling 60 ns after the clock
AZC_DELAY = 60e-9
HOLD_S = 140e-9
LATCH_MV_PER_DB, STORAGE_MV_PER_DB, DETECTOR_MV_PER_DB = 10.0, 3.0, 0.5

# spectra: two sources ahead of the storage and one after it, each a single pole
AHEAD = {"onoise.m.xcal.xdet.xmdetsense.msky130_fd_pr__nfet_01v8": 2e-6,
         "onoise_r.xcal.xdet.xrloadsense1.rbody": 1e-6}
AHEAD_CORNER = 5e6
AFTER = {"onoise.m.xcal.xcmp.xms2inp.msky130_fd_pr__nfet_01v8": 0.5e-6,
         "onoise_r.xcal.xcmp.xrs2p.rbody": 0.2e-6}
AFTER_CORNER = 9e6
DETECTOR_CORNER = 6e6

# tone check at the latch inputs: the step toward fail, and the -3 dBm swing toward pass
CHECK_STEP, CHECK_SWING = 40e-3, 100e-3

# hold kick: the detector's output moves 20 times the hold, and the preamp settles in 30 ns
HOLD_GAIN = -20.0
PREAMP_TAU = 30e-9


def write_columns(path, names, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def write_transient(path, plan=noise.PLAN, latch_sign=1.0, check_tones=(0.0, noise.TONE_AMPLITUDE["m3"]),
                    swing=CHECK_SWING):
    time = np.arange(0, 3210e-9, 0.5e-9)
    clock = np.zeros_like(time)
    az = np.zeros_like(time)
    azc = np.zeros_like(time)
    level = np.zeros_like(time)
    tamp = np.zeros_like(time)
    latch = np.zeros_like(time)
    storage = np.zeros_like(time)
    detector = np.zeros_like(time)
    for index in range(len(plan) + 3):
        edge = 800e-9 + 300e-9 * index
        clock[(time >= edge) & (time < edge + 100e-9)] = VDD
        az[(time >= edge + 6e-9) & (time < edge + 100e-9)] = VDD
        azc[(time >= edge + 6e-9) & (time < edge + 100e-9 + AZC_DELAY)] = VDD
        window = (time >= edge - 250e-9) & (time < edge + 50e-9)
        if index in (1, 2):
            tamp[window] = check_tones[index - 1]
            latch[window] = CHECK_STEP - (swing if index == 2 else 0.0)
            continue
        if index == 0:
            continue
        tone, value = plan[index - 3]
        scale = 2.0 if tone == "0" else 1.0
        level[window] = value
        tamp[window] = noise.TONE_AMPLITUDE[tone]
        latch[window] = -1e-3 * LATCH_MV_PER_DB * scale * value * latch_sign
        storage[window] = -1e-3 * STORAGE_MV_PER_DB * scale * value
        detector[window] = -1e-3 * DETECTOR_MV_PER_DB * scale * value
    sense = 0.57 - detector / 2
    ref = 0.57 + detector / 2
    names = ["time", "v(cmp_clk)", "v(vdd)", "v(level)", "v(tamp)", "v(xcal.az)", "v(xcal.xcmp.azc)",
             "v(xcal.sense)", "v(xcal.ref)", "v(xcal.xcmp.latp)", "v(xcal.xcmp.latn)",
             "v(xcal.xcmp.s2p)", "v(xcal.xcmp.s2n)"]
    write_columns(path, names, [time, clock, np.full_like(time, VDD), level, tamp, az, azc, sense, ref,
                                1.07 + storage / 2, 1.07 - storage / 2, 1.6 + latch / 2, 1.6 - latch / 2])


def single_pole(frequency, density, corner):
    return density / np.sqrt(1 + (frequency / corner) ** 2)


def write_spectrum(path, sources):
    frequency = np.logspace(3, 9, 121)
    names, columns = ["frequency", "frequency"], [frequency, frequency]
    total = np.zeros_like(frequency)
    for name, (density, corner) in sources.items():
        spectrum = single_pole(frequency, density, corner)
        generator = name + (".id" if name.startswith("onoise.m") else "_thermal")
        names += [name, generator]
        columns += [spectrum, spectrum]
        total += spectrum ** 2
    names.append("onoise_spectrum")
    columns.append(np.sqrt(total))
    write_columns(path, names, columns)


def write_operating_point(path, offset=0.0):
    lines = {"target_sense": 0.57, "target_ref": 0.57, "out_sense": 0.57 + offset, "out_ref": 0.57,
             "shift_sense": 1e-3, "shift_ref": 1e-3, "v(vdd)": VDD, "v(xcal.az)": 0.0,
             "v(xcal.xcmp.azc)": 0.0, "v(xcal.gnd_sense)": 0.0, "v(xcal.live_sense)": VDD,
             "v(xcal.gnd_ref)": 0.0, "v(xcal.live_ref)": VDD, "v(xcal.xcmp.latp)": 1.07,
             "v(xcal.xcmp.latn)": 1.07, "v(xcal.vcm)": 1.07, "v(xcal.xcmp.s2p)": 1.6, "v(xcal.xcmp.s2n)": 1.6}
    path.write_text("".join(f"{name} = {value:.10e}\n" for name, value in lines.items()))


def write_step(path):
    time = np.arange(0, 400e-9, 0.5e-9)
    after = time >= noise.KICK_S
    hold = np.where(after, 1e-3, 0.0)
    sense = 0.57 + HOLD_GAIN * hold
    preamp = np.where(after, 0.1 * (1 - np.exp(-(time - noise.KICK_S) / PREAMP_TAU)), 0.0)
    write_columns(path, ["time", "v(xcal.xdet.bsense)", "v(xcal.sense)", "v(xcal.ref)",
                         "v(xcal.xcmp.dinp)", "v(xcal.xcmp.dinn)"],
                  [time, 0.6 + hold, sense, np.full_like(time, 0.57), 0.9 - preamp / 2, 0.9 + preamp / 2])


def bench_folder(folder, plan=noise.PLAN, poly_ratio=1.0, offset=0.0, latch_sign=1.0, **checks):
    write_transient(folder / "noise_tran.txt", plan, latch_sign, **checks)
    chain = {name: (density, AHEAD_CORNER) for name, density in AHEAD.items()}
    chain.update({name: (density, AFTER_CORNER) for name, density in AFTER.items()})
    detector = {name: (density / 20, DETECTOR_CORNER) for name, density in AHEAD.items()}
    for tone in ("m3", "0"):
        write_spectrum(folder / f"noise_{tone}.txt", chain)
        write_spectrum(folder / f"noise_detector_{tone}.txt", detector)
        write_operating_point(folder / f"noise_op_{tone}.txt", offset)
    (folder / "noise_poly.txt").write_text(f"onoise_total = {poly_ratio * math.sqrt(KT / 1e-12):.10e}\n")
    write_step(folder / "noise_step.txt")
    return folder


def expected_parts():
    """Variances at the latch input for the synthetic bench, worked by hand."""
    ahead = math.pi * sum(d ** 2 for d in AHEAD.values()) * AHEAD_CORNER * (
        1 - math.exp(-2 * math.pi * AHEAD_CORNER * HOLD_S))
    after = sum(d ** 2 for d in AFTER.values()) * AFTER_CORNER * (
        math.atan(1e9 / AFTER_CORNER) - math.atan(1e3 / AFTER_CORNER))
    second_stage_gain = LATCH_MV_PER_DB / STORAGE_MV_PER_DB
    chain_gain = LATCH_MV_PER_DB / DETECTOR_MV_PER_DB
    storage = 2 * KT / noise.STORAGE_FARAD * second_stage_gain ** 2
    miss = math.exp(-AZC_DELAY / PREAMP_TAU)
    hold = 2 * KT / noise.HOLD_FARAD * (HOLD_GAIN * miss * chain_gain) ** 2
    return {"double_sampled": ahead, "second_stage": after, "storage_ktc": storage, "hold_ktc": hold}


def test_known_answer(tmp_path):
    _, result = figures(bench_folder(tmp_path), TEMP_C)
    parts = expected_parts()
    total = sum(parts.values())
    for name, power in parts.items():
        assert result[f"{name}_uv_m3"] == pytest.approx(1e6 * math.sqrt(power), rel=0.01), name
    assert result["sample_to_decision_ns"] == pytest.approx(1e9 * HOLD_S, abs=1)
    assert result["hold_miss_percent"] == pytest.approx(100 * math.exp(-AZC_DELAY / PREAMP_TAU), rel=0.01)
    assert result["slope_mv_per_db_m3"] == pytest.approx(DETECTOR_MV_PER_DB)
    assert result["slope_mv_per_db_0"] == pytest.approx(2 * DETECTOR_MV_PER_DB)
    assert result["sigma_db_m3"] == pytest.approx(1e3 * math.sqrt(total) / LATCH_MV_PER_DB, rel=0.01)
    assert result["sigma3_db_m3"] == pytest.approx(3 * result["sigma_db_m3"])
    # the 0 dBm tone doubles every slope, so the trip error halves
    assert result["sigma_db_0"] == pytest.approx(result["sigma_db_m3"] / 2, rel=0.01)
    assert result["noise_uv_m3"] == pytest.approx(
        1e6 * math.sqrt(total) * DETECTOR_MV_PER_DB / LATCH_MV_PER_DB, rel=0.01)
    assert result["check_step_mv"] == pytest.approx(1e3 * CHECK_STEP)
    assert result["check_swing_mv"] == pytest.approx(1e3 * CHECK_SWING)
    assert result["check_step_of_swing"] == pytest.approx(CHECK_STEP / CHECK_SWING)
    assert result["tone_check_step_sigmas"] == pytest.approx(CHECK_STEP / math.sqrt(total), rel=0.01)
    assert result["tone_check_margin_sigmas"] == pytest.approx(
        (CHECK_SWING - CHECK_STEP) / math.sqrt(total), rel=0.01)
    assert result["second_stage_gain_m3"] == pytest.approx(LATCH_MV_PER_DB / STORAGE_MV_PER_DB)
    assert result["second_stage_pole_ns"] == pytest.approx(1e9 / (2 * math.pi * AFTER_CORNER), rel=0.02)
    assert result["az_to_storage_ns"] == pytest.approx(1e9 * AZC_DELAY, abs=1)
    assert result["chain_corner_mhz"] == pytest.approx(AHEAD_CORNER / 1e6, rel=0.02)
    assert result["detector_corner_mhz"] == pytest.approx(DETECTOR_CORNER / 1e6, rel=0.02)
    assert result["second_stage_corner_mhz"] == pytest.approx(AFTER_CORNER / 1e6, rel=0.02)
    assert result["chain_noise_bandwidth_mhz"] == pytest.approx(math.pi / 2 * AHEAD_CORNER / 1e6, rel=0.02)


def test_swapped_latch_inputs_fail(tmp_path):
    # s2p and s2n swapped: more leakage would lower the latch input
    with pytest.raises(NoiseError, match="not monotonic"):
        figures(bench_folder(tmp_path, latch_sign=-1.0), TEMP_C)


def test_firings_off_the_plan_fail(tmp_path):
    swapped = [("m3", 0.0), ("m3", 1.0), ("m3", -1.0), ("0", 0.0), ("0", -1.0), ("0", 1.0)]
    with pytest.raises(NoiseError, match="firing"):
        figures(bench_folder(tmp_path, plan=swapped), TEMP_C)


def test_check_without_tone_in_its_place_fails(tmp_path):
    # the tone reaches the check that should have none
    with pytest.raises(NoiseError, match="check firing"):
        figures(bench_folder(tmp_path, check_tones=(noise.TONE_AMPLITUDE["m3"], 0.0)), TEMP_C)


def test_tone_toward_fail_fails(tmp_path):
    with pytest.raises(NoiseError, match="toward fail"):
        figures(bench_folder(tmp_path, swing=-CHECK_SWING), TEMP_C)


def test_generators_are_not_counted_twice():
    names = ["onoise.m.x.msky130_fd_pr__nfet_01v8", "onoise.m.x.msky130_fd_pr__nfet_01v8.id",
             "onoise_r.x.rbody", "onoise_r.x.rbody_thermal", "onoise_rbench", "onoise_spectrum"]
    assert noise.device_totals(names) == ["onoise.m.x.msky130_fd_pr__nfet_01v8", "onoise_r.x.rbody",
                                          "onoise_rbench"]


def test_silent_poly_resistor_fails(tmp_path):
    with pytest.raises(NoiseError, match="poly"):
        figures(bench_folder(tmp_path, poly_ratio=0.5), TEMP_C)


def test_unmatched_operating_point_fails(tmp_path):
    with pytest.raises(NoiseError, match="sense detector"):
        figures(bench_folder(tmp_path, offset=1e-3), TEMP_C)


def test_garbled_operating_point_fails(tmp_path, capsys):
    folder = bench_folder(tmp_path)
    with open(folder / "noise_op_0.txt", "a") as handle:
        handle.write("v(xcal.az) = 3.2e-0x7\n")
    assert main([str(folder), "--temp", str(TEMP_C)]) == 1
    assert "error" in capsys.readouterr().err


def test_missing_spectrum_fails(tmp_path, capsys):
    folder = bench_folder(tmp_path)
    (folder / "noise_detector_m3.txt").unlink()
    assert main([str(folder), "--temp", str(TEMP_C)]) == 1
    assert "noise_detector_m3.txt" in capsys.readouterr().err


def test_missing_temperature_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    assert main([str(bench_folder(tmp_path))]) == 1
