import numpy as np
import pytest

from arbmeas import spread
from arbmeas.spread import SpreadError, calibrate, predict, rejection_db
from arbmeas.sparams import WrdataError, read_wrdata

FREQUENCY = np.linspace(2.4e9, 2.5e9, 5)


def write_three_port(path, isolation_db, rejection_db_at_tone, loss_db):
    """S21 flat at -isolation, S31 at -loss, S32 at -rejection at 2.45 GHz and 6 dB weaker at the band edges."""
    s = np.full((len(FREQUENCY), 3, 3), 0.01, dtype=complex)
    s[:, 1, 0] = 10 ** (-isolation_db / 20) * np.exp(1j * 0.3)
    s[:, 2, 0] = 10 ** (-loss_db / 20) * np.exp(-1j * 1.1)
    offset = np.array([6.0, 3.0, 0.0, 3.0, 6.0])
    s[:, 2, 1] = 10 ** (-(rejection_db_at_tone + offset) / 20) * np.exp(1j * 2.0)
    s[:, 1, 2] = 10 ** (-10 / 20)
    names = [f"s_{i}_{j}" for i in range(1, 4) for j in range(1, 4)]
    lines = ["frequency " + " ".join(f"{name} {name}" for name in names)]
    for k, f in enumerate(FREQUENCY):
        values = [f"{f:.8e}"]
        for i in range(3):
            for j in range(3):
                values += [f"{s[k, i, j].real:.8e}", f"{s[k, i, j].imag:.8e}"]
        lines.append(" ".join(values))
    path.write_text("\n".join(lines) + "\n")


def write_case(folder, isolation, rejection, loss):
    folder.mkdir(parents=True)
    for code in range(8):
        write_three_port(folder / f"sparam_rx_code{code}.dat", isolation[code], rejection[code], loss[code])


def test_rejection_at_tone_reads_s32(tmp_path):
    path = tmp_path / "one.dat"
    write_three_port(path, 30.0, 24.0, 2.5)
    network = read_wrdata(path)
    assert rejection_db(network) == pytest.approx(24.0, abs=1e-6)
    assert rejection_db(network, 2.4e9) == pytest.approx(30.0, abs=1e-6)


def test_rejection_outside_sweep(tmp_path):
    path = tmp_path / "one.dat"
    write_three_port(path, 30.0, 24.0, 2.5)
    with pytest.raises(SpreadError):
        rejection_db(read_wrdata(path), 2.6e9)


@pytest.mark.parametrize("rejection, run, applied", [
    ([20, 23, 25, 26, 25, 23, 20, 18], (2, 4), 3),
    ([18, 20, 25, 27, 26, 23, 20, 18], (2, 4), 3),
    ([18, 20, 25, 26, 27, 23, 20, 18], (2, 4), 3),
    ([18, 23, 25, 27, 23, 20, 18, 17], (2, 3), 3),
    ([18, 23, 27, 25, 23, 20, 18, 17], (2, 3), 2),
    ([18, 23, 26, 26, 23, 20, 18, 17], (2, 3), 2),
])
def test_applied_code(rejection, run, applied):
    outcome = calibrate(rejection, 24.0)
    assert outcome["run"] == run
    assert outcome["applied"] == applied
    assert outcome["range_failure"] is None


def test_longest_run_and_lowest_on_tie():
    assert calibrate([18, 25, 18, 25, 25, 25, 18, 18], 24.0)["applied"] == 4
    assert calibrate([18, 26, 25, 18, 25, 26, 18, 18], 24.0)["applied"] == 1
    assert calibrate([18, 25, 26, 18, 26, 25, 18, 18], 24.0)["applied"] == 2


def test_trip_is_exceeded_not_met():
    assert calibrate([18, 24, 25, 24, 18, 18, 18, 18], 24.0)["run"] == (2, 2)


@pytest.mark.parametrize("rejection, failure", [
    ([25, 26, 24.5, 20, 18, 17, 16, 15], "run reaches code 0"),
    ([15, 16, 17, 18, 20, 24.5, 26, 25], "run reaches code 7"),
    ([25] * 8, "every code passes"),
    ([20] * 8, "no code passes"),
])
def test_range_failure(rejection, failure):
    assert calibrate(rejection, 24.0)["range_failure"] == failure


def test_wrong_code_count():
    with pytest.raises(SpreadError):
        calibrate([25, 26, 25], 24.0)


def test_prediction_from_files(tmp_path):
    isolation = [12, 15, 19, 23, 22, 18, 14, 11]
    rejection = [18, 21, 23.5, 26, 25, 23, 20, 17]
    loss = [3.4, 3.2, 3.0, 2.8, 2.7, 2.9, 3.1, 3.3]
    write_case(tmp_path / "tt", isolation, rejection, loss)
    case = spread.read_case(tmp_path / "tt")
    np.testing.assert_allclose(case["isolation"], isolation, atol=1e-6)
    np.testing.assert_allclose(case["rejection"], rejection, atol=1e-6)
    np.testing.assert_allclose(case["loss"], loss, atol=1e-6)

    prediction = predict(case)
    assert prediction["best"] == 3
    assert prediction["trips"][24.0]["applied"] == 3
    assert prediction["trips"][24.0]["loss"] == pytest.approx(2.8, abs=1e-6)
    assert prediction["trips"][22.5]["run"] == (2, 5)
    assert prediction["trips"][22.5]["applied"] == 3
    assert prediction["trips"][25.5]["run"] == (3, 3)
    assert spread.verdict(prediction) == "met"


def test_verdict_flags_loss_and_isolation(tmp_path):
    case = {"isolation": [12, 15, 19, 20.5, 22, 18, 14, 11],
            "rejection": [18, 21, 23.5, 26, 25, 23, 20, 17],
            "loss": [3.4, 3.2, 3.0, 3.1, 2.7, 2.9, 3.1, 3.3]}
    assert spread.verdict(predict(case)) == "isolation at 22.5 dB, isolation at 24 dB, isolation at 25.5 dB, loss"


def test_best_code_in_both_orders():
    assert spread.best_code([10, 20, 21, 10, 10, 10, 10, 10]) == 2
    assert spread.best_code([10, 21, 20, 10, 10, 10, 10, 10]) == 1


def test_missing_corner_run(tmp_path):
    config = tmp_path / "corners.toml"
    config.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\n')
    with pytest.raises(SpreadError):
        spread.collect([(str(config), str(tmp_path / "runs"))])


def test_garbled_run(tmp_path):
    write_case(tmp_path / "tt", [20] * 8, [24] * 8, [2.5] * 8)
    (tmp_path / "tt" / "sparam_rx_code5.dat").write_text("frequency s_1_1 s_1_1\n2.45e9 oops 0\n")
    with pytest.raises(WrdataError):
        spread.read_case(tmp_path / "tt")


def test_markdown_names_command_and_date(tmp_path):
    write_case(tmp_path / "runs" / "tt", [12, 15, 19, 23, 22, 18, 14, 11],
               [18, 21, 23.5, 26, 25, 23, 20, 17], [3.4, 3.2, 3.0, 2.8, 2.7, 2.9, 3.1, 3.3])
    config = tmp_path / "corners.toml"
    config.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\n')
    text = spread.markdown(spread.collect([(str(config), str(tmp_path / "runs"))]),
                           "Spread table", "make spread", "2026-12-23", "commit 0123abc")
    first = text.splitlines()[0]
    assert "Generated by make spread" in first and "2026-12-23" in first
    assert "commit 0123abc" in text
    assert "| tt | tt, res and cap nominal, 27 C, 1.8 V | 3 | 3.3 | 23.00 | 3 to 4 | 3 | 23.00 | 2.80 | met |" in text


def test_peak_between_codes():
    # symmetric about 3.25: parabola a(x - 3.25)^2 sampled at 2, 3, 4
    isolation = [0, 0, 20 - 1.5625, 20 - 0.0625, 20 - 0.5625, 0, 0, 0]
    assert spread.peak_code(isolation) == pytest.approx(3.25)
    assert spread.peak_code(isolation[::-1]) == pytest.approx(7 - 3.25)
    assert spread.peak_code([9, 8, 7, 6, 5, 4, 3, 2]) is None
    assert spread.peak_text([2, 3, 4, 5, 6, 7, 8, 9]) == "7 or more"
