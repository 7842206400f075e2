import pytest

from arbmeas import flow
from arbmeas.flow import FlowError

# the lines of a route log that the figures come from, as OpenROAD prints them
ROUTE_LOG = """[INFO DRT-0199]   Number of violations = 243.
    Completing 100% with 8 violations.
[INFO DRT-0199]   Number of violations = 8.
[INFO DRT-0199]   Number of violations = {drc}.
[INFO GRT-0012] Found 0 antenna violations.
[INFO ANT-0002] Found 2 net violations.
[INFO ANT-0001] Found 3 pin violations.
[INFO ANT-0002] Found {nets} net violations.
[INFO ANT-0001] Found {pins} pin violations.
"""

DRC_ENTRY = """  violation type: Short
    srcs: net1 net2
    bbox = ( 1.2, 3.4 ) - ( 1.3, 3.5 ) on Layer met1
"""


def sta_log(setup, hold):
    return (f"Startpoint: kept[0]\nslack (MET)\nworst slack max {setup}\n"
            f"worst slack min {hold}\n")


def write(path, text):
    path.write_text(text)
    return path


def test_known_answer(tmp_path, capsys):
    route = write(tmp_path / "route.log", ROUTE_LOG.format(drc=0, nets=0, pins=0))
    drc = write(tmp_path / "drc.rpt", "")
    slow = write(tmp_path / "slow.log", sta_log("77.2721", "1.6350"))
    fast = write(tmp_path / "fast.log", sta_log("78.7468", "0.2260"))
    result = flow.figures(route, drc, [("slow", slow), ("fast", fast)])
    assert result == {"violations": 0, "setup_slack_ns": 77.2721, "hold_slack_ns": 0.2260}
    printed = [line for line in capsys.readouterr().out.splitlines() if " = " in line]
    assert printed == ["violations = 0", "setup_slack_ns = 77.2721", "hold_slack_ns = 0.2260"]


def test_counts_the_last_pass(tmp_path):
    route = write(tmp_path / "route.log", ROUTE_LOG.format(drc=2, nets=1, pins=4))
    drc = write(tmp_path / "drc.rpt", DRC_ENTRY * 2)
    assert flow.violations(route, drc) == (2, 1, 4)
    slow = write(tmp_path / "slow.log", sta_log("1.0", "1.0"))
    assert flow.figures(route, drc, [("slow", slow)])["violations"] == 7


@pytest.mark.parametrize("first, second", [(("5.0", "-0.1"), ("-2.5", "0.3")),
                                           (("-2.5", "0.3"), ("5.0", "-0.1"))])
def test_worst_of_both_corners(tmp_path, first, second):
    route = write(tmp_path / "route.log", ROUTE_LOG.format(drc=0, nets=0, pins=0))
    drc = write(tmp_path / "drc.rpt", "")
    one = write(tmp_path / "one.log", sta_log(*first))
    two = write(tmp_path / "two.log", sta_log(*second))
    result = flow.figures(route, drc, [("slow", one), ("fast", two)])
    assert result["setup_slack_ns"] == -2.5
    assert result["hold_slack_ns"] == -0.1


def test_report_must_agree_with_router(tmp_path):
    route = write(tmp_path / "route.log", ROUTE_LOG.format(drc=0, nets=0, pins=0))
    drc = write(tmp_path / "drc.rpt", DRC_ENTRY)
    with pytest.raises(FlowError):
        flow.violations(route, drc)


@pytest.mark.parametrize("drop", ["DRT-0199", "ANT-0002", "ANT-0001"])
def test_missing_count_fails(tmp_path, drop):
    text = "\n".join(line for line in ROUTE_LOG.format(drc=0, nets=0, pins=0).splitlines()
                     if drop not in line)
    route = write(tmp_path / "route.log", text)
    drc = write(tmp_path / "drc.rpt", "")
    with pytest.raises(FlowError):
        flow.violations(route, drc)


@pytest.mark.parametrize("text", [
    "worst slack max 1.0\n",
    "worst slack min 1.0\n",
    "worst slack max 1.0\nworst slack min abc\n",
    "worst slack max 1.0\nworst slack min nan\n",
    "worst slack max 1.0\nworst slack max 2.0\nworst slack min 1.0\n",
    "",
])
def test_garbled_sta_log_fails(tmp_path, text):
    with pytest.raises(FlowError):
        flow.worst_slacks(write(tmp_path / "sta.log", text))


def test_missing_files_fail(tmp_path):
    with pytest.raises(FlowError):
        flow.worst_slacks(tmp_path / "none.log")
    with pytest.raises(FlowError):
        flow.violations(tmp_path / "none.log", tmp_path / "none.rpt")
    route = write(tmp_path / "route.log", ROUTE_LOG.format(drc=0, nets=0, pins=0))
    with pytest.raises(FlowError):
        flow.figures(route, write(tmp_path / "drc.rpt", ""), [])
