import pytest

from arbmeas import logic
from arbmeas.logic import LogicError

CALIBRATION_LOG = """seed 20240a5b, 5212 cases planned
FAIL case 12 (model): wrong outcome; peak 3.1
     expected trim 3 cal_done, got trim 4 done 1 err 0
3000 model cases
cases {cases}
failures {failures}
"""

RESET_LOG = """reset checks 40, copies 4
reset_wrong {wrong}
reset_unknowns {unknowns}
"""


def write(path, text):
    path.write_text(text)
    return path


def test_known_answer(tmp_path, capsys):
    calibration = write(tmp_path / "calibration.log", CALIBRATION_LOG.format(cases=5212, failures=3))
    rtl = write(tmp_path / "rtl.log", RESET_LOG.format(wrong=0, unknowns=2))
    gate = write(tmp_path / "gate.log", RESET_LOG.format(wrong=1, unknowns=5))
    result = logic.figures(calibration, [("RTL", rtl), ("gate netlist", gate)])
    assert result == {"failures": 4, "reset_unknowns": 7}
    printed = [line for line in capsys.readouterr().out.splitlines() if " = " in line]
    assert printed == ["failures = 4", "reset_unknowns = 7"]


def test_clean_run(tmp_path):
    calibration = write(tmp_path / "calibration.log", CALIBRATION_LOG.format(cases=5212, failures=0))
    rtl = write(tmp_path / "rtl.log", RESET_LOG.format(wrong=0, unknowns=0))
    assert logic.figures(calibration, [("RTL", rtl)]) == {"failures": 0, "reset_unknowns": 0}


def test_run_that_ended_early_fails(tmp_path):
    calibration = write(tmp_path / "calibration.log", CALIBRATION_LOG.format(cases=5211, failures=0))
    with pytest.raises(LogicError):
        logic.calibration(calibration)
    calibration.write_text("seed 20240a5b, 5212 cases planned\n3000 model cases\n")
    with pytest.raises(LogicError):
        logic.calibration(calibration)


@pytest.mark.parametrize("text", [
    "",
    CALIBRATION_LOG.format(cases=5212, failures="x"),
    CALIBRATION_LOG.format(cases=5212, failures=0).replace("seed 20240a5b, 5212 cases planned\n", ""),
    CALIBRATION_LOG.format(cases=5212, failures=0) + "failures 0\n",
])
def test_garbled_calibration_log_fails(tmp_path, text):
    with pytest.raises(LogicError):
        logic.calibration(write(tmp_path / "calibration.log", text))


@pytest.mark.parametrize("text", [
    "",
    RESET_LOG.format(wrong=0, unknowns="").replace("reset_unknowns \n", ""),
    "reset_wrong 0\n",
    RESET_LOG.format(wrong=0, unknowns=0) + "reset_unknowns 0\n",
])
def test_garbled_reset_log_fails(tmp_path, text):
    with pytest.raises(LogicError):
        logic.reset(write(tmp_path / "reset.log", text))


def test_missing_files_fail(tmp_path):
    with pytest.raises(LogicError):
        logic.calibration(tmp_path / "none.log")
    with pytest.raises(LogicError):
        logic.reset(tmp_path / "none.log")
    calibration = write(tmp_path / "calibration.log", CALIBRATION_LOG.format(cases=5212, failures=0))
    with pytest.raises(LogicError):
        logic.figures(calibration, [])
