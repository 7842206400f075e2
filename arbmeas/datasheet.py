"""Results block of doc/datasheet.md, written from a signoff report folder."""

import argparse
import csv
import json
import math
import os
import re
import sys
import tomllib
from collections import defaultdict

BEGIN = "<!-- results begin -->"
END = "<!-- results end -->"

# Which netlist a figure is simulated on. sw_core is the only drawn cell, and the RF benches and top
# hold its extracted netlist. threshold and no_tone hold the calibration blocks alone.
VIEWS = {
    "sparam_tx": "extracted core",
    "sparam_rx": "extracted core",
    "compression": "extracted core",
    "switching": "extracted core",
    "top": "extracted core",
    "core": "extracted core",
    "threshold": "schematic",
    "no_tone": "schematic",
    "model": "model",
    "logic.failures": "model",
    "logic.reset_unknowns": "RTL and gate netlist",
    "logic.yield_low_isolation": "RTL against a model of the analog",
    "logic.check_no_tone_pass": "closed form",
    "logic.check_tone_refused": "closed form",
    "flow": "routed logic",
}

STATUS = re.compile(r"^(met|missed|measured|not measured)(?: on the [a-z ]+?)?( \(stretch\))?$")
WHERE = re.compile(r"^(\S+)(?: sample (\d+))?$")


class DatasheetError(ValueError):
    pass


# configuration

def load_config(path):
    """Corners and rows of a configuration, its includes first, as signoff adds them up."""
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"cannot read {path}: {error}") from error
    corners, rows = [], []
    included = data.get("include", [])
    for child in [included] if isinstance(included, str) else included:
        child_corners, child_rows = load_config(child)
        corners += child_corners
        rows += child_rows
    corners += [corner["name"] for corner in data.get("corner", [])]
    rows += data.get("spec", [])
    return corners, rows


def view_of(figure):
    bench = figure.split(".")[0]
    # a bench named model_something runs the model too
    for key in (figure, bench, "model" if bench.startswith("model_") else None):
        if key in VIEWS:
            return VIEWS[key]
    raise DatasheetError(f"no view is known for the figure {figure}")


# report files

def read_values(path):
    """{row: {corner: [(sample, value)]}} and each row's unit, from a spec/values.csv."""
    values = defaultdict(lambda: defaultdict(list))
    units = {}
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
                raise DatasheetError(f"{path}: header is not row, where, value, unit")
            for line, record in enumerate(reader, start=2):
                match = WHERE.match(record["where"] or "")
                try:
                    value = float(record["value"])
                except (TypeError, ValueError):
                    value = math.nan
                if not record["row"] or not match or not math.isfinite(value):
                    raise DatasheetError(f"{path} line {line}: cannot read {record}")
                corner, sample = match.groups()
                values[record["row"]][corner].append((sample, value))
                units[record["row"]] = record["unit"]
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}") from error
    return values, units


def read_table(path):
    """(row text, limit, unit, status) of every line of a spec/table.md."""
    try:
        with open(path) as handle:
            lines = [line.rstrip("\n") for line in handle if line.strip()]
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}") from error
    if len(lines) < 2 or not lines[0].startswith("| Row | Limit |"):
        raise DatasheetError(f"{path}: no results table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    result = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise DatasheetError(f"{path}: a line does not have {len(header)} cells: {line}")
        entry = dict(zip(header, cells))
        match = STATUS.match(entry["Status"])
        if not match:
            raise DatasheetError(f"{path}: unknown status {entry['Status']!r}")
        status = {"measured": "printed"}.get(match.group(1), match.group(1))
        result.append((entry["Row"], entry["Limit"], entry["Unit"], status + (match.group(2) or "")))
    return result


def match_rows(rows, table, path):
    """Pair the configuration's rows with the table's lines, which signoff writes in the same order."""
    if len(rows) != len(table):
        raise DatasheetError(f"{path} has {len(table)} rows, the configuration {len(rows)}")
    for row, (text, _, _, _) in zip(rows, table):
        if row.get("about", row["name"]) != text:
            raise DatasheetError(f"{path}: row {row['name']} reads {text!r}")
    return list(zip(rows, table))


# formatting

def number(value):
    """Four significant digits, keeping trailing zeros above 1 (41.80, 0.0041)."""
    if value == 0:
        return "0"
    if not 1e-4 <= abs(value) < 1e5:
        return f"{value:.3e}"
    text = f"{value:#.4g}" if abs(value) >= 1 else f"{value:.4g}"
    return text.rstrip(".")


def cell(entries):
    """One corner's figures: a single value, a range of several, or counts of a 0/1 figure."""
    if not entries:
        return ""
    values = [value for _, value in entries]
    samples = {sample for sample, _ in entries if sample is not None}
    if len(values) == 1:
        return number(values[0])
    if samples and all(value in (0.0, 1.0) for value in values):
        ones = sum(1 for value in values if value == 1.0)
        return f"{ones} of {len(values)} at 1"
    text = f"{number(min(values))} to {number(max(values))}"
    return f"{text} ({len(samples)} samples)" if samples else text


def escape(text):
    return text.replace("|", "\\|")


def results_table(rows, table, values, units, corners, path):
    lines = [
        "| Row | Parameter | Limit | Unit | View | " + " | ".join(corners) + " | Status |",
        "|---" * (6 + len(corners)) + "|",
    ]
    for row, (text, limit, unit, status) in match_rows(rows, table, path):
        name = row["name"]
        # rows with samples run at the typical corner unless they name their corners
        judged = row.get("corners", corners[:1] if row.get("samples") else corners)
        figures = values.get(name, {})
        stray = set(figures) - set(corners)
        if stray:
            raise DatasheetError(f"{name} has figures at {sorted(stray)}, outside the corners {corners}")
        cells = []
        for corner in corners:
            if corner not in judged:
                cells.append("")
            elif figures.get(corner):
                cells.append(cell(figures[corner]))
            else:
                cells.append("not measured")
        if not figures:
            status = "not measured" + (" (stretch)" if row.get("stretch") else "")
        unit = unit or units.get(name, "")
        lines.append(f"| {name} | {escape(text)} | {limit} | {unit} | {view_of(row['figure'])} | "
                     + " | ".join(cells) + f" | {status} |")
    return lines


CALIBRATION_LINES = {
    "check": re.compile(r"^tone check (passes|fails)"),
    "run": re.compile(r"^passing run from code (\d) to (\d)(?:, centre \d|, middle codes (\d) and (\d); code \d leaks (less|more))"),
    "applied": re.compile(r"^logic applied code (\d) with (cal_done|cal_err)$"),
    "time": re.compile(r"^calibration lasts ([\d.]+) us; analog supply current from the transient ([\d.]+) uA; "
                       r"logic current of the synthesized netlist from report_power .*? ([\d.]+) uA"),
    "isolation": re.compile(r"^iso_db = ([-\d.]+)$"),
}


def read_calibration(path):
    """What one top run printed about its calibration, or None when the run is not in the report."""
    if not os.path.exists(path):
        return None
    try:
        with open(path) as handle:
            lines = [line.strip() for line in handle]
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}") from error
    found = {}
    for line in lines:
        for key, pattern in CALIBRATION_LINES.items():
            match = pattern.match(line)
            if match and key not in found:
                found[key] = match.groups()
    for key in ("check", "applied", "time"):
        if key not in found:
            raise DatasheetError(f"{path}: no line of the calibration's {key}")
    return found


def calibration_table(spec, corners):
    lines = [
        "| Corner | Tone check | Passing codes | Applied code | Outcome | Duration (us) "
        "| Analog current (uA) | Logic current (uA) | Isolation at the applied code (dB) |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for corner in corners:
        found = read_calibration(os.path.join(spec, "top", corner, "command.log"))
        if found is None:
            lines.append(f"| {corner} | not measured |  |  |  |  |  |  |  |")
            continue
        check = "passed" if found["check"][0] == "passes" else "failed"
        run = found.get("run")
        if run is None:
            codes = "none kept"
        else:
            codes = f"{run[0]} to {run[1]}"
            if run[2] is not None:
                codes += f", {run[3]} leaked {run[4]} than {run[2]}"
        code, outcome = found["applied"]
        duration, analog, logic = found["time"]
        isolation = found.get("isolation", ("not measured",))[0]
        lines.append(f"| {corner} | {check} | {codes} | {code} | {outcome} | {duration} | {analog} | {logic} "
                     f"| {number(float(isolation)) if isolation != 'not measured' else isolation} |")
    return lines


def check_items(report, check):
    """'status (text)' of each item of one check in a report.json."""
    entry = report.get("checks", {}).get(check)
    if not entry or not entry.get("items"):
        return f"{check} not run"
    return "; ".join(f"{item['status']} ({item['text']})" for item in entry["items"])


def block(report_root, config, core_config, run, command):
    corners, rows = load_config(config)
    name = os.path.splitext(os.path.basename(config))[0]
    spec = os.path.join(report_root, name, "spec")
    values, units = read_values(os.path.join(spec, "values.csv"))
    table = read_table(os.path.join(spec, "table.md"))

    core_corners, core_rows = load_config(core_config)
    core_name = os.path.splitext(os.path.basename(core_config))[0]
    core_spec = os.path.join(report_root, core_name, "spec")
    core_values, core_units = read_values(os.path.join(core_spec, "values.csv"))
    core_table = read_table(os.path.join(core_spec, "table.md"))
    core_report_path = os.path.join(report_root, core_name, "report.json")
    try:
        with open(core_report_path) as handle:
            core_report = json.load(handle)
    except (OSError, json.JSONDecodeError) as error:
        raise DatasheetError(f"cannot read {core_report_path}: {error}") from error
    if "verdict" not in core_report:
        raise DatasheetError(f"{core_report_path} holds no verdict")

    lines = [
        BEGIN,
        "<!-- Written by `make datasheet-table` (python3 -m arbmeas.datasheet). Rerun it rather than editing. -->",
        "",
        f"Run: `{command}` at commit {run}, read from the signoff reports of {config} and {core_config}.",
        "",
    ]
    lines += results_table(rows, table, values, units, corners, os.path.join(spec, "table.md"))
    lines += [
        "",
        "Calibration of the top bench at each corner (0 dBm tone at 2.45 GHz, nominal draw):",
        "",
    ]
    lines += calibration_table(spec, corners)
    lines += [
        "",
        f"The drawn core's own configuration ({core_config}) is judged at {', '.join(core_corners)} "
        f"and ended SIGNOFF {core_report['verdict']}. DRC: {check_items(core_report, 'drc')}. "
        f"LVS: {check_items(core_report, 'lvs')}.",
        "",
    ]
    lines += results_table(core_rows, core_table, core_values, core_units, core_corners,
                           os.path.join(core_spec, "table.md"))
    lines.append(END)
    return "\n".join(lines) + "\n"


def replace_block(text, new_block):
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise DatasheetError("the datasheet must hold one results begin marker and one end marker after it")
    head = text[:text.index(BEGIN)]
    tail = text[text.index(END) + len(END):]
    return head + new_block.rstrip("\n") + tail


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m arbmeas.datasheet")
    parser.add_argument("report", help="signoff's build folder, holding NAME/spec/values.csv and table.md")
    parser.add_argument("--run", required=True, help="commit and date of the run, e.g. '7380cab 2026-12-23'")
    parser.add_argument("--command", default="bash .ci/run")
    parser.add_argument("--config", default="signoff/arbringswitch.toml")
    parser.add_argument("--core-config", default="signoff/sw_core.toml")
    parser.add_argument("--datasheet", default="doc/datasheet.md")
    args = parser.parse_args(argv)

    words = args.run.split()
    if len(words) != 2 or not re.fullmatch(r"[0-9a-f]{7,40}", words[0]) \
            or not re.fullmatch(r"\d{4}-\d{2}-\d{2}", words[1]):
        raise DatasheetError(f"--run must be a commit and a date, not {args.run!r}")
    run = f"{words[0]} on {words[1]}"

    new_block = block(args.report, args.config, args.core_config, run, args.command)
    with open(args.datasheet) as handle:
        text = handle.read()
    with open(args.datasheet, "w") as handle:
        handle.write(replace_block(text, new_block))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except DatasheetError as error:
        sys.exit(f"datasheet: {error}")
