"""Figures of the logic bench from the Icarus logs of the calibration bench and the reset tests."""

import argparse
import re
import sys
from pathlib import Path

from arbmeas import tone_check


class LogicError(ValueError):
    pass


def count(text, name, source):
    """The number on the one line 'NAME N' of a log."""
    found = re.findall(rf"^{name} (\d+)\s*$", text, re.M)
    if len(found) != 1:
        raise LogicError(f"{source} should hold one '{name} N' line, not {len(found)}")
    return int(found[0])


def read_log(path):
    path = Path(path)
    try:
        return path.read_text()
    except OSError as error:
        raise LogicError(f"cannot read {path}: {error}") from error


def calibration(path):
    """(failures, cases) of the calibration bench; fewer cases than planned fail."""
    text = read_log(path)
    planned = re.findall(r"^seed \S+, (\d+) cases planned\s*$", text, re.M)
    if len(planned) != 1:
        raise LogicError(f"{path} does not give the planned number of cases")
    failures = count(text, "failures", path)
    cases = count(text, "cases", path)
    if cases != int(planned[0]):
        raise LogicError(f"{path}: {cases} of {planned[0]} cases ran")
    return failures, cases


def calibration_yield(path):
    """Calibrations under noise that applied a code under 20 dB, at the worst corner of the table."""
    text = read_log(path)
    corners = re.findall(r"^yield (\w+): (\d+) calibrations, (\d+) applied a code under", text, re.M)
    if not corners:
        raise LogicError(f"{path} gives no corner of the yield")
    worst = count(text, "yield_low_isolation", path)
    if worst != max(int(low) for _, _, low in corners):
        raise LogicError(f"{path}: yield_low_isolation {worst} is not the worst corner's count")
    for line in re.findall(r"^yield \w+: .*$", text, re.M):
        print(line)
    return worst, len(corners)


def reset(path):
    """(unknown output bits, outputs away from their reset values) of one reset test."""
    text = read_log(path)
    return count(text, "reset_unknowns", path), count(text, "reset_wrong", path)


def figures(calibration_log, reset_logs):
    failures, cases = calibration(calibration_log)
    print(f"calibration bench: {cases} cases, {failures} failed")
    low_isolation, corners = calibration_yield(calibration_log)
    print(f"yield under noise over {corners} corners and crossings: at most {low_isolation} calibrations "
          f"a corner applied a code under 20 dB")
    try:
        lead, cap = tone_check.rtl_counts(calibration_log)
        no_tone, refused = tone_check.report(lead, cap)
    except tone_check.CheckError as error:
        raise LogicError(str(error)) from error
    unknowns = 0
    for name, path in reset_logs:
        unknown, wrong = reset(path)
        print(f"reset test on the {name}: {unknown} unknown output bits, "
              f"{wrong} outputs away from their reset values")
        unknowns += unknown
        failures += wrong
    if not reset_logs:
        raise LogicError("no reset test given")
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    print(f"yield_low_isolation = {low_isolation}")
    return {"failures": failures, "reset_unknowns": unknowns, "yield_low_isolation": low_isolation,
            "check_no_tone_pass": no_tone, "check_tone_refused": refused}


def named_log(text):
    name, _, path = text.partition("=")
    if not name or not path:
        raise argparse.ArgumentTypeError(f"{text!r} is not NAME=LOG")
    return name, path


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--calibration", required=True)
    parser.add_argument("--reset", type=named_log, action="append", default=[],
                        help="NAME=LOG, once a netlist")
    args = parser.parse_args(argv)
    return figures(args.calibration, args.reset)


if __name__ == "__main__":
    try:
        main()
    except LogicError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
