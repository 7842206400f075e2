import math
from pathlib import Path

import numpy as np
import pytest

from arbmeas import convergence
from arbmeas.convergence import ConvergenceError

F = 2.45e9


def warped(step_ps):
    x = math.pi * F * step_ps * 1e-12
    return math.atan(x) / (math.pi * step_ps * 1e-12)


# step lines

def test_half_step_every_line():
    deck = "* deck\ntran 2p 10n 4n 2p\nwrdata a\ntran 2p 10n 4n 2p\n"
    assert convergence.half_step_deck(deck, "tran 2p 10n 4n 2p", "tran 1p 10n 4n 1p") == \
        "* deck\ntran 1p 10n 4n 1p\nwrdata a\ntran 1p 10n 4n 1p\n"


def test_half_step_missing_line_fails():
    with pytest.raises(ConvergenceError):
        convergence.half_step_deck("* deck\ntran 1n 5430n 0 40p\n", "tran 1n 5430n 0 80p", "tran 1n 5430n 0 40p")


def test_kept_steps_stand_in_the_decks():
    root = Path(__file__).resolve().parent.parent
    for bench, (kept, _) in convergence.HALF_STEP.items():
        lines = [line.strip() for line in (root / "benches" / f"{bench}.sp").read_text().splitlines()]
        assert kept in lines, bench


def test_seen_frequency():
    # 24 ps puts a 2.45 GHz tone at about 2.478 GHz, and a pre-warped source back at 2.45 GHz
    assert convergence.seen_frequency(24e-12) == pytest.approx(2.4783e9, rel=1e-4)
    assert convergence.seen_frequency(48e-12, warped(48)) == pytest.approx(F, rel=1e-9)
    assert convergence.seen_frequency(6e-12) < convergence.seen_frequency(12e-12)


# the ring's files

def write_ring(folder, rejection):
    """rejection maps (code, step, kind) to dB; kind 'ac' has step 0."""
    lines = []
    for code in convergence.CODES:
        gain = 10 ** (-rejection[(code, 0, "ac")] / 20) / 2
        (folder / f"ring_step_ac_code{code}.txt").write_text(
            f" frequency gain gain\n 2.45e9 {gain * math.cos(0.4):.9e} {gain * math.sin(0.4):.9e}\n")
        for step in convergence.STEPS_PS:
            lines.append(f"{code} {step} {warped(step):.6e}")
            for kind in ("tone", "warped"):
                frequency = F if kind == "tone" else warped(step)
                time = np.append(np.arange(0, 40e-9 - step * 0.5e-12, step * 1e-12), 40e-9)
                source = 0.632 * np.sin(2 * np.pi * frequency * time)
                rx = 0.632 * 10 ** (-rejection[(code, step, kind)] / 20) / 2 * np.sin(2 * np.pi * frequency * time + 1)
                with open(folder / f"ring_step_code{code}_{step}ps_{kind}.txt", "w") as handle:
                    handle.write("time v(rx) v(txs)\n")
                    for row in zip(time, rx, source):
                        handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    (folder / "ring_step_sources.txt").write_text("\n".join(lines) + "\n")


def ring_case(errors):
    rejection = {}
    for code in convergence.CODES:
        rejection[(code, 0, "ac")] = 24.0 + code
        for step in convergence.STEPS_PS:
            rejection[(code, step, "tone")] = 24.0 + code + errors.get((code, step), 0.0)
            rejection[(code, step, "warped")] = 24.5 + code
    return rejection


def test_ring_known_answer(tmp_path):
    write_ring(tmp_path, ring_case({(2, 24): 2.0, (4, 48): -3.0}))
    found = convergence.ring_rejection(tmp_path)
    assert found[(2, 0, "ac")] == pytest.approx(26.0, abs=1e-6)
    assert found[(2, 24, "tone")] == pytest.approx(28.0, abs=0.01)
    assert found[(4, 48, "tone")] == pytest.approx(25.0, abs=0.01)
    assert found[(4, 12, "warped")] == pytest.approx(28.5, abs=0.01)


# Against the pre-warped 6 ps run, 0.5 dB above the tone as given here, errors of +1 and -2 dB
# at 48 ps leave 0.5 and 2.5 dB, in either order of the codes.
@pytest.mark.parametrize("errors, worst", [({(2, 48): 1.0, (4, 48): -2.0}, 2.5), ({(2, 48): -2.0, (4, 48): 1.0}, 2.5)])
def test_ring_worst_both_orders(tmp_path, capsys, errors, worst):
    write_ring(tmp_path, ring_case(errors))
    convergence.ring(tmp_path)
    out = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    assert float(figures["error_48ps_db"]) == pytest.approx(worst, abs=0.02)
    assert float(figures["warped_error_48ps_db"]) == pytest.approx(0.0, abs=0.01)


def test_ring_source_not_prewarped_fails(tmp_path):
    write_ring(tmp_path, ring_case({}))
    path = tmp_path / "ring_step_sources.txt"
    path.write_text(path.read_text().replace(f"{warped(48):.6e}", "2.45e9"))
    with pytest.raises(ConvergenceError, match="pre-warped"):
        convergence.ring_rejection(tmp_path)


def test_ring_missing_or_garbled(tmp_path):
    with pytest.raises(ConvergenceError):
        convergence.ring_rejection(tmp_path)
    write_ring(tmp_path, ring_case({}))
    (tmp_path / "ring_step_ac_code4.txt").write_text(" frequency gain\n 2.45e9 0.1\n")
    with pytest.raises(ConvergenceError):
        convergence.ring_rejection(tmp_path)


# figures at both steps

def test_compare_figures_and_decisions(tmp_path):
    kept, half = tmp_path / "kept", tmp_path / "half"
    kept.mkdir()
    half.mkdir()
    (kept / "post.log").write_text("tone -3.0 dBm: decisions pffff, trip error -0.125 dB\n"
                                   "error_db = -0.1250\nerror_db = 0.1250\n")
    (half / "post.log").write_text("tone -3.0 dBm: decisions pffff, trip error -0.125 dB\n"
                                   "error_db = -0.1250\nerror_db = 0.3750\n")
    rows, same = convergence.compare(kept, half, "post.log")
    assert same
    assert rows == [("error_db", -0.125, -0.125), ("error_db#2", 0.125, 0.375)]
    (half / "post.log").write_text("tone -3.0 dBm: decisions pfffp, trip error -0.375 dB\n"
                                   "error_db = -0.3750\nerror_db = 0.1250\n")
    assert not convergence.compare(kept, half, "post.log")[1]


def test_compare_missing_or_unequal(tmp_path):
    (tmp_path / "post.log").write_text("comp20_db = 0.0041\n")
    with pytest.raises(ConvergenceError):
        convergence.compare(tmp_path, tmp_path / "none", "post.log")
    other = tmp_path / "other"
    other.mkdir()
    (other / "post.log").write_text("comp24_db = 0.0068\n")
    with pytest.raises(ConvergenceError):
        convergence.compare(tmp_path, other, "post.log")
    (other / "post.log").write_text("no figure here\n")
    with pytest.raises(ConvergenceError):
        convergence.compare(tmp_path, other, "post.log")


def test_timed(tmp_path):
    output = tmp_path / "cpu.txt"
    assert convergence.timed(output, ["python3", "-c", "sum(range(10**6))"]) == 0
    assert float(output.read_text()) >= 0
    failed = tmp_path / "failed.txt"
    assert convergence.timed(failed, ["false"]) != 0
    assert not failed.exists()
