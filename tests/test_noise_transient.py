import math
import shutil
from pathlib import Path
from statistics import NormalDist

import numpy as np
import pytest

from arbmeas import noise_transient
from arbmeas.noise_transient import NoiseTransientError, fit, fit_report, run_figures, sigma_error_share

CASES = Path(__file__).parent / "cases"
VDD = 1.8
NORMAL = NormalDist()

# the case's noisy run: trip -0.25 dB, levels 1.5 dB either side, latch inputs 20 mV/dB
TRIP_DB, FIRE_DB, SLOPE_V_PER_DB = -0.25, 1.5, 20e-3


def write_run(folder, levels, fails, noise_on, extra=""):
    """A bench record: flush and tone check, then one firing every 300 ns at each level."""
    folder.mkdir(parents=True, exist_ok=True)
    edges = [800e-9, 1100e-9] + [1500e-9 + 300e-9 * index for index in range(len(levels))]
    time = np.arange(0, edges[-1] + 60e-9, 0.5e-9)
    clock = np.zeros_like(time)
    output = np.zeros_like(time)
    level = np.full_like(time, TRIP_DB if noise_on else 0.0)
    latch = np.zeros_like(time)
    decided = [False, False] + list(fails)
    values = [level[0], level[0]] + list(levels)
    for index, edge in enumerate(edges):
        clock[(time >= edge) & (time < edge + 100e-9)] = VDD
        window = (time >= edge - 270e-9) & (time < edge + 30e-9)
        level[window] = values[index]
        latch[window] = -SLOPE_V_PER_DB * (values[index] - TRIP_DB)
        after = (time >= edge + 1e-9) & (time < edge + 300e-9)
        output[after] = VDD if decided[index] else 0.0
    columns = {"time": time, "v(cmp_out)": output, "v(cmp_clk)": clock, "v(vdd)": np.full_like(time, VDD),
               "v(level)": level, "v(tamp)": np.full_like(time, 0.4475), "v(xcal.xcmp.s2p)": latch / 2,
               "v(xcal.xcmp.s2n)": -latch / 2}
    with open(folder / "noise_transient.txt", "w") as handle:
        handle.write(" ".join(columns) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    (folder / "noise_transient_run.txt").write_text(f"noise_on = {noise_on}\n{extra}")
    shutil.copy(CASES / "noise_transient_params.sp", folder / "run.sp")


def noisy_run(folder, wrong_above, wrong_below, count=8):
    """Quiet firings, then count firings a side with the given numbers of wrong decisions."""
    levels, fails = [], []
    for index in range(4 + 2 * count):
        above = index % 2 == 0
        levels.append(TRIP_DB + (FIRE_DB if above else -FIRE_DB))
        fired = (index - 4) // 2
        wrong = index >= 4 and fired < (wrong_above if above else wrong_below)
        fails.append(not above if not wrong else above)
    write_run(folder, levels, fails, 1)


def test_fit_recovers_sigma_and_shift():
    sigma, shift, step = 1.2, 0.3, 1.5
    count = 1_000_000
    above = round(count * NORMAL.cdf(-(step - shift) / sigma))
    below = round(count * NORMAL.cdf(-(step + shift) / sigma))
    result = fit(above, count, below, count, step)
    assert result["sigma_db"] == pytest.approx(sigma, rel=2e-3)
    assert result["shift_db"] == pytest.approx(shift, abs=2e-3)
    assert result["sigma_error_db"] < 0.01


def test_fit_at_one_sigma_either_side():
    count = 100_000
    wrong = round(count * NORMAL.cdf(-1.0))
    result = fit(wrong, count, wrong, count, 2.0)
    assert result["sigma_db"] == pytest.approx(2.0, rel=2e-3)
    assert result["shift_db"] == pytest.approx(0.0, abs=1e-9)


def test_binomial_error_of_sigma():
    # z = 1: p = 0.1587, phi = 0.2420, so sqrt(2 p (1 - p) / N) / phi / 2 = 1.068 / sqrt(N)
    assert sigma_error_share(1.0, 100) == pytest.approx(0.1068, abs=5e-4)
    result = fit(16, 100, 16, 100, 1.0)
    assert result["sigma_error_db"] / result["sigma_db"] == pytest.approx(
        sigma_error_share(NORMAL.inv_cdf(1 - 0.16), 100), rel=1e-9)


@pytest.mark.parametrize("errors", [(0, 5), (5, 0), (8, 3), (3, 8)])
def test_fit_refuses_rates_without_a_bracket(errors):
    with pytest.raises(NoiseTransientError):
        fit(errors[0], 8, errors[1], 8, 1.0)


def test_noisy_run_counts_and_compares(tmp_path):
    noisy_run(tmp_path, wrong_above=2, wrong_below=1)
    lines, figures, _ = run_figures(tmp_path)
    assert (figures["fired_above"], figures["errors_above"]) == (8, 2)
    assert (figures["fired_below"], figures["errors_below"]) == (8, 1)
    expected = fit(2, 8, 1, 8, FIRE_DB)
    assert figures["sigma_db"] == pytest.approx(expected["sigma_db"])
    # the quiet firings' chord is the case's 20 mV/dB
    assert figures["sigma_mv"] == pytest.approx(20 * expected["sigma_db"], rel=1e-6)
    # the sources carry sqrt(0.64) = 0.8 of the case's 1.5 dB and 30 mV
    assert figures["expected_sigma_db"] == pytest.approx(1.2)
    assert figures["expected_sigma_mv"] == pytest.approx(24.0)
    assert figures["ratio_mv"] == pytest.approx(figures["sigma_mv"] / 24.0)
    assert any("fitted over carried estimate" in line for line in lines)


def test_quiet_firing_decided_wrongly(tmp_path):
    noisy_run(tmp_path, wrong_above=1, wrong_below=1)
    table = (tmp_path / "noise_transient.txt").read_text().splitlines()
    header, rows = table[0], table[1:]
    names = header.split()
    out = names.index("v(cmp_out)")
    changed = []
    for row in rows:
        values = row.split()
        moment = float(values[0])
        if 1501e-9 <= moment < 1800e-9:
            values[out] = f"{VDD:.9e}"
        changed.append(" ".join(values))
    (tmp_path / "noise_transient.txt").write_text("\n".join([header] + changed) + "\n")
    with pytest.raises(NoiseTransientError, match="quiet"):
        run_figures(tmp_path)


def test_firing_off_the_planned_levels(tmp_path):
    write_run(tmp_path, [TRIP_DB + FIRE_DB, TRIP_DB - 1.0] * 4, [False, True] * 4, 1)
    with pytest.raises(NoiseTransientError, match="not at"):
        run_figures(tmp_path)


def test_silent_search_and_report(tmp_path):
    # search from 0 dB toward a trip at -0.25 dB: levels and decisions as the deck's windows move them
    levels, fails, level = [], [], 0.0
    for step in (2, 1, 0.5, 0.25, 0.125, 0.0625, None):
        levels.append(level)
        fail = level < TRIP_DB
        fails.append(fail)
        if step:
            level += step if fail else -step
    write_run(tmp_path / "silent", levels, fails, 0)
    lines, figures, _ = run_figures(tmp_path / "silent")
    assert figures["trip_db"] == pytest.approx(-0.28125)
    assert figures["latch_slope_mv_per_db"] == pytest.approx(20.0, rel=1e-6)

    noisy_run(tmp_path / "noisy", wrong_above=3, wrong_below=2)
    params = (tmp_path / "noisy" / "run.sp").read_text().replace("trip_db = -0.25000", "trip_db = -0.28125")
    (tmp_path / "noisy" / "run.sp").write_text(params)
    with pytest.raises(NoiseTransientError, match="not at"):
        fit_report(tmp_path / "silent", tmp_path / "noisy")


def test_report_refuses_sources_from_another_trip(tmp_path):
    levels = [0.0, -2.0, -1.0, -0.5, -0.25, -0.125, -0.1875]
    write_run(tmp_path / "silent", levels, [False, True, True, True, False, False, False], 0)
    noisy_run(tmp_path / "noisy", wrong_above=3, wrong_below=2)
    with pytest.raises(NoiseTransientError, match="regenerate"):
        fit_report(tmp_path / "silent", tmp_path / "noisy")


def test_main_fails_on_a_missing_run(tmp_path, capsys):
    assert noise_transient.main(["run", str(tmp_path)]) == 1
    assert "error" in capsys.readouterr().err
