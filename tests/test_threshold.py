import numpy as np
import pytest

from arbmeas import threshold
from arbmeas.threshold import ThresholdError, main, no_tone_figures, threshold_figures, trip

VDD = 1.8
STEP = 1e-9


def waveforms(decisions, levels, tone=0.4475, period=300e-9):
    """A table with one firing a period, cmp_out set 5 ns after each rising edge."""
    count = len(decisions)
    time = np.arange(0, (count + 1) * period, STEP)
    clock = np.zeros_like(time)
    output = np.zeros_like(time)
    level = np.zeros_like(time)
    for index, (fail, value) in enumerate(zip(decisions, levels)):
        edge = (index + 0.5) * period
        clock[(time >= edge) & (time < edge + 100e-9)] = VDD
        output[time >= edge + 5e-9] = VDD if fail else 0.0
        level[time >= edge - 50e-9] = value
    return {
        "time": time,
        "v(cmp_out)": output,
        "v(cmp_clk)": clock,
        "v(vdd)": np.full_like(time, VDD),
        "v(level)": level,
        "v(tamp)": np.full_like(time, tone),
    }


def search_levels(decisions):
    """Levels that the bench's stepped search visits for these decisions."""
    levels, level = [], 0.0
    for fail, height in zip(decisions, [2, 1, 0.5, 0.25, 0.125]):
        levels.append(level)
        level += height if fail else -height
    return levels


def plan(search_a, search_b, after_above=False, after_below=False, check_fail=False):
    decisions = [True, check_fail] + search_a + [True, after_above, False, after_below] + search_b
    levels = [0, 0] + search_levels(search_a) + [-10, 0.3, 10, 0.3] + search_levels(search_b)
    return decisions, levels


def test_trip_bracket_known_answer():
    # fail, pass, fail, fail, pass visits 0, +2, +1, +1.5, +1.75, so the trip lies between 1.5 and 1.75
    decisions, levels = plan([True, False, True, True, False], [False, False, False, True, True])
    lines, errors = threshold_figures(waveforms(decisions, levels))
    assert errors[0] == pytest.approx(1.625)
    assert errors[1] == pytest.approx(-3.125)
    assert any("-3.0 dBm" in line for line in lines)


def test_trip_sign_follows_decisions():
    up, levels_up = plan([True] * 5, [True] * 5)
    down, levels_down = plan([False] * 5, [False] * 5)
    _, errors_up = threshold_figures(waveforms(up, levels_up))
    _, errors_down = threshold_figures(waveforms(down, levels_down))
    assert errors_up[0] == pytest.approx(3.75)
    assert errors_down[0] == pytest.approx(-3.75)


def test_trip_takes_tightest_bracket_in_either_order():
    first = [{"level": 1.0, "fail": True}, {"level": 2.0, "fail": True},
             {"level": 3.0, "fail": False}, {"level": 2.5, "fail": False}]
    assert trip(first)[0] == pytest.approx(2.25)
    assert trip(list(reversed(first)))[0] == pytest.approx(2.25)


def test_contradicting_decisions_fail():
    with pytest.raises(ThresholdError):
        trip([{"level": 1.0, "fail": False}, {"level": 2.0, "fail": True}])


def test_memory_dependence_fails():
    decisions, levels = plan([True] * 5, [True] * 5, after_above=True, after_below=False)
    with pytest.raises(ThresholdError, match="depends on the level before"):
        threshold_figures(waveforms(decisions, levels))


def test_failed_tone_check_fails():
    decisions, levels = plan([True] * 5, [True] * 5, check_fail=True)
    with pytest.raises(ThresholdError, match="tone check"):
        threshold_figures(waveforms(decisions, levels))


def test_missing_firing_fails():
    decisions, levels = plan([True] * 5, [True] * 5)
    with pytest.raises(ThresholdError, match="firings"):
        threshold_figures(waveforms(decisions[:-1], levels[:-1]))


def test_output_between_levels_fails():
    decisions, levels = plan([True] * 5, [True] * 5)
    table = waveforms(decisions, levels)
    table["v(cmp_out)"] = np.full_like(table["time"], 0.5 * VDD)
    with pytest.raises(ThresholdError, match="of vdd"):
        threshold_figures(table)


def test_tone_power():
    assert threshold.tone_dbm(0.6325) == pytest.approx(0.0, abs=0.01)
    assert threshold.tone_dbm(0.4475) == pytest.approx(-3.0, abs=0.01)


def latch_inputs(table, difference):
    table["v(xcal.xcmp.s2p)"] = np.full_like(table["time"], 1.0 + difference / 2)
    table["v(xcal.xcmp.s2n)"] = np.full_like(table["time"], 1.0 - difference / 2)
    return table


def test_no_tone_check_decision():
    _, failed, margin = no_tone_figures(latch_inputs(waveforms([False, True], [0, 0]), 6e-3))
    assert failed == 1
    assert margin == pytest.approx(6.0)
    _, passed, margin = no_tone_figures(latch_inputs(waveforms([True, False], [0, 0]), -2e-3))
    assert passed == 0
    assert margin == pytest.approx(-2.0)


def test_missing_and_garbled_files_fail(tmp_path, capsys):
    assert main(["threshold", str(tmp_path)]) == 1
    (tmp_path / "no_tone.txt").write_text("time v(cmp_out)\n0 nan\n")
    assert main(["no_tone", str(tmp_path)]) == 1


def test_main_prints_both_errors(tmp_path, capsys):
    decisions, levels = plan([True, False, True, True, False], [False] * 5)
    table = waveforms(decisions, levels)
    names = list(table)
    rows = np.column_stack([table[name] for name in names])
    with open(tmp_path / "threshold.txt", "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, rows)
    assert main(["threshold", str(tmp_path)]) == 0
    printed = [line for line in capsys.readouterr().out.splitlines() if line.startswith("error_db")]
    assert [float(line.split("=")[1]) for line in printed] == pytest.approx([1.625, -3.75])
