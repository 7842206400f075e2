import os
import subprocess
from pathlib import Path

import numpy as np
import pytest

from arbmeas.sparams import band_db, read_wrdata

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def section(tmp_path_factory):
    folder = tmp_path_factory.mktemp("qwave")
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    deck = (ROOT / "tests/cases/qwave_alone.sp").read_text()
    deck = deck.replace("PDK_ROOT", pdk).replace("IP_DIR", str(ROOT / "ip"))
    (folder / "deck.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    return read_wrdata(folder / "qwave_alone.dat")


def test_section_loss_is_one_over_q(section):
    # 20 log(1 + 1/12) = 0.695 dB. A plain line-loss estimate would give 0.36 dB.
    loss = -band_db(section, 2, 1, f_lo=2.45e9, f_hi=2.45e9)
    assert loss == pytest.approx(0.695, abs=0.05)


def test_section_is_a_quarter_wave(section):
    centre = np.argmin(np.abs(section.f - 2.45e9))
    assert np.degrees(np.angle(section.s[centre, 1, 0])) == pytest.approx(-90.0, abs=1.0)
    assert band_db(section, 1, 1, worst="max") < -20
