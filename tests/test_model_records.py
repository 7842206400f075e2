import json
import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from arbmeas import model_records
from arbmeas.model import ModelError
from arbmeas.sparams import WrdataError, read_wrdata

ROOT = Path(__file__).resolve().parents[1]
FREQUENCY = 2.45e9
SWEEP = np.linspace(2.3e9, 2.6e9, 121)


def write_tone(path, gain_db, periods=24):
    time = np.linspace(4e-9, 4e-9 + periods / FREQUENCY, periods * 80 + 1)
    source = 1.0 * np.sin(2 * np.pi * FREQUENCY * time)
    antenna = 10 ** (gain_db / 20) * np.sin(2 * np.pi * FREQUENCY * time + 0.3)
    lines = ["time v(pa) v(ant)"] + [f"{t:.12e} {a:.9e} {b:.9e}" for t, a, b in zip(time, source, antenna)]
    path.write_text("\n".join(lines) + "\n")


def write_network(path, s, frequency=SWEEP):
    names = [f"s_{i}_{j}" for i in range(1, 4) for j in range(1, 4)]
    lines = ["frequency " + " ".join(f"{name} {name}" for name in names)]
    for k, f in enumerate(frequency):
        values = [f"{f:.8e}"]
        for i in range(3):
            for j in range(3):
                values += [f"{s[k, i, j].real:.10e}", f"{s[k, i, j].imag:.10e}"]
        lines.append(" ".join(values))
    path.write_text("\n".join(lines) + "\n")


def polar(decibels, degrees=0.0):
    return 10 ** (np.asarray(decibels) / 20) * np.exp(1j * np.radians(degrees))


def network(tmp_path, isolation_db, s22=0.0, s32_db=-30.0, name="net.txt", frequency=SWEEP):
    """A three-port with S21 at minus the given isolation, and S22 and S32 as given."""
    s = np.full((len(frequency), 3, 3), polar(-40.0), dtype=complex)
    s[:, 1, 0] = polar(-np.broadcast_to(isolation_db, len(frequency)), 70)
    s[:, 1, 1] = s22
    s[:, 2, 1] = polar(s32_db, -20)
    write_network(tmp_path / name, s, frequency)
    return read_wrdata(tmp_path / name)


# compression

def test_compression_curve_and_p1db(tmp_path):
    for level, gain in ((0, -7.8), (30, -7.9), (36, -8.3), (40, -10.3), (10, -7.8)):
        write_tone(tmp_path / f"compression_model_{level}.txt", gain)
    curve = model_records.compression_curve(tmp_path, "compression_model")
    assert [level for level, _ in curve] == [0, 10, 30, 36, 40]
    assert dict(curve)[36] == pytest.approx(0.5, abs=1e-3)
    # 1 dB lies a quarter of the way from 36 (0.5 dB) to 40 dBm (2.5 dB)
    assert model_records.p1db(curve) == pytest.approx(37.0, abs=0.01)


def test_p1db_not_reached_and_first_point():
    assert model_records.p1db([(0, 0.0), (20, 0.1), (30, 0.5)]) is None
    assert model_records.p1db([(0, 0.0), (20, 1.2), (30, 0.5)]) == pytest.approx(0 + 20 / 1.2)


def test_compression_needs_small_level(tmp_path):
    write_tone(tmp_path / "compression_core_36.txt", -8.0)
    write_tone(tmp_path / "compression_core_40.txt", -9.0)
    with pytest.raises(ModelError):
        model_records.compression_curve(tmp_path, "compression_core")


def test_compression_garbled_and_missing_column(tmp_path):
    write_tone(tmp_path / "compression_core_0.txt", -8.0)
    (tmp_path / "compression_core_20.txt").write_text("time v(pa) v(ant)\n0 1 x\n1e-9 1 2\n")
    with pytest.raises(ValueError):
        model_records.compression_curve(tmp_path, "compression_core")
    (tmp_path / "compression_core_20.txt").write_text("time v(pa) v(rx)\n0 1 1\n1e-9 1 2\n")
    with pytest.raises(ModelError, match="v\\(ant\\)"):
        model_records.compression_curve(tmp_path, "compression_core")


@pytest.mark.parametrize("model, core, expected", [
    ([(0, 0.0), (36, 0.9), (40, 2.0)], [(0, 0.0), (36, 0.1), (40, 0.3)], (1.7, 40)),
    ([(0, 0.0), (36, 0.1), (40, 0.3)], [(0, 0.0), (36, 0.9), (40, 2.0)], (-1.7, 40)),
])
def test_largest_difference_both_orders(model, core, expected):
    difference, level = model_records.largest_difference(model, core)
    assert difference == pytest.approx(expected[0])
    assert level == expected[1]


def test_largest_difference_needs_shared_level():
    with pytest.raises(ModelError):
        model_records.largest_difference([(0, 0.0), (10, 0.1)], [(20, 0.0)])


# isolation across the band

def test_isolation_at_point_and_band_worst(tmp_path):
    # isolation 30 dB at 2.45 GHz, falling by 1 dB every 10 MHz away from it
    isolation = 30 - np.abs(SWEEP - FREQUENCY) / 10e6
    net = network(tmp_path, isolation)
    assert model_records.isolation_at(net, 2.45e9) == pytest.approx(30.0, abs=1e-6)
    assert model_records.isolation_at(net, 2.40e9) == pytest.approx(25.0, abs=1e-6)
    assert model_records.band_isolation(net) == pytest.approx(25.0, abs=1e-6)
    with pytest.raises(ModelError):
        model_records.isolation_at(net, 2.4513e9)


@pytest.mark.parametrize("low_side", [True, False])
def test_band_worst_either_edge(tmp_path, low_side):
    slope = (SWEEP - FREQUENCY) / 10e6
    net = network(tmp_path, 30 + (slope if low_side else -slope))
    # the worse edge of the band is 5 dB down whichever side it is on
    assert model_records.band_isolation(net) == pytest.approx(25.0, abs=1e-6)


@pytest.mark.parametrize("model_db, core_db, expected", [(27.0, 25.0, 2.1), (25.0, 27.0, -1.9)])
def test_sweep_difference_both_orders(tmp_path, model_db, core_db, expected):
    # 0.1 dB apart everywhere, and further apart at 2.5 GHz
    spike = np.where(np.isclose(SWEEP, 2.5e9), 1.0, 0.0)
    model = network(tmp_path, 20 + (model_db - 20) * spike + 0.1, name="model.txt")
    core = network(tmp_path, 20 + (core_db - 20) * spike, name="core.txt")
    assert model_records.sweep_difference(model, core) == pytest.approx(expected, abs=1e-6)


def test_sweep_difference_needs_same_frequencies(tmp_path):
    model = network(tmp_path, 25.0, name="model.txt")
    core = network(tmp_path, 25.0, name="core.txt", frequency=SWEEP + 1e6)
    with pytest.raises(ModelError):
        model_records.sweep_difference(model, core)


def test_networks_need_the_whole_sweep(tmp_path):
    for code in range(8):
        network(tmp_path, 25.0, name=f"rec_model_code{code}.txt", frequency=np.linspace(2.4e9, 2.5e9, 41))
    with pytest.raises(ModelError, match="cover"):
        model_records.networks(tmp_path, "rec_model")


def test_networks_missing_and_garbled(tmp_path):
    for code in range(7):
        network(tmp_path, 25.0, name=f"rec_core_code{code}.txt")
    with pytest.raises(OSError):
        model_records.networks(tmp_path, "rec_core")
    (tmp_path / "rec_core_code7.txt").write_text("frequency s_1_1 s_1_1\n2.3e9 0.1 nan\n")
    with pytest.raises(WrdataError):
        model_records.networks(tmp_path, "rec_core")


@pytest.mark.parametrize("s22, expected", [(0.0, 30.0), (1.0, 30.0 + 20 * math.log10(2)), (-0.5, 30.0 - 20 * math.log10(2))])
def test_tap_ratio_known_values(tmp_path, s22, expected):
    # v(tx) is the incident wave times (1 + S22), and v(rx) the incident wave times S32
    net = network(tmp_path, 25.0, s22=s22, s32_db=-30.0)
    assert model_records.tap_ratio_db(net, FREQUENCY) == pytest.approx(expected, abs=1e-6)
    assert model_records.tx_swing_db(net, FREQUENCY) == pytest.approx(expected - 30.0, abs=1e-6)
    assert model_records.rejection_db(net, FREQUENCY) == pytest.approx(30.0, abs=1e-6)


@pytest.mark.parametrize("values, expected", [
    ({0: 20.0, 1: 26.0, 2: 24.0}, 1),
    ({0: 24.0, 1: 20.0, 2: 26.0}, 2),
    ({0: 26.0, 1: 20.0, 2: 26.0}, 0),
])
def test_best_code_both_orders_and_tie(values, expected):
    assert model_records.best_code(values) == expected


# calibration

@pytest.mark.parametrize("level, expected", [
    (-8.5, None), (-8, True), (-7, True), (-5, True), (-3, True), (0, True),
])
def test_tone_check_passes_at_or_above_a_passed_level(level, expected):
    checks = {-8.0: True, -5.0: True, -3.0: True}
    assert model_records.tone_check(checks, level) is expected


@pytest.mark.parametrize("level, expected", [(-9, False), (-5, False), (-4.5, None), (-3, True), (-1, True)])
def test_tone_check_fails_at_or_below_a_failed_level(level, expected):
    checks = {-8.0: False, -5.0: False, -3.0: True}
    assert model_records.tone_check(checks, level) is expected


def test_tone_check_contradiction():
    with pytest.raises(ModelError):
        model_records.tone_check({-8.0: True, -5.0: False}, -6.0)


def test_trip_error_nearest_level():
    trips = {-8.0: -0.5, -6.0: 0.1, -3.0: 0.3, 0.0: -0.2}
    assert model_records.trip_error(trips, -6.0) == 0.1
    assert model_records.trip_error(trips, -4.0) == 0.3
    assert model_records.trip_error(trips, -7.0) == -0.5
    with pytest.raises(ModelError):
        model_records.trip_error({}, 0.0)


def test_threshold_run_missing(tmp_path):
    with pytest.raises(ValueError):
        model_records.threshold_run(tmp_path / "threshold_m3_0")


@pytest.fixture(scope="module")
def driver(tmp_path_factory):
    path = tmp_path_factory.mktemp("driver") / "cal_driver.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(path), str(ROOT / "rtl/cal_fsm.sv"),
                    str(ROOT / "benches/model/cal_driver.sv")], check=True)
    return path


def table(*values):
    return dict(enumerate(values))


def test_calibrate_odd_run(driver):
    ratios = table(10, 20, 25, 28, 26, 20, 15, 12)
    assert model_records.calibrate(driver, ratios, 24.08, True) == (3, True, False)


@pytest.mark.parametrize("upper, code", [(28.0, 3), (24.5, 2)])
def test_calibrate_even_run_keeps_the_lower_leakage(driver, upper, code):
    ratios = table(10, 20, 25, upper, 22, 20, 15, 12)
    assert model_records.calibrate(driver, ratios, 24.08, True) == (code, True, False)


def test_calibrate_failed_tone_check_and_all_pass(driver):
    ratios = table(10, 20, 25, 28, 26, 20, 15, 12)
    assert model_records.calibrate(driver, ratios, 24.08, False) == (4, False, True)
    assert model_records.calibrate(driver, table(*[30] * 8), 24.08, True) == (4, False, True)


def test_calibrate_missing_driver(tmp_path):
    with pytest.raises(ModelError):
        model_records.calibrate(tmp_path / "none.vvp", table(*[30] * 8), 24.08, True)


# report

def case(frequency, core_worst, err=False, check=True, level=0.0):
    return {"frequency": frequency, "level_dbm": level, "err": err, "check": check, "code": 3,
            "model_worst": core_worst, "core_worst": core_worst}


@pytest.mark.parametrize("first, second", [(21.0, 19.0), (19.0, 21.0)])
def test_working_range_needs_every_case(first, second):
    records = {
        "tt": {"calibration": [case(2.45e9, 22.0), case(2.50e9, first)]},
        "ss_hot": {"calibration": [case(2.45e9, 22.0), case(2.50e9, second)]},
    }
    assert model_records.working_range(records) == [2.45e9]


def test_working_range_drops_cal_err_and_unchecked():
    records = {"tt": {"calibration": [case(2.45e9, 25.0, err=True), case(2.50e9, 25.0, check=None)]}}
    assert model_records.working_range(records) == []


def test_span_around_the_nominal_tone():
    frequencies = [2.43e9, 2.44e9, 2.445e9, 2.45e9, 2.455e9, 2.46e9, 2.50e9]
    assert model_records.span(frequencies) == (2.43e9, 2.46e9)
    assert model_records.span([2.44e9, 2.46e9]) is None


def test_failures_grouped_by_level():
    record = {"calibration": [case(2.35e9, 18.0, level=-8.0), case(2.35e9, 18.0, level=-6.0),
                              case(2.35e9, 25.0, level=-3.0), case(2.45e9, 25.0, level=-8.0)]}
    rows = model_records.failures({"tt": record})
    assert rows == [("tt", 2.35e9, [-8.0, -6.0], "3: 18.0 (18.0)")]


def test_report_needs_every_corner(tmp_path):
    for name in ("tt", "ss_cold", "ss_hot"):
        (tmp_path / name).mkdir()
        (tmp_path / name / "records.json").write_text(json.dumps({}))
    with pytest.raises(ModelError):
        model_records.report(tmp_path, tmp_path / "out.md", "make model-records", "2026-01-01", "abc1234")
    (tmp_path / "ff_hot").mkdir()
    (tmp_path / "ff_hot" / "records.json").write_text("{garbled")
    with pytest.raises(ModelError):
        model_records.report(tmp_path, tmp_path / "out.md", "make model-records", "2026-01-01", "abc1234")


def test_departure_level():
    model = [(0, 0.0), (20, 0.01), (30, 0.15), (36, 0.9)]
    core = [(0, 0.0), (20, 0.0), (30, 0.02), (36, 0.05), (40, 0.1)]
    assert model_records.departure(model, core) == 30
    assert model_records.departure(core, model) == 30
    assert model_records.departure(model, model) is None


def test_nominal_case_needed():
    record = {"calibration": [case(2.45e9, 25.0, level=-3.0), case(2.40e9, 25.0)]}
    with pytest.raises(ModelError):
        model_records.nominal_case(record)
    record["calibration"].append(case(2.45e9, 26.0))
    assert model_records.nominal_case(record)["core_worst"] == 26.0


def test_amplitude_known_levels():
    # 0 dBm is 0.316 V on 50 ohm, so twice that open-circuit
    assert model_records.amplitude(0.0) == pytest.approx(0.63246, abs=1e-5)
    assert model_records.amplitude(-6.0) == pytest.approx(0.31698, abs=1e-5)


def test_next_check_bisects_the_gap():
    checks = {-8.0: False, -5.0: True, -3.0: True}
    assert model_records.next_check(checks, [-6.2, -4.0]) == -6.5
    checks[-6.5] = False
    assert model_records.next_check(checks, [-6.2, -4.0]) == -5.75
    assert model_records.next_check({-6.3: False, -6.1: True}, [-6.2]) is None


def test_next_check_beyond_the_checked_levels():
    assert model_records.next_check({-8.0: True, -5.0: True}, [-9.3, -4.0]) == -10.0
    assert model_records.next_check({-8.0: False, -5.0: False}, [-4.2, -9.0]) == -4.0
    assert model_records.next_check({-8.0: True}, [-7.0, 0.0]) is None


def test_check_run_needs_level_and_table(tmp_path):
    with pytest.raises(ModelError):
        model_records.check_run(tmp_path)
    (tmp_path / "level").write_text("-6.5\n")
    with pytest.raises(ValueError):
        model_records.check_run(tmp_path)
    (tmp_path / "level").write_text("minus six\n")
    with pytest.raises(ModelError):
        model_records.check_run(tmp_path)


def test_lowest_level_and_range_from_a_level():
    calibration = [case(2.45e9, 25.0, level=0.0), case(2.45e9, 25.0, level=-3.0),
                   case(2.45e9, 25.0, level=-6.0, err=True), case(2.45e9, 25.0, level=-8.0),
                   case(2.50e9, 25.0, level=0.0), case(2.50e9, 19.0, level=-6.0)]
    records = {"tt": {"calibration": calibration}}
    # a poor case at -6 dBm ends the range even though -8 dBm is good
    assert model_records.lowest_level(records) == -3.0
    assert model_records.working_range(records, lowest=-3.0) == [2.45e9, 2.50e9]
    assert model_records.working_range(records) == []
    records["tt"]["calibration"][0] = case(2.45e9, 19.0, level=0.0)
    assert model_records.lowest_level(records) is None
