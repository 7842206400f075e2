"""Spread table: receive-mode figures at every code, corner and crossing, and the calibration they predict."""

import argparse
import os
import subprocess
import sys
import tomllib

import numpy as np

from arbmeas.sparams import band_db, read_wrdata

ANT, TX, RX = 1, 2, 3
CODES = range(8)
TONE_HZ = 2.45e9
NOMINAL_TRIP_DB = 24.0
TRIPS_DB = (22.5, 24.0, 25.5)

# design targets at the applied code; 3.0 dB is the specification's rx_il
MIN_APPLIED_ISOLATION_DB = 21.0
MAX_RX_LOSS_DB = 3.0


class SpreadError(ValueError):
    pass


def rejection_db(network, frequency=TONE_HZ):
    """-20 log |S32| at one frequency, linear in magnitude between sweep points."""
    f = network.f
    if not f.min() <= frequency <= f.max():
        raise SpreadError(f"{frequency:g} Hz lies outside the sweep")
    magnitude = np.abs(network.s[:, RX - 1, TX - 1])
    value = float(np.interp(frequency, f, magnitude))
    if value <= 0:
        raise SpreadError("zero TX-to-RX transmission")
    return -20 * np.log10(value)


def read_case(folder):
    isolation, rejection, loss = [], [], []
    for code in CODES:
        network = read_wrdata(os.path.join(folder, f"sparam_rx_code{code}.dat"))
        if network.nports != 3:
            raise SpreadError(f"{folder}, code {code}: {network.nports} ports, not 3")
        isolation.append(-band_db(network, TX, ANT, worst="max"))
        rejection.append(rejection_db(network))
        loss.append(-band_db(network, RX, ANT, worst="min"))
    return {"isolation": isolation, "rejection": rejection, "loss": loss}


def best_code(isolation):
    return max(CODES, key=lambda code: (isolation[code], -code))


def peak_code(isolation):
    """Fractional code of the isolation peak, from a parabola through the best code and its neighbours."""
    best = best_code(isolation)
    if best == CODES[0] or best == CODES[-1]:
        return None
    below, centre, above = isolation[best - 1], isolation[best], isolation[best + 1]
    curvature = below - 2 * centre + above
    if curvature >= 0:
        return float(best)
    return best + 0.5 * (below - above) / curvature


def passing_runs(rejection, trip):
    runs = []
    start = None
    for code in CODES:
        passing = rejection[code] > trip
        if passing and start is None:
            start = code
        if not passing and start is not None:
            runs.append((start, code - 1))
            start = None
    if start is not None:
        runs.append((start, CODES[-1]))
    return runs


def calibrate(rejection, trip):
    """The code the calibration applies, its run, and whether the range failed."""
    if len(rejection) != len(CODES):
        raise SpreadError(f"{len(rejection)} codes, not {len(CODES)}")
    runs = passing_runs(rejection, trip)
    if not runs:
        return {"run": None, "applied": None, "range_failure": "no code passes"}
    if runs[0] == (CODES[0], CODES[-1]):
        return {"run": runs[0], "applied": None, "range_failure": "every code passes"}

    # longest run, lowest on a tie
    low, high = max(runs, key=lambda run: (run[1] - run[0], -run[0]))
    width = high - low + 1
    if width % 2:
        applied = (low + high) // 2
    else:
        # the logic compares the two middle codes directly and keeps the lower on a tie
        lower = low + width // 2 - 1
        applied = lower if rejection[lower] >= rejection[lower + 1] else lower + 1

    failure = None
    if low == CODES[0] or high == CODES[-1]:
        failure = "run reaches code 0" if low == CODES[0] else "run reaches code 7"
    return {"run": (low, high), "applied": applied, "range_failure": failure}


def predict(case):
    result = {"best": best_code(case["isolation"]), "trips": {}}
    for trip in TRIPS_DB:
        outcome = calibrate(case["rejection"], trip)
        applied = outcome["applied"]
        if applied is not None:
            outcome["isolation"] = case["isolation"][applied]
            outcome["loss"] = case["loss"][applied]
        result["trips"][trip] = outcome
    return result


def verdict(prediction):
    problems = []
    for trip, outcome in prediction["trips"].items():
        if outcome["range_failure"]:
            problems.append(f"range at {trip:g} dB")
        elif outcome["isolation"] < MIN_APPLIED_ISOLATION_DB:
            problems.append(f"isolation at {trip:g} dB")
    nominal = prediction["trips"][NOMINAL_TRIP_DB]
    if nominal["applied"] is not None and nominal["loss"] > MAX_RX_LOSS_DB:
        problems.append("loss")
    return ", ".join(problems) if problems else "met"


def load_corners(config):
    with open(config, "rb") as handle:
        data = tomllib.load(handle)
    corners = list(data.get("corner", []))
    included = data.get("include")
    if included:
        for path in [included] if isinstance(included, str) else included:
            corners = load_corners(path) + corners
    return corners


def describe(corner):
    res = corner.get("res", "nominal")
    cap = corner.get("cap", "nominal")
    passives = f"res and cap {cap}" if res == cap else f"res {res}, cap {cap}"
    return f"{corner['process']}, {passives}, {corner['temp']:g} C, {corner['vdd']:g} V"


def peak_text(isolation):
    peak = peak_code(isolation)
    if peak is None:
        return "0 or less" if best_code(isolation) == CODES[0] else "7 or more"
    return f"{peak:.1f}"


def circuits_revision():
    """Commit of the circuits under ip/, marked when ip/ holds uncommitted changes."""
    def git(*args):
        return subprocess.run(["git", *args], capture_output=True, text=True, check=True).stdout.strip()
    try:
        commit = git("log", "-1", "--format=%h")
        dirty = git("status", "--porcelain", "--", "ip")
    except (OSError, subprocess.CalledProcessError) as error:
        raise SpreadError(f"cannot read the circuits' commit: {error}") from error
    return f"commit {commit} with uncommitted changes to ip/" if dirty else f"commit {commit}"


def collect(pairs):
    cases = []
    for config, folder in pairs:
        corners = load_corners(config)
        if not corners:
            raise SpreadError(f"{config} lists no corners")
        for corner in corners:
            path = os.path.join(folder, corner["name"])
            if not os.path.isdir(path):
                raise SpreadError(f"no run of corner {corner['name']} in {folder}")
            cases.append((corner["name"], describe(corner), read_case(path)))
    return cases


def span(run):
    if run is None:
        return "none"
    return str(run[0]) if run[0] == run[1] else f"{run[0]} to {run[1]}"


def applied_text(outcome):
    if outcome["applied"] is None:
        return "none"
    text = str(outcome["applied"])
    return text + " (edge)" if outcome["range_failure"] else text


def markdown(cases, heading, command, date, revision):
    lines = [
        f"<!-- Generated by {command} (python3 -m arbmeas.spread) on {date}. Rerun it rather than editing. -->",
        f"# {heading}",
        "",
        f"These figures come from receive-mode S-parameter runs of the sparam_rx bench at every trim code, made by `{command}` on {date} "
        f"with the circuits of {revision}. "
        "Isolation is ANT to TX, worst over 2.4 to 2.5 GHz. Rejection is TX to RX at 2.45 GHz, which is what the calibration compares with its trip. "
        "Loss is ANT to RX, worst over the band.",
        "",
        f"The predicted calibration passes every code whose rejection exceeds the trip and applies the centre of the longest passing run. "
        "An even run applies the better of its two middle codes. A run that reaches code 0 or 7, or a sweep in which every code or no code passes, is a failure of range. "
        f"A case is met when no trip gives a failure of range, every applied code gives at least {MIN_APPLIED_ISOLATION_DB:g} dB of isolation, "
        f"and the code applied at the {NOMINAL_TRIP_DB:g} dB trip gives at most {MAX_RX_LOSS_DB:g} dB of loss. "
        "The peak is the fractional code of best isolation, from a parabola through the best code and its neighbours.",
        "",
        f"## Calibration at the {NOMINAL_TRIP_DB:g} dB trip",
        "",
        "| Case | Devices, passives, temperature, supply | Best code | Peak | Isolation at best (dB) | Passing codes | Applied | Isolation (dB) | Loss (dB) | Verdict |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    predictions = [(name, text, case, predict(case)) for name, text, case in cases]
    for name, text, case, prediction in predictions:
        best = prediction["best"]
        outcome = prediction["trips"][NOMINAL_TRIP_DB]
        isolation = f"{outcome['isolation']:.2f}" if outcome["applied"] is not None else ""
        loss = f"{outcome['loss']:.2f}" if outcome["applied"] is not None else ""
        lines.append(f"| {name} | {text} | {best} | {peak_text(case['isolation'])} | {case['isolation'][best]:.2f} | {span(outcome['run'])} | "
                     f"{applied_text(outcome)} | {isolation} | {loss} | {verdict(prediction)} |")

    moved = [trip for trip in TRIPS_DB if trip != NOMINAL_TRIP_DB]
    lines += ["", "## Trip moved by 1.5 dB", ""]
    header = "| Case |"
    rule = "|---|"
    for trip in moved:
        header += f" Passing at {trip:g} dB | Applied | Isolation (dB) | Loss (dB) |"
        rule += "---|---|---|---|"
    lines += [header, rule]
    for name, _, _, prediction in predictions:
        row = f"| {name} |"
        for trip in moved:
            outcome = prediction["trips"][trip]
            if outcome["applied"] is None:
                row += f" {span(outcome['run'])} | none | | |"
            else:
                row += (f" {span(outcome['run'])} | {applied_text(outcome)} | "
                        f"{outcome['isolation']:.2f} | {outcome['loss']:.2f} |")
        lines.append(row)

    for key, title in (("isolation", "Isolation, ANT to TX, band-worst (dB)"),
                       ("rejection", "Rejection, TX to RX at 2.45 GHz (dB)"),
                       ("loss", "Loss, ANT to RX, band-worst (dB)")):
        lines += ["", f"## {title}", "",
                  "| Case | " + " | ".join(f"Code {code}" for code in CODES) + " |",
                  "|---|" + "---|" * len(CODES)]
        for name, _, case, _ in predictions:
            lines.append(f"| {name} | " + " | ".join(f"{value:.2f}" for value in case[key]) + " |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m arbmeas.spread")
    parser.add_argument("--runs", nargs=2, action="append", required=True, metavar=("CONFIG", "FOLDER"),
                        help="a configuration and the sparam_rx folder holding one run for each of its corners")
    parser.add_argument("--heading", default="Spread table")
    parser.add_argument("--command", default="make spread")
    parser.add_argument("--date", required=True)
    parser.add_argument("--output", required=True)
    args = parser.parse_args(argv)

    text = markdown(collect(args.runs), args.heading, args.command, args.date, circuits_revision())
    with open(args.output, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
