import pytest

from arbmeas import logic, tone_check
from arbmeas.logic import LogicError

CALIBRATION_LOG = """seed 20240a5b, 5212 cases planned
cal_fsm lead 2 cap 5
cal_fsm check lead 1 cap 1
FAIL case 12 (model): wrong outcome; peak 3.1
     expected trim 3 cal_done, got trim 4 done 1 err 0
3000 model cases
yield tt: 10000 calibrations, 0 applied a code under 20 dB of band-worst isolation, 3 refused
yield tt_cold: 10000 calibrations, 6 applied a code under 20 dB of band-worst isolation, 2 refused
yield_low_isolation {worst}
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
    calibration = write(tmp_path / "calibration.log", CALIBRATION_LOG.format(cases=5212, failures=3, worst=6))
    rtl = write(tmp_path / "rtl.log", RESET_LOG.format(wrong=0, unknowns=2))
    gate = write(tmp_path / "gate.log", RESET_LOG.format(wrong=1, unknowns=5))
    result = logic.figures(calibration, [("RTL", rtl), ("gate netlist", gate)])
    # a check of one firing passes with no tone as often as the step is beaten, at the worst corner
    no_tone = max(tone_check.check_rates(1, 1, **inputs)[0] for inputs in tone_check.read_corners().values())
    assert result["failures"] == 4 and result["reset_unknowns"] == 7 and result["yield_low_isolation"] == 6
    assert result["check_no_tone_pass"] == pytest.approx(no_tone)
    printed = [line.split(" = ")[0] for line in capsys.readouterr().out.splitlines() if " = " in line]
    assert printed == ["check_no_tone_pass", "check_tone_refused", "failures", "reset_unknowns",
                       "yield_low_isolation"]


def test_clean_run(tmp_path):
    calibration = write(tmp_path / "calibration.log", CALIBRATION_LOG.format(cases=5212, failures=0, worst=6))
    rtl = write(tmp_path / "rtl.log", RESET_LOG.format(wrong=0, unknowns=0))
    result = logic.figures(calibration, [("RTL", rtl)])
    assert (result["failures"], result["reset_unknowns"]) == (0, 0)


@pytest.mark.parametrize("text", [
    CALIBRATION_LOG.format(cases=5212, failures=0, worst=0),
    CALIBRATION_LOG.format(cases=5212, failures=0, worst=6).replace("yield_low_isolation 6\n", ""),
    "\n".join(line for line in CALIBRATION_LOG.splitlines() if not line.startswith("yield ")).format(
        cases=5212, failures=0, worst=0),
])
def test_garbled_yield_fails(tmp_path, text):
    with pytest.raises(LogicError):
        logic.calibration_yield(write(tmp_path / "calibration.log", text))


def test_check_counts_come_from_the_log(tmp_path):
    calibration = write(tmp_path / "calibration.log", CALIBRATION_LOG.format(cases=5212, failures=0, worst=6))
    assert tone_check.rtl_counts(calibration) == (1, 1)
    calibration.write_text(CALIBRATION_LOG.replace("cal_fsm check lead 1 cap 1\n", ""))
    with pytest.raises(tone_check.CheckError):
        tone_check.rtl_counts(calibration)


def test_run_that_ended_early_fails(tmp_path):
    calibration = write(tmp_path / "calibration.log", CALIBRATION_LOG.format(cases=5211, failures=0, worst=0))
    with pytest.raises(LogicError):
        logic.calibration(calibration)
    calibration.write_text("seed 20240a5b, 5212 cases planned\n3000 model cases\n")
    with pytest.raises(LogicError):
        logic.calibration(calibration)


@pytest.mark.parametrize("text", [
    "",
    CALIBRATION_LOG.format(cases=5212, failures="x", worst=0),
    CALIBRATION_LOG.format(cases=5212, failures=0, worst=0).replace("seed 20240a5b, 5212 cases planned\n", ""),
    CALIBRATION_LOG.format(cases=5212, failures=0, worst=0) + "failures 0\n",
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
    calibration = write(tmp_path / "calibration.log", CALIBRATION_LOG.format(cases=5212, failures=0, worst=6))
    with pytest.raises(LogicError):
        logic.figures(calibration, [])
