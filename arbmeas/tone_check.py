"""Closed-form error rates of the counted tone check, integrated over the comparator offset."""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

# Per-corner noise, step, reference swing and offset sigma at -3 dBm on the latch inputs, in mV,
# from the noise table that also feeds the logic bench's yield mode (arbmeas/noise_table.py)
NOISE_TABLE = Path(__file__).resolve().parent.parent / "benches" / "logic" / "noise_table.txt"
LIMIT = 1e-4

# offset grid, in sigmas each side
OFFSET_SPAN = 10.0
OFFSET_POINTS = 4001


class CheckError(ValueError):
    pass


def phi(x):
    return 0.5 * math.erfc(-x / math.sqrt(2.0))


def passes(pass_probability, lead, cap):
    """Probability that a counted check passes: the passes lead by `lead` before the fails
    lead by as much and before `cap` firings; a cap without a lead fails.

    A sum over every path of the walk, carried as the probability of each lead after each firing.
    """
    if lead < 1 or cap < 1:
        raise CheckError(f"lead {lead} and cap {cap} must be at least 1")
    if not 0.0 <= pass_probability <= 1.0:
        raise CheckError(f"probability {pass_probability} outside 0 to 1")
    fail_probability = 1.0 - pass_probability
    # index is the lead of passes over fails, from -(lead - 1) to lead - 1
    walk = np.zeros(2 * lead - 1)
    walk[lead - 1] = 1.0
    passed = 0.0
    for _ in range(cap):
        moved = np.zeros(2 * lead + 1)
        moved[2:] += walk * pass_probability
        moved[:-2] += walk * fail_probability
        passed += moved[-1]
        walk = moved[1:-1]
    return passed


def over_offset(function, sigma):
    """Mean of function(offset) over a Gaussian offset of the given sigma, on a fixed grid."""
    if sigma < 0 or not math.isfinite(sigma):
        raise CheckError(f"offset sigma {sigma} is not a size")
    if sigma == 0:
        return function(0.0)
    grid = np.linspace(-OFFSET_SPAN, OFFSET_SPAN, OFFSET_POINTS)
    weight = np.exp(-0.5 * grid ** 2)
    values = np.array([function(sigma * point) for point in grid])
    return float(np.sum(values * weight) / np.sum(weight))


def check_rates(lead, cap, noise_mv, step_mv, reference_mv, offset_mv):
    """(no tone passes, lowest tone refused). An offset is positive toward fail."""
    for name, value in (("noise", noise_mv), ("step", step_mv), ("reference swing", reference_mv)):
        if not math.isfinite(value) or value <= 0:
            raise CheckError(f"{name} {value} mV is not positive")

    def no_tone(offset):
        return passes(1.0 - phi((step_mv + offset) / noise_mv), lead, cap)

    def tone(offset):
        return 1.0 - passes(1.0 - phi((step_mv - reference_mv + offset) / noise_mv), lead, cap)

    return over_offset(no_tone, offset_mv), over_offset(tone, offset_mv)


def rtl_counts(log):
    """CHECK_LEAD and CHECK_CAP as the calibration bench printed them from cal_fsm."""
    try:
        text = Path(log).read_text()
    except OSError as error:
        raise CheckError(f"cannot read {log}: {error}") from error
    found = re.findall(r"^cal_fsm check lead (\d+) cap (\d+)\s*$", text, re.M)
    if len(found) != 1:
        raise CheckError(f"{log} should give the check's lead and cap once")
    return int(found[0][0]), int(found[0][1])


def read_corners(path=NOISE_TABLE):
    """Inputs of check_rates by corner, from the noise table's last four columns."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise CheckError(f"cannot read {path}: {error}") from error
    corners = {}
    for line in lines:
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        try:
            noise, step, swing, offset = (float(field) for field in fields[4:8])
        except ValueError as error:
            raise CheckError(f"{path}: line not read: {line}") from error
        if len(fields) != 8 or fields[0] in corners:
            raise CheckError(f"{path}: line not read: {line}")
        corners[fields[0]] = dict(noise_mv=noise, step_mv=step, reference_mv=swing, offset_mv=offset)
    if not corners:
        raise CheckError(f"{path}: no corner")
    return corners


def report(lead, cap, corners=None):
    """Both rates at their worst corner."""
    corners = read_corners() if corners is None else corners
    rates = {name: check_rates(lead, cap, **inputs) for name, inputs in corners.items()}
    no_tone_corner = max(rates, key=lambda name: rates[name][0])
    refused_corner = max(rates, key=lambda name: rates[name][1])
    no_tone = rates[no_tone_corner][0]
    refused = rates[refused_corner][1]
    for name, (corner_no_tone, corner_refused) in rates.items():
        print(f"{name}: passes with no tone {corner_no_tone:.3e}, refuses the -3 dBm tone {corner_refused:.3e}")
    print(f"counted tone check, lead {lead}, cap {cap}: passes with no tone {no_tone:.3e} ({no_tone_corner}), "
          f"refuses the -3 dBm tone {refused:.3e} ({refused_corner}), each against {LIMIT:g}")
    print(f"check_no_tone_pass = {no_tone:.4e}")
    print(f"check_tone_refused = {refused:.4e}")
    return no_tone, refused


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--log", help="calibration bench log that gives cal_fsm's check lead and cap")
    parser.add_argument("--lead", type=int)
    parser.add_argument("--cap", type=int)
    parser.add_argument("--table", default=NOISE_TABLE, help="noise table, benches/logic/noise_table.txt unless given")
    args = parser.parse_args(argv)
    if args.log:
        lead, cap = rtl_counts(args.log)
    elif args.lead and args.cap:
        lead, cap = args.lead, args.cap
    else:
        parser.error("give --log, or --lead and --cap")
    return report(lead, cap, read_corners(args.table))


if __name__ == "__main__":
    try:
        main()
    except CheckError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
