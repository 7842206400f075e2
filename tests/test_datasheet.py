import pytest

from arbmeas import datasheet
from arbmeas.datasheet import DatasheetError

LIMITS = """
kind = "models"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.62
temp = 85

[[spec]]
name = "tx_il"
figure = "sparam_tx.il_db"
max = 2.5
unit = "dB"
about = "transmit loss"

[[spec]]
name = "cal_threshold"
figure = "threshold.error_db"
min = -1.5
max = 1.5
samples = 3
unit = "dB"
about = "trip error"

[[spec]]
name = "cal_current"
figure = "top.cal_idd_ua"
max = 100
unit = "uA"
corners = ["tt"]
about = "calibration current"

[[spec]]
name = "model_agreement"
figure = "model.iso_error_db"
max = 2.0
unit = "dB"
about = "model agreement"
"""

PROJECT = """
include = "{limits}"

[[spec]]
name = "no_tone"
figure = "no_tone.check_fail"
min = 1
samples = 2
corners = ["tt", "ss_hot"]
about = "no-tone check"
"""

VALUES = """row,where,value,unit,netlist
tx_il,tt,1.809,dB,schematic
tx_il,ss_hot,2.0,dB,schematic
cal_threshold,tt sample 1,-0.625,dB,schematic
cal_threshold,tt sample 1,2.125,dB,schematic
cal_threshold,tt sample 2,0.25,dB,schematic
cal_threshold,tt sample 3,-1.375,dB,schematic
cal_current,tt,62.9007,uA,schematic
no_tone,tt sample 1,1.0,,schematic
no_tone,tt sample 2,1.0,,schematic
no_tone,ss_hot sample 1,0.0,,schematic
no_tone,ss_hot sample 2,1.0,,schematic
"""

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| transmit loss | at most 2.5 | 2 | dB | ss_hot | 1.809 | 2 | met on the schematic |
| trip error | at least -1.5, at most 1.5 | 2.125 | dB | tt sample 1 | -1.375 | 2.125 | missed on the schematic |
| calibration current | at most 100 | 62.9 | uA | tt | 62.9 | 62.9 | met on the schematic |
| model agreement | at most 2 |  | dB |  |  |  | not measured |
| no-tone check | at least 1 | 0 |  | ss_hot sample 1 | 0 | 1 | missed on the schematic |
"""

CORE = """
kind = "analog"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.98
temp = -25

[[spec]]
name = "ring"
figure = "core.ring_ohm"
max = 1.5
unit = "ohm"
about = "ring resistance"
"""

CORE_VALUES = """row,where,value,unit,netlist
ring,tt,1.0466744023,ohm,layout
ring,ff_cold,0.6227902256,ohm,layout
"""

CORE_TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| ring resistance | at most 1.5 | 1.0467 | ohm | tt | 0.62279 | 1.0467 | met |
"""

CORE_REPORT = """{"verdict": "PASS", "checks": {
 "drc": {"items": [{"name": "sw_core", "status": "pass", "text": "no violation"}]},
 "lvs": {"items": [{"name": "sw_core", "status": "pass", "text": "223 devices and 9 ports match"}]}}}
"""

TOP_LOG = """tone check passes
code 0 fails
passing run from code 1 to 2, middle codes 1 and 2; code 2 leaks less, so 2 is kept
logic applied code 2 with cal_done
calibration lasts 5.00 us; analog supply current from the transient 37.24 uA; logic current of the synthesized netlist from report_power over the replayed calibration at the tt Liberty and 1.8 V 14.94 uA
iso_db = 25.5302
"""


def make_report(tmp_path, values=VALUES, table=TABLE):
    limits = tmp_path / "ip.limits.toml"
    limits.write_text(LIMITS)
    config = tmp_path / "ip.toml"
    config.write_text(PROJECT.format(limits=limits))
    core = tmp_path / "core.toml"
    core.write_text(CORE)

    report = tmp_path / "report"
    (report / "ip" / "spec" / "top" / "ss_hot").mkdir(parents=True)
    (report / "ip" / "spec" / "values.csv").write_text(values)
    (report / "ip" / "spec" / "table.md").write_text(table)
    (report / "ip" / "spec" / "top" / "ss_hot" / "command.log").write_text(TOP_LOG)
    (report / "core" / "spec").mkdir(parents=True)
    (report / "core" / "spec" / "values.csv").write_text(CORE_VALUES)
    (report / "core" / "spec" / "table.md").write_text(CORE_TABLE)
    (report / "core" / "report.json").write_text(CORE_REPORT)
    return str(report), str(config), str(core)


def rows_of(text):
    return {line.split(" | ")[0].strip("| "): line for line in text.splitlines() if line.startswith("| ")}


def test_known_table(tmp_path):
    report, config, core = make_report(tmp_path)
    text = datasheet.block(report, config, core, "abc1234 on 2026-12-23", "bash .ci/run")
    rows = rows_of(text)
    assert text.count("Run: `bash .ci/run` at commit abc1234 on 2026-12-23, read from") == 1
    assert rows["tx_il"] == "| tx_il | transmit loss | at most 2.5 | dB | extracted core | 1.809 | 2.000 | met |"
    # samples at the typical corner only, the range over every value
    assert rows["cal_threshold"] == ("| cal_threshold | trip error | at least -1.5, at most 1.5 | dB | schematic "
                                     "| -1.375 to 2.125 (3 samples) |  | missed |")
    assert rows["cal_current"] == "| cal_current | calibration current | at most 100 | uA | extracted core | 62.90 |  | met |"
    assert rows["model_agreement"].endswith("| model | not measured | not measured | not measured |")
    assert rows["no_tone"].endswith("| schematic | 2 of 2 at 1 | 1 of 2 at 1 | missed |")
    assert rows["ring"] == "| ring | ring resistance | at most 1.5 | ohm | extracted core | 1.047 | 0.6228 | met |"
    assert "| tt | not measured |" in text
    assert "| ss_hot | passed | 1 to 2, 2 leaked less than 1 | 2 | cal_done | 5.00 | 37.24 | 14.94 | 25.53 |" in text
    assert "SIGNOFF PASS. DRC: pass (no violation). LVS: pass (223 devices and 9 ports match)." in text


def test_block_replaced_between_markers(tmp_path):
    report, config, core = make_report(tmp_path)
    page = tmp_path / "datasheet.md"
    page.write_text(f"intro\n{datasheet.BEGIN}\nstale figures\n{datasheet.END}\nafter\n")
    datasheet.main([report, "--run", "abc1234 2026-12-23", "--config", config, "--core-config", core,
                    "--datasheet", str(page)])
    text = page.read_text()
    assert text.startswith("intro\n")
    assert text.endswith(f"{datasheet.END}\nafter\n")
    assert "stale figures" not in text
    assert "| tx_il |" in text


def test_missing_marker_fails(tmp_path):
    with pytest.raises(DatasheetError):
        datasheet.replace_block("no markers here\n", "block")


def test_missing_values_fails(tmp_path):
    report, config, core = make_report(tmp_path)
    (tmp_path / "report" / "ip" / "spec" / "values.csv").unlink()
    with pytest.raises(DatasheetError):
        datasheet.block(report, config, core, "abc1234 on 2026-12-23", "bash .ci/run")


@pytest.mark.parametrize("values", [
    VALUES.replace("1.809", "one point eight"),
    VALUES.replace("row,where,value", "name,corner,figure"),
    VALUES + "tx_il,,1.0,dB,schematic\n",
])
def test_garbled_values_fail(tmp_path, values):
    report, config, core = make_report(tmp_path, values=values)
    with pytest.raises(DatasheetError):
        datasheet.block(report, config, core, "abc1234 on 2026-12-23", "bash .ci/run")


@pytest.mark.parametrize("table", [
    TABLE.replace("| transmit loss |", "| receive loss |"),
    TABLE.replace("met on the schematic", "fine"),
    "\n".join(TABLE.splitlines()[:-1]),
    "nothing\n",
])
def test_garbled_table_fails(tmp_path, table):
    report, config, core = make_report(tmp_path, table=table)
    with pytest.raises(DatasheetError):
        datasheet.block(report, config, core, "abc1234 on 2026-12-23", "bash .ci/run")


def test_figure_outside_the_corners_fails(tmp_path):
    report, config, core = make_report(tmp_path, values=VALUES + "tx_il,ff_hot,1.9,dB,schematic\n")
    with pytest.raises(DatasheetError):
        datasheet.block(report, config, core, "abc1234 on 2026-12-23", "bash .ci/run")


def test_run_must_name_commit_and_date(tmp_path):
    report, config, core = make_report(tmp_path)
    with pytest.raises(DatasheetError):
        datasheet.main([report, "--run", "today", "--config", config, "--core-config", core])


@pytest.mark.parametrize("value, text", [(41.7966, "41.80"), (0.0041, "0.0041"), (-2.2754, "-2.275"),
                                         (0.6227902256, "0.6228"), (1.0, "1.000")])
def test_number(value, text):
    assert datasheet.number(value) == text


def test_unequal_samples_in_both_orders():
    forward = datasheet.cell([("1", 0.5), ("2", -1.0)])
    backward = datasheet.cell([("2", -1.0), ("1", 0.5)])
    assert forward == backward == "-1.000 to 0.5 (2 samples)"


@pytest.mark.parametrize("figure, view", [("top.iso_db", "extracted core"), ("threshold.error_db", "schematic"),
                                          ("model_records.p1db_dbm", "model"), ("logic.reset_unknowns", "RTL and gate netlist"),
                                          ("flow.setup_slack_ns", "routed logic")])
def test_views(figure, view):
    assert datasheet.view_of(figure) == view


def test_unknown_bench_fails():
    with pytest.raises(DatasheetError):
        datasheet.view_of("newbench.value")
