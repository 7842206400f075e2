"""Directed cal_fsm test in Icarus."""

import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_cal_fsm_directed():
    result = subprocess.run(["bash", str(ROOT / "tests/logic/run.sh")],
                            capture_output=True, text=True, timeout=300)
    lines = [line for line in result.stdout.splitlines() if line.endswith(" failed")]
    assert result.returncode == 0, result.stdout + result.stderr
    assert lines and lines[-1].split()[2] == "0", result.stdout
