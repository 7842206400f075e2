"""Figures of the flow bench from the stock flow's route log and OpenSTA's reports."""

import argparse
import math
import re
import sys
from pathlib import Path

DRC_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
ANTENNA_PINS = re.compile(r"\[INFO ANT-0001\] Found (\d+) pin violations\.")
WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.M)


class FlowError(ValueError):
    pass


def read_text(path):
    path = Path(path)
    try:
        return path.read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error}") from error


def last_count(text, pattern, what):
    """The count of the last line of `pattern`, which is the state after every repair pass."""
    counts = pattern.findall(text)
    if not counts:
        raise FlowError(f"the route log has no count of {what}")
    return int(counts[-1])


def violations(route_log, drc_report):
    """(DRC, antenna nets, antenna pins) after detailed routing.

    The DRC report lists one 'violation type' entry a violation, and must agree
    with the router's own last count.
    """
    text = read_text(route_log)
    drc = last_count(text, DRC_COUNT, "routing violations")
    nets = last_count(text, ANTENNA_NETS, "antenna net violations")
    pins = last_count(text, ANTENNA_PINS, "antenna pin violations")
    listed = len(re.findall(r"violation type", read_text(drc_report), re.I))
    if listed != drc:
        raise FlowError(f"{drc_report} lists {listed} violations, the router counted {drc}")
    return drc, nets, pins


def worst_slacks(sta_log):
    """(setup, hold) worst slack in ns from report_worst_slack -max and -min."""
    found = {}
    for kind, value in WORST_SLACK.findall(read_text(sta_log)):
        if kind in found:
            raise FlowError(f"{sta_log} has more than one worst {kind} slack")
        try:
            found[kind] = float(value)
        except ValueError as error:
            raise FlowError(f"{sta_log}: worst {kind} slack {value!r}") from error
        if not math.isfinite(found[kind]):
            raise FlowError(f"{sta_log}: worst {kind} slack is not finite")
    for kind in ("max", "min"):
        if kind not in found:
            raise FlowError(f"{sta_log} has no worst {kind} slack")
    return found["max"], found["min"]


def figures(route_log, drc_report, corners):
    drc, nets, pins = violations(route_log, drc_report)
    print(f"routing violations {drc}, antenna violations {nets} nets and {pins} pins")
    setup = {}
    hold = {}
    for name, sta_log in corners:
        setup[name], hold[name] = worst_slacks(sta_log)
        print(f"{name} corner, 5% derate: worst setup slack {setup[name]:.4f} ns, "
              f"worst hold slack {hold[name]:.4f} ns")
    if not corners:
        raise FlowError("no timing corner given")
    result = {"violations": drc + nets + pins,
              "setup_slack_ns": min(setup.values()),
              "hold_slack_ns": min(hold.values())}
    for name, value in result.items():
        print(f"{name} = {value:g}" if name == "violations" else f"{name} = {value:.4f}")
    return result


def corner(text):
    name, _, path = text.partition("=")
    if not name or not path:
        raise argparse.ArgumentTypeError(f"{text!r} is not NAME=STA_LOG")
    return name, path


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--route-log", required=True)
    parser.add_argument("--drc-report", required=True)
    parser.add_argument("--corner", type=corner, action="append", default=[],
                        help="NAME=STA_LOG, once a corner")
    args = parser.parse_args(argv)
    return figures(args.route_log, args.drc_report, args.corner)


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
