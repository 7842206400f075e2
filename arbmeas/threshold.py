"""Decisions of the threshold and no-tone benches, read from the waveforms that their decks write."""

import argparse
import os
import sys
from itertools import groupby
from pathlib import Path

import numpy as np

from arbmeas.top import TopError, column, read_table, rising_edges

# The latch has resolved 25 ns after the clock rises, and the bench moves no level
# before 30 ns.
READ_DELAY_S = 25e-9

# firings of the threshold bench, in order
THRESHOLD_PLAN = (
    ["flush", "check"]
    + ["search"] * 5
    + ["above", "after_above", "below", "after_below"]
    + ["search"] * 5
)
NO_TONE_PLAN = ["flush", "check"]


class ThresholdError(ValueError):
    pass


def firings(time, clock, output, vdd, level=None, tone=None):
    """Each rising clock edge with its decision (True for fail) and the level and tone then."""
    supply = float(np.median(vdd))
    edges = rising_edges(time, clock, 0.5 * supply)
    result = []
    for edge in edges:
        read = edge + READ_DELAY_S
        if read > time[-1]:
            raise ThresholdError(f"no decision read after the edge at {edge * 1e9:.1f} ns")
        share = np.interp(read, time, output) / np.interp(read, time, vdd)
        if 0.2 < share < 0.8:
            raise ThresholdError(f"cmp_out at {share:.2f} of vdd after the edge at {edge * 1e9:.1f} ns")
        firing = {"time": edge, "fail": bool(share > 0.5)}
        if level is not None:
            firing["level"] = float(np.interp(edge, time, level))
        if tone is not None:
            firing["tone"] = float(np.interp(edge, time, tone))
        result.append(firing)
    return result


def trip(search):
    """Trip in dB above nominal from one search, bracketed by its fail and pass levels.

    A fail means more leakage than the trip, so the trip lies at a larger rejection
    than any level that failed, and at a smaller one than any level that passed.
    """
    failed = [f["level"] for f in search if f["fail"]]
    passed = [f["level"] for f in search if not f["fail"]]
    if not failed or not passed:
        edge = "below" if not failed else "above"
        bound = min(passed) if not failed else max(failed)
        return bound, f"trip {edge} the search span, bounded at {bound:+.3f} dB"
    low, high = max(failed), min(passed)
    if low >= high:
        raise ThresholdError(f"decisions contradict: fail at {low:+.3f} dB, pass at {high:+.3f} dB")
    return 0.5 * (low + high), None


def tone_dbm(amplitude):
    """Available power of an open-circuit amplitude behind 50 ohm."""
    return 10 * np.log10((amplitude / 2) ** 2 / 2 / 50 / 1e-3)


def threshold_figures(table):
    time = table["time"]
    plan_firings = firings(time, column(table, "cmp_clk"), column(table, "cmp_out"),
                           column(table, "vdd"), column(table, "level"), column(table, "tamp"))
    if len(plan_firings) != len(THRESHOLD_PLAN):
        raise ThresholdError(f"{len(plan_firings)} firings, the bench plans {len(THRESHOLD_PLAN)}")
    named = {name: firing for name, firing in zip(THRESHOLD_PLAN, plan_firings) if name != "search"}
    lines = []

    if named["check"]["fail"]:
        raise ThresholdError("the tone check failed with the tone present")

    after_above = named["after_above"]
    after_below = named["after_below"]
    if not named["above"]["fail"] or named["below"]["fail"]:
        raise ThresholdError("the levels far above and far below the trip did not decide fail and pass")
    if abs(after_above["level"] - after_below["level"]) > 1e-3:
        raise ThresholdError("the memory check compares unequal levels")
    if after_above["fail"] != after_below["fail"]:
        raise ThresholdError(
            f"decision at {after_above['level']:+.3f} dB depends on the level before it")
    lines.append(f"memory: {'fail' if after_above['fail'] else 'pass'} at "
                 f"{after_above['level']:+.3f} dB after a level far above and far below the trip")

    errors = []
    for is_search, group in groupby(zip(THRESHOLD_PLAN, plan_firings), key=lambda pair: pair[0] == "search"):
        if not is_search:
            continue
        decisions = [firing for _, firing in group]
        error, warning = trip(decisions)
        power = tone_dbm(decisions[0]["tone"])
        if warning:
            lines.append(f"warning: tone {power:.1f} dBm, {warning}")
        lines.append(f"tone {power:.1f} dBm: decisions "
                     + "".join("f" if f["fail"] else "p" for f in decisions)
                     + f", trip error {error:+.3f} dB")
        errors.append(error)
    return lines, errors


def no_tone_figures(table):
    time = table["time"]
    plan_firings = firings(time, column(table, "cmp_clk"), column(table, "cmp_out"),
                           column(table, "vdd"))
    if len(plan_firings) != len(NO_TONE_PLAN):
        raise ThresholdError(f"{len(plan_firings)} firings, the bench plans {len(NO_TONE_PLAN)}")
    check = plan_firings[NO_TONE_PLAN.index("check")]
    # latch inputs just before the check fires; s2p above s2n sets cmp_out
    before = check["time"] - 1e-9
    margin = np.interp(before, time, column(table, "xcal.xcmp.s2p")) - np.interp(
        before, time, column(table, "xcal.xcmp.s2n"))
    return ([f"tone check with no tone: {'fail' if check['fail'] else 'pass'}"],
            int(check["fail"]), 1e3 * float(margin))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["threshold", "no_tone"])
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    path = Path(args.folder) / f"{args.bench}.txt"
    try:
        table = read_table(path)
        if args.bench == "threshold":
            lines, errors = threshold_figures(table)
            for line in lines:
                print(line)
            for error in errors:
                print(f"error_db = {error:.4f}")
        else:
            lines, failed, margin = no_tone_figures(table)
            for line in lines:
                print(line)
            print(f"check_fail = {failed}")
            print(f"check_margin_mv = {margin:.3f}")
    except (TopError, ThresholdError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
