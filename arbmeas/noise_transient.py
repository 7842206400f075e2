"""Noise transient of the calibration analog: source sizes from the noise estimate, decisions, and the fit of offset and sigma."""

import argparse
import math
import os
import re
import sys
from pathlib import Path
from statistics import NormalDist

import numpy as np

from arbmeas import noise
from arbmeas.threshold import ThresholdError, firings
from arbmeas.top import TopError, column, read_table

BOLTZMANN = 1.380649e-23
NORMAL = NormalDist()

# firings of the bench: the flush and the tone check, then the silent search or the fired levels
LEAD_FIRINGS = 2
SEARCH_FIRINGS = 7
QUIET_FIRINGS = 4
READ_BEFORE_S = 1e-9

# search levels within this distance of the trip set the latch inputs' slope
SLOPE_SPAN_DB = 2.1

# a held source is flat within 1 percent up to this fraction of its draw rate
FLAT_SHARE = 0.055

SIDES = ("sense", "ref")
DETECTOR = "onoise.m.xcal.xdet.xmdet{side}.msky130_fd_pr__nfet_01v8"
GATE = "onoise_r.xcal.xdet.xrg{side}"
LOADS = ("onoise_r.xcal.xdet.xrload{side}1", "onoise_r.xcal.xdet.xrload{side}2")
RESISTOR_PARTS = ("rbody_thermal", "rhead_thermal")


class NoiseTransientError(ValueError):
    pass


# values that the deck prints and that the include sets

def read_params(path):
    """The .param lines of a deck, as numbers."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NoiseTransientError(f"cannot read {path}: {error}") from error
    values = {}
    for match in re.finditer(r"^\.param\s+(\w+)\s*=\s*([-+0-9.eE]+)\s*$", text, re.MULTILINE):
        values[match.group(1)] = float(match.group(2))
    return values


def need(values, name, where):
    if name not in values:
        raise NoiseTransientError(f"{where} lacks {name}")
    return values[name]


def read_run(folder):
    try:
        return noise.read_printed(Path(folder) / "noise_transient_run.txt")
    except noise.NoiseError as error:
        raise NoiseTransientError(str(error)) from error


def read_temperature(folder):
    try:
        text = (Path(folder) / "run.sp").read_text()
    except OSError as error:
        raise NoiseTransientError(f"cannot read the run's deck: {error}") from error
    match = re.search(r"^\.temp\s+([-+0-9.eE]+)\s*$", text, re.MULTILINE)
    if not match:
        raise NoiseTransientError(f"{folder}/run.sp has no .temp")
    return float(match.group(1))


# decisions

def decisions(table):
    """Each firing after the flush and the tone check, with the latch inputs just before it."""
    time = table["time"]
    fired = firings(time, column(table, "cmp_clk"), column(table, "cmp_out"), column(table, "vdd"),
                    column(table, "level"), column(table, "tamp"))
    if len(fired) < LEAD_FIRINGS:
        raise NoiseTransientError(f"{len(fired)} firings, fewer than the flush and the tone check")
    if fired[1]["fail"]:
        raise NoiseTransientError("the tone check failed with the tone present")
    latch = column(table, "xcal.xcmp.s2p") - column(table, "xcal.xcmp.s2n")
    for firing in fired:
        firing["latch"] = float(np.interp(firing["time"] - READ_BEFORE_S, time, latch))
    return fired[LEAD_FIRINGS:]


def search_figures(search):
    """Silent trip from the search's bracket, and the latch inputs' slope near it, in V/dB."""
    if len(search) != SEARCH_FIRINGS:
        raise NoiseTransientError(f"{len(search)} search firings, the bench plans {SEARCH_FIRINGS}")
    failed = [f["level"] for f in search if f["fail"]]
    passed = [f["level"] for f in search if not f["fail"]]
    if not failed or not passed:
        raise NoiseTransientError("the trip lies outside the search span")
    low, high = max(failed), min(passed)
    if low >= high:
        raise NoiseTransientError(f"decisions contradict: fail at {low:+.4f} dB, pass at {high:+.4f} dB")
    trip = 0.5 * (low + high)
    # The latch inputs follow the detected power, so a parabola, not a line, fits them in dB.
    near = [f for f in search if abs(f["level"] - trip) <= SLOPE_SPAN_DB]
    levels = np.array([f["level"] for f in near])
    if len(near) < 4 or np.ptp(levels) < 1.0:
        raise NoiseTransientError("too few search levels near the trip for a slope")
    slope = -np.polyval(np.polyder(np.polyfit(levels, [f["latch"] for f in near], 2)), trip)
    if slope <= 0:
        raise NoiseTransientError("the latch inputs do not rise with the leakage")
    return trip, float(slope), high - low


def fired_counts(fired, trip_db, fire_db):
    """Firings and wrong decisions at the level above the trip and at the one below."""
    counts = {"above": [0, 0], "below": [0, 0]}
    for firing in fired:
        offset = firing["level"] - trip_db
        if abs(abs(offset) - fire_db) > 1e-3:
            raise NoiseTransientError(f"firing at {firing['time'] * 1e9:.1f} ns sits at {offset:+.4f} dB "
                                      f"from the trip, not at {fire_db:.4f} dB either side")
        side = "above" if offset > 0 else "below"
        counts[side][0] += 1
        # above the trip the leakage is lower, so the right decision is a pass
        counts[side][1] += firing["fail"] if side == "above" else not firing["fail"]
    for side, (count, _) in counts.items():
        if not count:
            raise NoiseTransientError(f"no firing {side} the trip")
    return counts


def quiet_slope(quiet, trip_db, fire_db):
    """Chord of the latch inputs over the two fired levels, in V/dB, from the silent firings ahead of the noise."""
    if len(quiet) != QUIET_FIRINGS:
        raise NoiseTransientError(f"{len(quiet)} quiet firings, the bench plans {QUIET_FIRINGS}")
    counts = fired_counts(quiet, trip_db, fire_db)
    if counts["above"][1] or counts["below"][1]:
        raise NoiseTransientError("a quiet firing decided wrongly")
    above = [f["latch"] for f in quiet if f["level"] > trip_db]
    below = [f["latch"] for f in quiet if f["level"] < trip_db]
    if np.ptp(above) > 1e-3 or np.ptp(below) > 1e-3:
        raise NoiseTransientError("the quiet latch inputs at one level differ by more than 1 mV")
    slope = (np.mean(below) - np.mean(above)) / (2 * fire_db)
    lines = [f"quiet firings: latch inputs {1e3 * np.mean(above):+.2f} mV above the trip and "
             f"{1e3 * np.mean(below):+.2f} mV below, a chord of {1e3 * slope:.3f} mV/dB"]
    return float(slope), lines


# fit

def fit(errors_above, count_above, errors_below, count_below, fire_db):
    """Sigma and offset of the trip in dB from the error rates at fire_db either side, with their 1-sigma errors.

    With the noisy trip at the silent one plus shift, the rates are
    p+ = Phi(-(d - shift)/sigma) and p- = Phi(-(d + shift)/sigma), so
    sigma = 2d / (z+ + z-) and shift = d (z- - z+) / (z+ + z-) with z = Phi^-1(1 - p).
    """
    rates = []
    for errors, count in ((errors_above, count_above), (errors_below, count_below)):
        if count <= 0 or not 0 < errors < count:
            raise NoiseTransientError(f"{errors} errors in {count} firings leave no rate to fit")
        rates.append(errors / count)
    z_above, z_below = (NORMAL.inv_cdf(1 - rate) for rate in rates)
    total = z_above + z_below
    if total <= 0:
        raise NoiseTransientError("the error rates sum to more than one, so the levels do not bracket the trip")
    sigma = 2 * fire_db / total
    shift = fire_db * (z_below - z_above) / total

    def z_variance(rate, count, z):
        return rate * (1 - rate) / count / NORMAL.pdf(z) ** 2

    var_above = z_variance(rates[0], count_above, z_above)
    var_below = z_variance(rates[1], count_below, z_below)
    sigma_error = sigma * math.sqrt(var_above + var_below) / total
    shift_error = 2 * fire_db / total ** 2 * math.sqrt(z_below ** 2 * var_above + z_above ** 2 * var_below)
    return {"p_above": rates[0], "p_below": rates[1], "sigma_db": sigma, "sigma_error_db": sigma_error,
            "shift_db": shift, "shift_error_db": shift_error}


def sigma_error_share(z, count):
    """Relative 1-sigma error of the fitted sigma with both levels at z sigma and count firings each."""
    rate = NORMAL.cdf(-z)
    return math.sqrt(2 * rate * (1 - rate) / count) / NORMAL.pdf(z) / (2 * z)


# source sizes

def weighted_variances(folder, hold_s, names, draw_s=None):
    """Double-sampled variance at the latch inputs of each named generator, as the estimate weights it."""
    table = read_table(Path(folder) / "noise_m3.txt")
    frequency = table["frequency"]
    grid = noise.fine_grid(frequency)
    weight = 4 * np.sin(np.pi * grid * hold_s) ** 2
    if draw_s is not None:
        weight = weight * np.sinc(grid * draw_s) ** 2
    result = {}
    for name in names:
        if name not in table:
            raise NoiseTransientError(f"the noise run has no column {name}")
        result[name] = noise.integrate(grid, noise.resample(frequency, table[name], grid) * weight)
    return result


def source_sizes(noise_folder, silent_folder, draw_s):
    temperature_c = read_temperature(noise_folder)
    temperature_k = temperature_c + 273.15
    four_kt = 4 * BOLTZMANN * temperature_k
    try:
        _, estimate = noise.figures(noise_folder, temperature_c)
        fired = decisions(read_table(Path(silent_folder) / "noise_transient.txt"))
    except (noise.NoiseError, TopError, ThresholdError) as error:
        raise NoiseTransientError(str(error)) from error
    run = read_run(silent_folder)
    if need(run, "noise_on", "silent run") != 0:
        raise NoiseTransientError(f"{silent_folder} is not a silent run")
    trip, slope, bracket = search_figures(fired)
    hold_s = 1e-9 * estimate["sample_to_decision_ns"]

    names = {}
    for side in SIDES:
        names[f"id_{side}"] = [DETECTOR.format(side=side) + ".id"]
        names[f"flicker_{side}"] = [DETECTOR.format(side=side) + ".1overf"]
        names[f"gate_{side}"] = [f"{GATE.format(side=side)}.{part}" for part in RESISTOR_PARTS]
        names[f"load_{side}"] = [f"{load.format(side=side)}.{part}" for load in LOADS for part in RESISTOR_PARTS]
    flat = [name for group in names.values() for name in group]
    plain = weighted_variances(noise_folder, hold_s, flat)
    held = weighted_variances(noise_folder, hold_s, flat, draw_s)

    def group(values, key):
        return sum(values[name] for name in names[key])

    total = (1e-6 * estimate["latch_noise_uv_m3"]) ** 2
    sources = {}
    carried = carried_held = flicker = 0.0
    for side in SIDES:
        load_ohm = need(run, f"load_{side}_ohm", "silent run")
        gate_ohm = need(run, f"gate_{side}_ohm", "silent run")
        drain_current = need(run, f"id_{side}", "silent run")
        # The load's Norton current and the channel noise both enter the drain node against
        # ac ground, so they share one transfer to the latch.
        drain_density = four_kt / load_ohm * group(plain, f"id_{side}") / group(plain, f"load_{side}")
        gate_density = four_kt / gate_ohm
        sources[f"det_{side}"] = {
            "density": drain_density,
            "note": f"{side} detector's channel, 4kT/R of its {1e-3 * load_ohm:.1f}k load times the ratio of "
                    f"the channel's to the load's noise in the estimate: "
                    f"{1e12 * math.sqrt(drain_density):.3f} pA/rtHz, "
                    f"{drain_density / (2 * 1.602176634e-19 * drain_current):.2f} times 2qI at "
                    f"{1e6 * drain_current:.2f} uA",
        }
        sources[f"gate_{side}"] = {
            "density": gate_density,
            "note": f"{side} gate resistor, 4kT/R of {gate_ohm:.0f} ohm: "
                    f"{1e12 * math.sqrt(gate_density):.3f} pA/rtHz",
        }
        carried += group(plain, f"id_{side}") + group(plain, f"gate_{side}")
        carried_held += group(held, f"id_{side}") + group(held, f"gate_{side}")
        flicker += group(plain, f"flicker_{side}")
    for source in sources.values():
        source["rms"] = math.sqrt(source["density"] / (2 * draw_s))

    fraction = carried / total
    hold_factor = carried_held / carried
    return {
        "temperature_c": temperature_c,
        "estimate": estimate,
        "sources": sources,
        "fraction": fraction,
        "hold_factor": hold_factor,
        "flicker_fraction": flicker / total,
        "trip_db": trip,
        "bracket_db": bracket,
        "slope_v_per_db": slope,
        "draw_s": draw_s,
        "fire_db": estimate["sigma_db_m3"],
    }


def sources_text(sizes, source_line):
    estimate = sizes["estimate"]
    draw_ns = 1e9 * sizes["draw_s"]
    flat_mhz = 1e-6 * FLAT_SHARE / sizes["draw_s"]
    carried_sigma = math.sqrt(sizes["fraction"] * sizes["hold_factor"])
    lines = [
        f"* generated by python3 -m arbmeas.noise_transient sources ({source_line}); do not edit",
        "",
        f"* estimate at tt and -3 dBm: {1e-3 * estimate['latch_noise_uv_m3']:.2f} mV rms on the latch inputs, "
        f"{estimate['latch_slope_mv_per_db_m3']:.2f} mV/dB, {estimate['sigma_db_m3']:.3f} dB of trip",
        f"* The sources below carry {100 * sizes['fraction']:.1f} percent of its variance, and their "
        f"{draw_ns:g} ns hold keeps {100 * sizes['hold_factor']:.2f} percent",
        f"* of that, so they should give {carried_sigma:.3f} of its sigma. The detectors' flicker noise "
        f"({100 * sizes['flicker_fraction']:.1f} percent)",
        "* and the hold and storage kT/C are not injected.",
        f".param estimate_sigma_db = {estimate['sigma_db_m3']:.4f}",
        f".param estimate_latch_mv = {1e-3 * estimate['latch_noise_uv_m3']:.4f}",
        f".param estimate_slope_mv_per_db = {estimate['latch_slope_mv_per_db_m3']:.4f}",
        f".param carried_fraction = {sizes['fraction']:.4f}",
        f".param hold_factor = {sizes['hold_factor']:.5f}",
        "",
        f"* silent trip at tt, searched to {sizes['bracket_db']:.4f} dB, and one sigma of the estimate either side",
        f".param trip_db = {sizes['trip_db']:.5f}",
        f".param fire_db = {sizes['fire_db']:.4f}",
        "",
        f"* Gaussian draws every {draw_ns:g} ns: one-sided density 2 rms^2 hold, flat within 1 percent to "
        f"{flat_mhz:.0f} MHz",
        f".param noise_hold = {sizes['draw_s']:.3e}",
    ]
    for name, source in sizes["sources"].items():
        lines.append(f"* {source['note']}, {1e9 * source['rms']:.2f} nA rms every {draw_ns:g} ns")
        lines.append(f".param {name}_rms = {source['rms']:.4e}")
    return "\n".join(lines) + "\n"


# reports

def run_figures(folder):
    """Figures of one run of the deck: the silent search, or the counts and fit of a noisy run."""
    try:
        fired = decisions(read_table(Path(folder) / "noise_transient.txt"))
    except (TopError, ThresholdError) as error:
        raise NoiseTransientError(str(error)) from error
    run = read_run(folder)
    if need(run, "noise_on", "run") == 0:
        trip, slope, bracket = search_figures(fired)
        decided = "".join("f" if f["fail"] else "p" for f in fired)
        lines = [f"silent search: decisions {decided}, trip {trip:+.4f} dB within {bracket:.4f} dB, "
                 f"latch inputs {1e3 * slope:.3f} mV/dB",
                 "latch inputs before each firing, mV: " + " ".join(f"{1e3 * f['latch']:+.2f}" for f in fired)]
        return lines, {"trip_db": trip, "latch_slope_mv_per_db": 1e3 * slope}, fired
    params = read_params(Path(folder) / "run.sp")
    trip_db = need(params, "trip_db", "run.sp")
    fire_db = need(params, "fire_db", "run.sp")
    quiet, fired = fired[:QUIET_FIRINGS], fired[QUIET_FIRINGS:]
    slope, quiet_lines = quiet_slope(quiet, trip_db, fire_db)
    counts = fired_counts(fired, trip_db, fire_db)
    figures = {"fired_above": counts["above"][0], "errors_above": counts["above"][1],
               "fired_below": counts["below"][0], "errors_below": counts["below"][1]}
    lines = [f"fired {counts['above'][0]} times at {fire_db:+.4f} dB and {counts['below'][0]} at "
             f"{-fire_db:+.4f} dB about the silent trip {trip_db:+.4f} dB: "
             f"{counts['above'][1]} and {counts['below'][1]} wrong"]
    fitted = fit(counts["above"][1], counts["above"][0], counts["below"][1], counts["below"][0], fire_db)
    compared_lines, compared = comparison(fitted, params, 1e3 * slope)
    figures.update(compared)
    return quiet_lines + lines + compared_lines, figures, fired


def comparison(fitted, params, slope_mv_per_db):
    """The fit beside the estimate, in mV on the latch inputs and in dB of trip."""
    estimate_db = need(params, "estimate_sigma_db", "run.sp")
    estimate_mv = need(params, "estimate_latch_mv", "run.sp")
    estimate_slope = need(params, "estimate_slope_mv_per_db", "run.sp")
    carried = math.sqrt(need(params, "carried_fraction", "run.sp") * need(params, "hold_factor", "run.sp"))
    fitted_mv = fitted["sigma_db"] * slope_mv_per_db
    result = {
        "sigma_db": fitted["sigma_db"],
        "sigma_error_db": fitted["sigma_error_db"],
        "sigma_mv": fitted_mv,
        "shift_db": fitted["shift_db"],
        "shift_error_db": fitted["shift_error_db"],
        "estimate_sigma_db": estimate_db,
        "estimate_sigma_mv": estimate_mv,
        "carried_share": carried,
        "expected_sigma_db": carried * estimate_db,
        "expected_sigma_mv": carried * estimate_mv,
        "ratio_mv": fitted_mv / (carried * estimate_mv),
        "ratio_db": fitted["sigma_db"] / (carried * estimate_db),
    }
    lines = [
        f"error rates {100 * fitted['p_above']:.1f} percent above the trip and {100 * fitted['p_below']:.1f} "
        f"below",
        f"fitted sigma {fitted['sigma_db']:.3f} dB +- {fitted['sigma_error_db']:.3f} dB "
        f"({100 * fitted['sigma_error_db'] / fitted['sigma_db']:.1f} percent), {fitted_mv:.2f} mV on the latch "
        f"inputs at {slope_mv_per_db:.2f} mV/dB; noisy trip {fitted['shift_db']:+.3f} +- "
        f"{fitted['shift_error_db']:.3f} dB from the silent one",
        f"estimate {estimate_db:.3f} dB, {estimate_mv:.2f} mV at {estimate_slope:.2f} mV/dB; the injected "
        f"sources carry {carried:.3f} of it: {carried * estimate_db:.3f} dB, {carried * estimate_mv:.2f} mV",
        f"fitted over carried estimate: {result['ratio_mv']:.3f} in mV, {result['ratio_db']:.3f} in dB "
        f"(agreement within a third is 0.667 to 1.333)",
    ]
    return lines, result


def fit_report(silent_folder, noisy_folder, silent_half_folder=None, noisy_half_folder=None):
    lines, silent, silent_fired = run_figures(silent_folder)
    if "trip_db" not in silent:
        raise NoiseTransientError(f"{silent_folder} is not a silent run")
    params = read_params(Path(noisy_folder) / "run.sp")
    if abs(need(params, "trip_db", "run.sp") - silent["trip_db"]) > 1e-4:
        raise NoiseTransientError(f"the noisy run fired about {params['trip_db']:+.4f} dB, the silent run "
                                  f"found {silent['trip_db']:+.4f} dB: regenerate the sources")
    noisy_lines, result, noisy_fired = run_figures(noisy_folder)
    if "fired_above" not in result:
        raise NoiseTransientError(f"{noisy_folder} is not a noisy run")
    lines += noisy_lines
    result["silent_trip_db"] = silent["trip_db"]
    result["silent_slope_mv_per_db"] = silent["latch_slope_mv_per_db"]

    if silent_half_folder:
        half_lines, half, half_fired = run_figures(silent_half_folder)
        same = [a["fail"] for a in silent_fired] == [b["fail"] for b in half_fired]
        moved = max(abs(a["latch"] - b["latch"]) for a, b in zip(silent_fired, half_fired))
        lines.append(f"silent run at half the step: {'same' if same else 'different'} decisions, trip "
                     f"{half['trip_db']:+.4f} dB, latch inputs moved by at most {1e3 * moved:.2f} mV")
        result["silent_half_same"] = int(same)
        result["silent_half_moved_mv"] = 1e3 * moved
    if noisy_half_folder:
        _, _, half_fired = run_figures(noisy_half_folder)
        if len(half_fired) > len(noisy_fired):
            raise NoiseTransientError("the noisy run at half the step fired more often than the full run")
        pairs = list(zip(noisy_fired, half_fired))
        differ = sum(a["fail"] != b["fail"] for a, b in pairs)
        moved = float(np.sqrt(np.mean([(a["latch"] - b["latch"]) ** 2 for a, b in pairs])))
        lines.append(f"noisy run at half the step, same draws: {differ} of its {len(pairs)} decisions differ "
                     f"from the full run's, latch inputs {1e3 * moved:.2f} mV rms apart")
        result["noisy_half_differ"] = differ
        result["noisy_half_compared"] = len(pairs)
        result["noisy_half_moved_mv"] = 1e3 * moved
    return lines, result


def print_figures(lines, figures):
    for line in lines:
        print(line)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("run", help="figures of one run (the bench's post script)")
    run.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    sources = commands.add_parser("sources", help="write the source sizes from a noise run and a silent run")
    sources.add_argument("--noise", required=True, help="tt run folder of the noise bench")
    sources.add_argument("--silent", required=True, help="silent run folder of this bench")
    sources.add_argument("--hold", type=float, default=1e-9, help="draw interval of the sources in s")
    sources.add_argument("--output", required=True)
    sources.add_argument("--source", required=True, help="the run that made the inputs, for the first line")
    fitted = commands.add_parser("fit", help="fit offset and sigma from a noisy run against the silent run")
    fitted.add_argument("--silent", required=True)
    fitted.add_argument("--noisy", required=True)
    fitted.add_argument("--silent-half")
    fitted.add_argument("--noisy-half")
    args = parser.parse_args(argv)
    try:
        if args.command == "run":
            lines, figures, _ = run_figures(args.folder)
            print_figures(lines, figures)
        elif args.command == "sources":
            text = sources_text(source_sizes(args.noise, args.silent, args.hold), args.source)
            Path(args.output).write_text(text)
            print(text, end="")
        else:
            print_figures(*fit_report(args.silent, args.noisy, args.silent_half, args.noisy_half))
    except (NoiseTransientError, noise.NoiseError, TopError, ThresholdError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
