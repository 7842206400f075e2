"""Model records: compression to P1dB, receive-mode isolation across the band, and calibration runs of cal_fsm."""

import argparse
import json
import math
import re
import subprocess
import sys
from itertools import groupby
from pathlib import Path

import numpy as np

from arbmeas import waveform
from arbmeas.model import ModelError
from arbmeas.sparams import WrdataError, band_db, read_wrdata
from arbmeas.threshold import THRESHOLD_PLAN, ThresholdError, firings, no_tone_figures, tone_dbm, trip
from arbmeas.top import TopError, column, read_table

FREQUENCY = 2.45e9
PERIODS = 8
CODES = range(8)
RESET_CODE = 4
ANT, TX, RX = 1, 2, 3
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
NOMINAL_TRIP_DB = 24.08
LIMIT_DB = 20.0
STRETCH_P1DB_DBM = 24.0
DATASHEET_LOWEST_DBM = -3.0
SWEEP = (2.3e9, 2.6e9)
BAND_POINTS = (2.30e9, 2.35e9, 2.40e9, 2.45e9, 2.50e9, 2.55e9, 2.60e9)
THRESHOLD_RUNS = ("m8_m6", "m5_m4", "m3_0")
TONE_FREQUENCIES = (2.35e9, 2.38e9, 2.40e9, 2.42e9, 2.43e9, 2.44e9, 2.445e9, 2.45e9, 2.455e9,
                    2.46e9, 2.47e9, 2.48e9, 2.50e9, 2.52e9, 2.55e9)
RESULT = re.compile(r"^result code=(\d) done=([01]) err=([01])$", re.M)

# The top bench on transistors at 2.45 GHz and 0 dBm, nominal draw, from the .ci/run of
# commit 7380cab (2026-12-23): passing codes and the applied code. The circuits have not
# changed since, so the records' calibration at that tone is set against it.
TOP_BENCH = {
    "tt": ([2, 3, 4], 3),
    "ss_cold": ([1, 2, 3], 2),
    "ss_hot": ([1, 2], 2),
    "ff_hot": ([4, 5, 6], 5),
}
TOP_BENCH_RUN = ".ci/run of commit 7380cab, 2026-12-23"


# (a) compression

def gain_db(path):
    columns = waveform.read_wrdata(path)
    for name in ("time", "v(pa)", "v(ant)"):
        if name not in columns:
            raise ModelError(f"{path}: no column {name}")
    time = columns["time"]
    start = time[-1] - PERIODS / FREQUENCY
    source = waveform.amplitude(time, columns["v(pa)"], FREQUENCY, start, time[-1])
    antenna = waveform.amplitude(time, columns["v(ant)"], FREQUENCY, start, time[-1])
    return waveform.gain_db(antenna, source)


def compression_curve(folder, name):
    """Compression in dB against input level in dBm, from the files a compression deck wrote."""
    files = sorted(Path(folder).glob(f"{name}_*.txt"), key=lambda path: float(path.stem.split("_")[-1]))
    if len(files) < 2:
        raise ModelError(f"{name}: fewer than two levels")
    levels = [float(path.stem.split("_")[-1]) for path in files]
    if levels[0] > 0:
        raise ModelError(f"{name}: no small level to compare against")
    gains = [gain_db(path) for path in files]
    return [(level, gains[0] - gain) for level, gain in zip(levels, gains)]


def p1db(curve):
    """Input level where the compression first reaches 1 dB, by interpolation, or None."""
    for (low, low_db), (high, high_db) in zip(curve, curve[1:]):
        if high_db >= 1.0:
            if low_db >= 1.0:
                return low
            return low + (1.0 - low_db) * (high - low) / (high_db - low_db)
    return None


def largest_difference(model, core):
    """Model minus transistors at the levels both ran, the one of largest magnitude, with its level."""
    model, core = dict(model), dict(core)
    shared = sorted(set(model) & set(core))
    if not shared:
        raise ModelError("the two compression curves share no level")
    return max(((model[level] - core[level], level) for level in shared), key=lambda pair: (abs(pair[0]), -pair[1]))


def departure(model, core, tolerance=0.1):
    """Lowest level that both ran at which the model is off the transistors by more than the tolerance."""
    model, core = dict(model), dict(core)
    for level in sorted(set(model) & set(core)):
        if abs(model[level] - core[level]) > tolerance:
            return level
    return None


# (b) isolation across the band

def networks(folder, name):
    result = {}
    for code in CODES:
        network = read_wrdata(Path(folder) / f"{name}_code{code}.txt")
        if network.nports != 3:
            raise ModelError(f"{name} code {code}: {network.nports} ports, not 3")
        if network.f[0] > SWEEP[0] * (1 + 1e-9) or network.f[-1] < SWEEP[1] * (1 - 1e-9):
            raise ModelError(f"{name} code {code}: the sweep does not cover {SWEEP[0] / 1e9:g} to {SWEEP[1] / 1e9:g} GHz")
        result[code] = network
    return result


def at_frequency(network, frequency):
    """The S matrix at a point of the sweep."""
    match = np.flatnonzero(np.isclose(network.f, frequency, rtol=1e-9))
    if len(match) != 1:
        raise ModelError(f"no sweep point at {frequency / 1e9:g} GHz")
    return network.s[match[0]]


def decibels(value):
    if value == 0:
        raise ModelError("zero transmission, no dB value")
    return 20 * math.log10(abs(value))


def isolation_at(network, frequency):
    return -decibels(at_frequency(network, frequency)[TX - 1, ANT - 1])


def band_isolation(network):
    """Worst receive-mode isolation from 2.4 to 2.5 GHz."""
    return -band_db(network, TX, ANT, worst="max")


def sweep_difference(model, core):
    """Model minus transistors isolation over the whole sweep, the one of largest magnitude."""
    if len(model.f) != len(core.f) or not np.allclose(model.f, core.f, rtol=1e-9):
        raise ModelError("the two views were swept at different frequencies")
    difference = (20 * np.log10(np.abs(core.s[:, TX - 1, ANT - 1]))
                  - 20 * np.log10(np.abs(model.s[:, TX - 1, ANT - 1])))
    return float(difference[np.argmax(np.abs(difference))])


# (c) calibration

def tap_ratio_db(network, frequency):
    """tx over rx voltage in dB, which the detector pair compares against 20 log(96/6).

    The tone comes from a 50-ohm source at tx and rx is loaded by 50 ohm, so v(tx) is the
    incident wave times (1 + S22) and v(rx) the incident wave times S32.
    """
    matrix = at_frequency(network, frequency)
    return decibels(1 + matrix[TX - 1, TX - 1]) - decibels(matrix[RX - 1, TX - 1])


def rejection_db(network, frequency):
    """TX-to-RX rejection, -20 log |S32|."""
    return -decibels(at_frequency(network, frequency)[RX - 1, TX - 1])


def tx_swing_db(network, frequency):
    """v(tx) against its value on a matched 50-ohm load, which the threshold bench uses."""
    return decibels(1 + at_frequency(network, frequency)[TX - 1, TX - 1])


def threshold_run(folder):
    """Tone check result at the first tone and the trip error at each tone, from one threshold copy."""
    table = read_table(Path(folder) / "threshold.txt")
    plan = firings(table["time"], column(table, "cmp_clk"), column(table, "cmp_out"), column(table, "vdd"),
                   column(table, "level"), column(table, "tamp"))
    if len(plan) != len(THRESHOLD_PLAN):
        raise ModelError(f"{folder}: {len(plan)} firings, the bench plans {len(THRESHOLD_PLAN)}")
    check = plan[THRESHOLD_PLAN.index("check")]
    trips = {}
    for is_search, group in groupby(zip(THRESHOLD_PLAN, plan), key=lambda pair: pair[0] == "search"):
        if is_search:
            decisions = [firing for _, firing in group]
            error, _ = trip(decisions)
            trips[round(float(tone_dbm(decisions[0]["tone"])), 1)] = error
    return round(float(tone_dbm(check["tone"])), 1), not check["fail"], trips


def check_run(folder):
    """Level and result of one tone check alone, a copy of the no-tone bench with a tone at tx."""
    folder = Path(folder)
    try:
        level = float((folder / "level").read_text())
    except (OSError, ValueError) as error:
        raise ModelError(f"{folder}: no level: {error}") from error
    _, failed, _ = no_tone_figures(read_table(folder / "check.txt"))
    return level, not failed


def gather_checks(folder):
    """Every tone check of a run and the trip error at each searched level."""
    checks, trips = {}, {}
    for name in THRESHOLD_RUNS:
        level, passed, errors = threshold_run(Path(folder) / f"threshold_{name}")
        checks[level] = passed
        trips.update(errors)
    for path in sorted(Path(folder).glob("check_*")):
        level, passed = check_run(path)
        checks[level] = passed
    return checks, trips


def amplitude(level):
    """Open-circuit amplitude behind 50 ohm for an available power in dBm."""
    return 2 * math.sqrt(0.1 * 10 ** (level / 10))


def next_check(checks, needed, resolution=0.25):
    """A tone level to check next so that more of the needed levels are decided, or None.

    Checks are monotonic in level, so the undecided levels lie between the highest fail and
    the lowest pass. A gap of the resolution or less is left as it is.
    """
    undecided = [level for level in needed if tone_check(checks, level) is None]
    if not undecided:
        return None
    failed = [level for level, good in checks.items() if not good]
    passed = [level for level, good in checks.items() if good]
    if failed and passed:
        low, high = max(failed), min(passed)
        if high - low <= resolution:
            return None
        return round((low + high) / 2, 2)
    if passed:
        return float(math.floor(min(undecided)))
    return float(math.ceil(max(undecided)))


def tone_check(checks, level):
    """The tone check at this level at tx, from checks made at other levels.

    A larger tone only helps the check, so a pass at or below the level and a fail at or above
    it decide it. Between a pass and a fail, or beyond the checked levels, it is None.
    """
    passed = [checked for checked, good in checks.items() if good and checked <= level + 1e-9]
    failed = [checked for checked, good in checks.items() if not good and checked >= level - 1e-9]
    if passed and failed:
        raise ModelError(f"tone checks contradict: pass at {min(passed):g} dBm, fail at {max(failed):g} dBm")
    if passed:
        return True
    if failed:
        return False
    return None


def trip_error(trips, level):
    """Trip error at the searched level nearest to this one."""
    if not trips:
        raise ModelError("no trip searched")
    nearest = min(trips, key=lambda searched: (abs(searched - level), searched))
    return trips[nearest]


def calibrate(driver, ratios, trip_db, tone_passes):
    arguments = [f"+ratio{code}={round(1000 * ratios[code])}" for code in CODES]
    arguments += [f"+trip={round(1000 * trip_db)}", f"+tone={int(tone_passes)}"]
    try:
        run = subprocess.run(["vvp", "-n", str(driver), *arguments], capture_output=True, text=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise ModelError(f"cal_fsm run failed: {error}") from error
    match = RESULT.search(run.stdout)
    if run.returncode != 0 or not match:
        raise ModelError(f"cal_fsm run failed: {run.stdout}{run.stderr}")
    return int(match.group(1)), match.group(2) == "1", match.group(3) == "1"


def check_levels(model, levels):
    """The level that each case puts on tx at the reset code, against a matched load."""
    return {(level, frequency): level + tx_swing_db(model[RESET_CODE], frequency)
            for level in levels for frequency in TONE_FREQUENCIES}


def best_code(worst_by_code):
    """The code of highest band-worst isolation, the lower code on a tie."""
    return max(sorted(worst_by_code), key=lambda code: worst_by_code[code])


def corner(folder, driver):
    folder = Path(folder)
    record = {
        "compression_model": compression_curve(folder, "compression_model"),
        "compression_core": compression_curve(folder, "compression_core"),
    }
    record["p1db_model"] = p1db(record["compression_model"])
    record["p1db_core"] = p1db(record["compression_core"])

    model, core = networks(folder, "rec_model"), networks(folder, "rec_core")
    record["band"] = [{
        "code": code,
        "model": [isolation_at(model[code], f) for f in BAND_POINTS],
        "core": [isolation_at(core[code], f) for f in BAND_POINTS],
        "model_worst": band_isolation(model[code]),
        "core_worst": band_isolation(core[code]),
        "difference": sweep_difference(model[code], core[code]),
        "tx_swing": tx_swing_db(model[code], FREQUENCY),
    } for code in CODES]
    core_worst = {row["code"]: row["core_worst"] for row in record["band"]}
    record["best_code"] = best_code(core_worst)

    checks, trips = gather_checks(folder)
    record["tone_checks"] = sorted(checks.items())
    record["trips"] = sorted(trips.items())

    cases = []
    for level in sorted(trips):
        trip_db = NOMINAL_TRIP_DB + trip_error(trips, level)
        for frequency in TONE_FREQUENCIES:
            ratios = {code: tap_ratio_db(model[code], frequency) for code in CODES}
            at_tx = check_levels(model, [level])[level, frequency]
            case = {
                "level_dbm": level, "frequency": frequency, "trip_db": trip_db, "check_level_dbm": at_tx,
                "passing": [code for code in CODES if ratios[code] >= trip_db],
                "passing_rejection": [code for code in CODES if rejection_db(model[code], frequency) >= trip_db],
                "check": tone_check(checks, at_tx),
            }
            if case["check"] is None:
                case.update(code=None, done=False, err=False)
            else:
                code, done, failed = calibrate(driver, ratios, trip_db, case["check"])
                case.update(code=code, done=done, err=failed,
                            model_worst=band_isolation(model[code]), core_worst=core_worst[code])
            cases.append(case)
    record["calibration"] = cases
    return record


# report

def poor(case):
    return case["check"] is None or case["err"] or case["core_worst"] < LIMIT_DB


def outcome(case):
    if case["check"] is None:
        return "tone check not covered"
    text = f"{case['code']}: {case['model_worst']:.1f} ({case['core_worst']:.1f})"
    return f"cal_err, kept {text}" if case["err"] else text


def nominal_case(record):
    """The calibration with a 0 dBm tone at 2.45 GHz."""
    for case in record["calibration"]:
        if case["level_dbm"] == 0.0 and math.isclose(case["frequency"], FREQUENCY):
            return case
    raise ModelError("no case at 0 dBm and 2.45 GHz")


def working_range(records, lowest=None):
    """Tone frequencies at which every corner applies a code with band-worst isolation at the limit,
    at every level from the lowest given."""
    good = []
    for frequency in TONE_FREQUENCIES:
        cases = [c for record in records.values() for c in record["calibration"]
                 if c["frequency"] == frequency and (lowest is None or c["level_dbm"] >= lowest)]
        if cases and not any(poor(c) for c in cases):
            good.append(frequency)
    return good


def lowest_level(records, frequency=FREQUENCY):
    """The lowest tone level from which every corner calibrates well at this frequency, or None."""
    cases = [c for record in records.values() for c in record["calibration"]
             if math.isclose(c["frequency"], frequency)]
    found = None
    for level in sorted({c["level_dbm"] for c in cases}, reverse=True):
        if any(poor(c) for c in cases if c["level_dbm"] == level):
            break
        found = level
    return found


def span(frequencies):
    """The run of tone frequencies around 2.45 GHz, as text."""
    if FREQUENCY not in frequencies:
        return None
    index = TONE_FREQUENCIES.index(FREQUENCY)
    low = high = index
    while low > 0 and TONE_FREQUENCIES[low - 1] in frequencies:
        low -= 1
    while high < len(TONE_FREQUENCIES) - 1 and TONE_FREQUENCIES[high + 1] in frequencies:
        high += 1
    return TONE_FREQUENCIES[low], TONE_FREQUENCIES[high]


def failures(records):
    """Poor calibrations grouped by corner and tone frequency, with the levels at which they occur."""
    rows = []
    for name, record in records.items():
        for frequency in TONE_FREQUENCIES:
            cases = [c for c in record["calibration"] if c["frequency"] == frequency and poor(c)]
            for text, group in groupby(cases, key=outcome):
                levels = [c["level_dbm"] for c in group]
                rows.append((name, frequency, levels, text))
    return rows


def levels_text(levels, every):
    if levels == every:
        return "every level"
    return ", ".join(f"{level:g}" for level in levels) + " dBm"


def compression_text(curve, found):
    if found is not None:
        return f"{found:.1f} dBm"
    level, value = curve[-1]
    return f"above {level:g} dBm ({value:.2f} dB there)"


def summary_section(records):
    lines = ["## Summary", "",
             "| Corner | P1dB, model | P1dB, transistors | Applied code at 0 dBm, 2.45 GHz | Band-worst isolation there, model | Band-worst isolation there, transistors |",
             "|---|---|---|---|---|---|"]
    for name, record in records.items():
        case = nominal_case(record)
        applied = "tone check not covered" if case["check"] is None else (
            f"cal_err, kept {case['code']}" if case["err"] else str(case["code"]))
        model_worst = f"{case['model_worst']:.2f} dB" if case["check"] is not None else "-"
        core_worst = f"{case['core_worst']:.2f} dB" if case["check"] is not None else "-"
        lines.append(f"| {name} | {compression_text(record['compression_model'], record['p1db_model'])} "
                     f"| {compression_text(record['compression_core'], record['p1db_core'])} "
                     f"| {applied} | {model_worst} | {core_worst} |")
    lines.append("")

    found = []
    for name, record in records.items():
        for label, key in (("model", "p1db_model"), ("transistors", "p1db_core")):
            if record[key] is not None and record[key] < STRETCH_P1DB_DBM:
                found.append(f"{name} ({label}, {record[key]:.1f} dBm)")
    if found:
        lines += [f"The P1dB is below the 24 dBm stretch row at {', '.join(found)}.", ""]
    else:
        lines += ["No corner has a P1dB below the 24 dBm stretch row, in either view.", ""]

    around = span(working_range(records, lowest=DATASHEET_LOWEST_DBM))
    if around is None:
        lines += [f"Even a tone at 2.45 GHz of {DATASHEET_LOWEST_DBM:g} to 0 dBm gives a poor calibration at some corner.", ""]
    else:
        lines += [f"With a tone of {DATASHEET_LOWEST_DBM:g} to 0 dBm, the calibration applies a code with at least "
                  f"{LIMIT_DB:g} dB of band-worst isolation on the transistors at every corner for tone frequencies "
                  f"from {around[0] / 1e9:.3f} to {around[1] / 1e9:.3f} GHz.", ""]
    lowest = lowest_level(records)
    if lowest is not None:
        lines += [f"At 2.45 GHz it does so at every corner for tones from {lowest:g} dBm up.", ""]

    differences = [(abs(row["difference"]), row["difference"], name, row["code"])
                   for name, record in records.items() for row in record["band"]]
    _, difference, name, code = max(differences)
    lines += [f"From 2.3 to 2.6 GHz the model's receive-mode isolation lies within {abs(difference):.2f} dB of the "
              f"transistors' at every code and corner (the largest at {name}, code {code}).", ""]
    return lines


def compression_section(records):
    first = next(iter(records.values()))
    model_levels = [level for level, _ in first["compression_model"]]
    core_levels = [level for level, _ in first["compression_core"]]
    lines = ["## Compression from TX to ANT", "",
             "Transmit mode at the reset code with a 2.45 GHz tone from a 50-ohm source, stepped in",
             "available power. The gain over the last eight periods of a 10 ns transient is set against",
             "the gain at 0 dBm. The model runs at every level in the table and the transistors at",
             ", ".join(f"{level:g}" for level in core_levels[1:]) + " dBm.", "",
             "The model's channel current limits at isat, which the model bench fits to a DC sweep of each",
             "node with its gate held at vdd. At RF the gate hangs from its 7 kohm resistor and follows the",
             "drain, and the drain junction clamps the negative half of the swing, so the transistors",
             "compress far later than the model (doc/notes/model-compression-held-gate.md). The model's",
             "P1dB is therefore only a lower bound, and the transistors' own curve is the record. No",
             "breakdown is modelled in either view, and at 30 dBm ant already swings about 10 V.", "",
             "| Corner | P1dB, model | P1dB, transistors | Model at 24 dBm | Transistors at 24 dBm | Model more than 0.1 dB off from | Largest model minus transistors |",
             "|---|---|---|---|---|---|---|"]
    for name, record in records.items():
        model = dict(record["compression_model"])
        core = dict(record["compression_core"])
        difference, level = largest_difference(record["compression_model"], record["compression_core"])
        off = departure(record["compression_model"], record["compression_core"])
        lines.append(f"| {name} | {compression_text(record['compression_model'], record['p1db_model'])} "
                     f"| {compression_text(record['compression_core'], record['p1db_core'])} "
                     f"| {model[24.0]:.4f} dB | {core[24.0]:.4f} dB | {'-' if off is None else f'{off:g} dBm'} "
                     f"| {difference:+.2f} dB at {level:g} dBm |")

    lines += ["", "Compression in dB at each level, model and transistors:", "",
              "| Input | " + " | ".join(f"{name}, model | {name}, transistors" for name in records) + " |",
              "|---|" + "---|---|" * len(records)]
    for level in sorted(set(model_levels) | set(core_levels)):
        cells = []
        for record in records.values():
            for key in ("compression_model", "compression_core"):
                value = dict(record[key]).get(level)
                cells.append("" if value is None else f"{value:.4f}")
        lines.append(f"| {level:g} dBm | " + " | ".join(cells) + " |")
    return lines + [""]


def band_section(records):
    heads = " | ".join(f"{f / 1e9:.2f} GHz" for f in BAND_POINTS)
    lines = ["## Receive-mode isolation across the band", "",
             "Isolation from ant to tx in dB from S-parameters of the whole IP, 2.3 to 2.6 GHz in 2.5 MHz",
             "steps, with the model's figure first and the transistors' in parentheses. The band-worst",
             "columns take the lowest isolation from 2.4 to 2.5 GHz. The last column is the largest",
             "difference between the two views anywhere in the sweep.", ""]
    for name, record in records.items():
        lines += [f"### {name}", "",
                  f"| Code | {heads} | Band worst, model | Band worst, transistors | Largest model minus transistors |",
                  "|---|" + "---|" * (len(BAND_POINTS) + 3)]
        for row in record["band"]:
            cells = " | ".join(f"{m:.1f} ({c:.1f})" for m, c in zip(row["model"], row["core"]))
            lines.append(f"| {row['code']} | {cells} | {row['model_worst']:.2f} | {row['core_worst']:.2f} "
                         f"| {row['difference']:+.2f} |")
        lines += ["", f"The best code for the band on the transistors is {record['best_code']}.", ""]
    return lines


def calibration_section(records):
    swings = [row["tx_swing"] for record in records.values() for row in record["band"]]
    low, high = min(swings), max(swings)
    lines = ["## Calibration against tone level and frequency", "",
             "Each case runs rtl/cal_fsm.sv in Icarus (benches/model/cal_driver.sv) against a comparator",
             "that answers from a table. The detector pair compares v(rx) with v(tx) through the 6-of-96",
             "divider, so a code fails when the model's tx-to-rx voltage ratio at the tone frequency lies",
             "below the trip, and the pair comparison of an even run fails when the upper code's ratio is",
             "the lower. With a 50-ohm PA and LNA that ratio is |1 + S22| / |S32|. The |1 + S22| term",
             f"moves it away from the TX-to-RX rejection by {low:+.1f} to {high:+.1f} dB over the codes and",
             "corners at 2.45 GHz.", "",
             "The trip is the nominal 24.08 dB plus the error that copies of benches/threshold.sp find at",
             "each tone level with mismatch off (searches at -8 and -6, -5 and -4, and -3 and 0 dBm). The",
             "tone check comes from that bench's check at the first tone of each copy (-8, -5 and -3 dBm)",
             "and from copies of benches/no_tone.sp with a tone at tx, at levels chosen by bisection until",
             "every case is decided or the gap between a fail and a pass is 0.25 dB or less. All of them",
             "load tx with 50 ohm, so each case is judged at the level that its tone puts on tx at the",
             "reset code 4, which the calibration holds while it checks. Both the trip and the check are",
             "taken at 2.45 GHz, since the trip is a capacitor ratio.", "",
             "Each cell gives the applied code and the band-worst isolation (2.4 to 2.5 GHz) that results,",
             "from the model and, in parentheses, from the transistors' S-parameters at that code.", "",
             f"At 2.45 GHz and 0 dBm the records' calibration is set against the top bench, which runs the",
             f"whole IP on transistors with cal_fsm in d_cosim ({TOP_BENCH_RUN}, nominal draw).", "",
             "| Corner | Passing codes, records | Applied, records | Passing codes, top bench | Applied, top bench |",
             "|---|---|---|---|---|"]
    for name, record in records.items():
        case = nominal_case(record)
        passing, applied = TOP_BENCH[name]
        own = "cal_err" if case["err"] else ("-" if case["code"] is None else str(case["code"]))
        lines.append(f"| {name} | {', '.join(map(str, case['passing'])) or 'none'} | {own} "
                     f"| {', '.join(map(str, passing))} | {applied} |")
    lines.append("")
    differ = [(name, nominal_case(record)["passing_rejection"]) for name, record in records.items()
              if nominal_case(record)["passing_rejection"] != TOP_BENCH[name][0]]
    if differ:
        lines += ["Judged by the rejection alone, the passing codes would differ from the top bench's at "
                  + ", ".join(f"{name} ({', '.join(map(str, codes)) or 'none'})" for name, codes in differ) + ".", ""]
    else:
        lines += ["Judged by the rejection alone, the passing codes would be the same at every corner.", ""]

    for name, record in records.items():
        checks = ", ".join(f"{level:g} dBm {'pass' if passed else 'fail'}" for level, passed in record["tone_checks"])
        trips = ", ".join(f"{level:g} dBm {NOMINAL_TRIP_DB + error:.3f} dB" for level, error in record["trips"])
        lines += [f"### {name}", "", f"Tone check: {checks}. Trip: {trips}.", ""]
        levels = sorted({case["level_dbm"] for case in record["calibration"]})
        lines += ["| Tone frequency | " + " | ".join(f"{level:g} dBm" for level in levels) + " |",
                  "|---|" + "---|" * len(levels)]
        for frequency in TONE_FREQUENCIES:
            cells = []
            for level in levels:
                case = next(c for c in record["calibration"]
                            if c["level_dbm"] == level and c["frequency"] == frequency)
                cells.append(outcome(case))
            lines.append(f"| {frequency / 1e9:.3f} GHz | " + " | ".join(cells) + " |")
        lines.append("")
    return lines


def failure_section(records):
    rows = failures(records)
    lines = ["## Failures", ""]
    p1db_low = [(name, record) for name, record in records.items()
                if any(record[key] is not None and record[key] < STRETCH_P1DB_DBM for key in ("p1db_model", "p1db_core"))]
    if p1db_low:
        lines += ["P1dB below the 24 dBm stretch row: " + ", ".join(name for name, _ in p1db_low) + ".", ""]
    for name, record in records.items():
        case = nominal_case(record)
        passing, applied = TOP_BENCH[name]
        if case["passing"] != passing or case["code"] != applied or case["err"]:
            lines += [f"At {name} the calibration at 2.45 GHz and 0 dBm does not match the top bench's "
                      f"(codes {', '.join(map(str, case['passing'])) or 'none'} passing here against "
                      f"{', '.join(map(str, passing))}).", ""]
    departures = [departure(record["compression_model"], record["compression_core"]) for record in records.values()]
    departures = [level for level in departures if level is not None]
    if departures:
        lines += [f"The model's compression is more than 0.1 dB off the transistors' from {min(departures):g} dBm at",
                  "some corner, for the reason given under compression, so its P1dB is not the IP's.", ""]
    if not rows:
        return lines + ["Every calibration case applied a code with at least 20 dB of band-worst isolation on the transistors.", ""]
    every = sorted({case["level_dbm"] for record in records.values() for case in record["calibration"]})
    lines += [f"These calibrations end in cal_err, are not covered by a tone check, or apply a code with less",
              f"than {LIMIT_DB:g} dB of band-worst isolation on the transistors (model and transistors as above).", "",
              "| Corner | Tone frequency | Levels | Outcome |", "|---|---|---|---|"]
    for name, frequency, levels, text in rows:
        lines.append(f"| {name} | {frequency / 1e9:.3f} GHz | {levels_text(levels, every)} | {text} |")
    return lines + [""]


def report(runs, output, command, date, commit):
    records = {}
    for name in CORNERS:
        path = Path(runs) / name / "records.json"
        try:
            records[name] = json.loads(path.read_text())
        except (OSError, ValueError) as error:
            raise ModelError(f"cannot read {path}: {error}") from error
        for key in ("compression_model", "compression_core", "band", "calibration", "tone_checks", "trips"):
            if key not in records[name]:
                raise ModelError(f"{path}: no {key}")
    lines = [
        "<!-- generated by arbmeas/model_records.py from the model_records bench; edit the generator, not this file -->",
        "",
        "# Model records",
        "",
        "These records run the IP with its drawn core replaced by the Verilog-A model (ip/sw_unit.va in",
        "ip/sw_core_model.spice), whose unit values are taken at each corner from the extracted core as",
        "the model bench does. Every other block stays as transistors. Where a record is cheap enough,",
        "the same run is made with the extracted core, and its figures are given as the transistors'.",
        "The records run outside CI.",
        "",
        f"Every figure comes from `{command}` on {date} at commit {commit}, with mismatch off.",
        "",
    ]
    lines += summary_section(records) + compression_section(records) + band_section(records)
    lines += calibration_section(records) + failure_section(records)
    Path(output).write_text("\n".join(lines).rstrip("\n") + "\n")
    return records


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    sub = parser.add_subparsers(dest="step", required=True)
    one = sub.add_parser("corner")
    one.add_argument("folder")
    one.add_argument("--driver", required=True)
    pending = sub.add_parser("next-check")
    pending.add_argument("folder")
    write = sub.add_parser("report")
    write.add_argument("runs")
    write.add_argument("--output", required=True)
    write.add_argument("--command", required=True)
    write.add_argument("--date", required=True)
    write.add_argument("--commit", required=True)
    args = parser.parse_args(argv)

    try:
        if args.step == "corner":
            record = corner(args.folder, args.driver)
            (Path(args.folder) / "records.json").write_text(json.dumps(record, indent=1))
            for label, key in (("model", "p1db_model"), ("transistors", "p1db_core")):
                found = record[key]
                print(f"P1dB, {label}: " + (f"{found:.2f} dBm" if found is not None else "not reached"))
            print(f"best code for the band on the transistors: {record['best_code']}")
            for case in record["calibration"]:
                print(f"tone {case['level_dbm']:g} dBm at {case['frequency'] / 1e9:.4f} GHz: {outcome(case)}")
            if record["p1db_model"] is not None:
                print(f"p1db_model_dbm = {record['p1db_model']:.3f}")
            if record["p1db_core"] is not None:
                print(f"p1db_core_dbm = {record['p1db_core']:.3f}")
        elif args.step == "next-check":
            model = networks(args.folder, "rec_model")
            checks, trips = gather_checks(args.folder)
            level = next_check(checks, check_levels(model, sorted(trips)).values())
            if level is not None:
                print(f"{level:g} {amplitude(level):.5f}")
        else:
            records = report(args.runs, args.output, args.command, args.date, args.commit)
            good = working_range(records, lowest=DATASHEET_LOWEST_DBM)
            print(f"tones of {DATASHEET_LOWEST_DBM:g} to 0 dBm that calibrate well everywhere: "
                  f"{', '.join(f'{f / 1e9:.3f}' for f in good) or 'none'} GHz")
    except (ModelError, ThresholdError, TopError, WrdataError, waveform.WaveformError, ValueError, OSError) as error:
        print(f"model_records: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
