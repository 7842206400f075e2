import pytest

from arbmeas.logic_current import LogicCurrentError, estimate

CASES = __import__("pathlib").Path(__file__).parent / "cases"
LIB = CASES / "logic_tiny.lib"
NETLIST = CASES / "logic_tiny.v"


def test_known_answer():
    # leakage 10 nW; clock 0.05 pJ + 3 fF * 1.8^2 per cycle; nets n1 (2.5 fF,
    # 0.005 pJ at the table centre) and q (2 fF, 0.008 pJ) at 0.05 toggle pairs
    result = estimate(NETLIST, LIB, frequency=10e6, vdd=1.8, activity=0.1,
                      slew=0.1e-9, wire_cap=1e-15)
    assert result.leakage == pytest.approx(10e-9 / 1.8, rel=1e-6)
    assert result.clock == pytest.approx(0.5972e-6 / 1.8, rel=1e-6)
    assert result.rest == pytest.approx(13.79e-9 / 1.8, rel=1e-6)
    assert result.flops == 1 and result.cells == 2
    assert result.total == pytest.approx((10e-9 + 0.5972e-6 + 13.79e-9) / 1.8, rel=1e-6)


def test_scaling():
    base = estimate(NETLIST, LIB)
    busy = estimate(NETLIST, LIB, activity=0.2)
    fast = estimate(NETLIST, LIB, frequency=20e6)
    assert busy.rest == pytest.approx(2 * base.rest)
    assert busy.clock == pytest.approx(base.clock)
    assert fast.clock == pytest.approx(2 * base.clock)
    assert fast.leakage == pytest.approx(base.leakage)


def test_missing_inputs(tmp_path):
    with pytest.raises(LogicCurrentError):
        estimate(tmp_path / "none.v", LIB)
    with pytest.raises(LogicCurrentError):
        estimate(NETLIST, tmp_path / "none.lib")


def test_garbled_inputs(tmp_path):
    truncated = tmp_path / "cut.lib"
    text = LIB.read_text()
    truncated.write_text(text[:text.index('pin ("D")')])
    with pytest.raises(LogicCurrentError):
        estimate(NETLIST, truncated)

    empty = tmp_path / "empty.v"
    empty.write_text("module toggle (clk);\n  input clk;\nendmodule\n")
    with pytest.raises(LogicCurrentError):
        estimate(empty, LIB)

    unknown = tmp_path / "unknown.v"
    unknown.write_text(NETLIST.read_text().replace("tiny_inv", "tiny_nand"))
    with pytest.raises(LogicCurrentError):
        estimate(unknown, LIB)

    bad_pin = tmp_path / "pin.v"
    bad_pin.write_text(NETLIST.read_text().replace(".A(q)", ".B(q)"))
    with pytest.raises(LogicCurrentError):
        estimate(bad_pin, LIB)

    with pytest.raises(LogicCurrentError):
        estimate(NETLIST, NETLIST)
