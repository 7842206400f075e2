"""Noise of the calibration chain at the latch input, referred to the trip in dB, from the noise bench."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from arbmeas.top import TopError, column, read_table, rising_edges

BOLTZMANN = 1.380649e-23

# firings of the bench after the flush: the tone check without a tone and with the -3 dBm
# tone (as open-circuit amplitude), then the decisions as (tone, level in dB above the trip)
TONE_AMPLITUDE = {"m3": 0.4475, "0": 0.6325}
CHECKS = [("no_tone", 0.0), ("tone", TONE_AMPLITUDE["m3"])]
PLAN = [("m3", 0.0), ("m3", -1.0), ("m3", 1.0), ("0", 0.0), ("0", -1.0), ("0", 1.0)]
TONE_DBM = {"m3": -3, "0": 0}
READ_BEFORE_S = 1e-9
MEAN_WINDOW_S = 10e-9

# hold-node kick of the settling test
KICK_S = 10e-9
SETTLED_TOLERANCE = 0.01

# capacitance at each stored node, from the kit's MIM density of 2 fF/um2 with 0.15 um added
# to each side: the 22 by 22 um hold MIM, and at latp the 9 by 9 um storage MIM (173 fF),
# the second stage's 12/1.5 gate with its Miller part (about 80 fF), the step MIM (4 fF),
# wiring and switches
HOLD_FARAD = 0.98e-12
STORAGE_FARAD = 0.26e-12

# Devices after the storage capacitors see no correlated double sampling.
AFTER_STORAGE = re.compile(r"\.xcal\.xcmp\.x(ms2|rs2|msa|mrst|mset|mreset|mq|mout)")
SECOND_STAGE_PAIR = ".xcal.xcmp.xms2inp."

POLY_FARAD = 1e-12
POLY_TOLERANCE = 0.05
OP_TOLERANCE_V = 50e-6
SUM_TOLERANCE = 0.01
POINTS_PER_DECADE = 2000
DETECTOR_LOAD = "onoise_r.xcal.xdet.xrloadsense1.rbody_thermal"
SECOND_STAGE_LOAD = "onoise_r.xcal.xcmp.xrs2p.rbody_thermal"


class NoiseError(ValueError):
    pass


# transient

def falling_edges(time, signal, threshold):
    high = signal > threshold
    return time[1:][~high[1:] & high[:-1]]


def last_before(edges, moment, what):
    earlier = edges[edges < moment]
    if not len(earlier):
        raise NoiseError(f"no {what} before {moment * 1e9:.1f} ns")
    return earlier[-1]


def decisions(table):
    """Latch, storage and detector readings at each firing of the plan, with its timing."""
    time = table["time"]
    supply = float(np.median(column(table, "vdd")))
    edges = rising_edges(time, column(table, "cmp_clk"), 0.5 * supply)
    if len(edges) != len(CHECKS) + len(PLAN) + 1:
        raise NoiseError(f"{len(edges)} firings, the bench plans {len(CHECKS) + len(PLAN) + 1}")
    az_falls = falling_edges(time, column(table, "xcal.az"), 0.5 * supply)
    azc_falls = falling_edges(time, column(table, "xcal.xcmp.azc"), 0.5 * supply)

    def at(name, moment):
        return float(np.interp(moment, time, column(table, name)))

    readings = {}
    for (name, amplitude), edge in zip(CHECKS, edges[1:]):
        if abs(at("tamp", edge) - amplitude) > 1e-3:
            raise NoiseError(f"check firing at {edge * 1e9:.1f} ns is not at tone amplitude {amplitude:g} V")
        read = edge - READ_BEFORE_S
        readings[name] = at("xcal.xcmp.s2p", read) - at("xcal.xcmp.s2n", read)
    for (tone, level), edge in zip(PLAN, edges[1 + len(CHECKS):]):
        if abs(at("tamp", edge) - TONE_AMPLITUDE[tone]) > 1e-3 or abs(at("level", edge) - level) > 1e-3:
            raise NoiseError(f"firing at {edge * 1e9:.1f} ns is not at tone {tone}, level {level:+g} dB")
        read = edge - READ_BEFORE_S
        window = (time >= read - MEAN_WINDOW_S) & (time <= read)
        if window.sum() < 2:
            raise NoiseError(f"no samples in the detector window before {edge * 1e9:.1f} ns")
        storage_open = last_before(azc_falls, edge, "fall of azc")
        readings[(tone, level)] = {
            "latch": at("xcal.xcmp.s2p", read) - at("xcal.xcmp.s2n", read),
            "storage": at("xcal.xcmp.latp", read) - at("xcal.xcmp.latn", read),
            "detector": float(np.mean(column(table, "xcal.ref")[window] - column(table, "xcal.sense")[window])),
            "hold_s": edge - storage_open,
            "az_to_azc_s": storage_open - last_before(az_falls, storage_open, "fall of az"),
        }
    return readings


def slopes(readings, tone):
    """Changes per dB of more leakage (a lower level), at the latch, the storage and the detectors."""
    less, trip, more = (readings[(tone, level)] for level in (1.0, 0.0, -1.0))
    if not less["latch"] < trip["latch"] < more["latch"]:
        raise NoiseError(f"tone {tone}: latch input is not monotonic in leakage")
    result = {name: (more[name] - less[name]) / 2 for name in ("latch", "storage", "detector")}
    if min(result.values()) <= 0:
        raise NoiseError(f"tone {tone}: a slope has the wrong sign: {result}")
    return result


# operating points

def read_printed(path):
    """The name = value lines that ngspice's print writes."""
    values = {}
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise NoiseError(f"cannot read {path}: {error}") from error
    for line in lines:
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\S+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise NoiseError(f"{path}: unread line {line!r}")
        try:
            value = float(match.group(2))
        except ValueError as error:
            raise NoiseError(f"{path}: {error}") from error
        if not math.isfinite(value):
            raise NoiseError(f"{path}: non-finite {match.group(1)}")
        values[match.group(1)] = value
    return values


def check_operating_point(values, tone):
    def get(name):
        if name not in values:
            raise NoiseError(f"tone {tone}: operating point lacks {name}")
        return values[name]

    supply = get("v(vdd)")
    for side in ("sense", "ref"):
        if abs(get(f"out_{side}") - get(f"target_{side}")) > OP_TOLERANCE_V:
            raise NoiseError(f"tone {tone}: {side} detector at {get(f'out_{side}'):.5f} V, "
                             f"the transient's mean is {get(f'target_{side}'):.5f} V")
    for name in ("v(xcal.az)", "v(xcal.xcmp.azc)", "v(xcal.gnd_sense)", "v(xcal.gnd_ref)"):
        if get(name) > 0.1 * supply:
            raise NoiseError(f"tone {tone}: {name} is high, not the decision's state")
    for name in ("v(xcal.live_sense)", "v(xcal.live_ref)"):
        if get(name) < 0.9 * supply:
            raise NoiseError(f"tone {tone}: {name} is low, not the decision's state")
    for name in ("v(xcal.xcmp.latp)", "v(xcal.xcmp.latn)"):
        if abs(get(name) - get("v(xcal.vcm)")) > 1e-3:
            raise NoiseError(f"tone {tone}: {name} is not at vcm")


# spectra

def device_totals(names):
    """Names of the per-device output noise densities, without their generators."""
    noisy = [name for name in names if name.startswith("onoise") and name != "onoise_spectrum"]
    known = set(noisy)

    def generator(name):
        for separator in "._":
            head = name
            while separator in head:
                head = head.rsplit(separator, 1)[0]
                if head in known:
                    return True
        return False

    return [name for name in noisy if not generator(name)]


def read_spectrum(path):
    table = read_table(path)
    if "frequency" not in table:
        raise NoiseError(f"{path}: no frequency column")
    devices = device_totals(table)
    if "onoise_spectrum" not in table or not devices:
        raise NoiseError(f"{path}: no output noise")
    total = table["onoise_spectrum"] ** 2
    summed = sum(table[name] ** 2 for name in devices)
    if np.max(np.abs(summed / total - 1)) > SUM_TOLERANCE:
        raise NoiseError(f"{path}: device contributions do not add up to the output noise")
    return table, devices


def spectrum_column(table, name):
    if name not in table:
        raise NoiseError(f"no noise column {name}")
    return table[name]


def fine_grid(frequency):
    decades = math.log10(frequency[-1] / frequency[0])
    return np.logspace(math.log10(frequency[0]), math.log10(frequency[-1]), int(decades * POINTS_PER_DECADE) + 1)


def resample(frequency, density, grid):
    """Power density on the fine grid, interpolated in log-log."""
    power = np.maximum(density ** 2, 1e-60)
    return np.exp(np.interp(np.log(grid), np.log(frequency), np.log(power)))


def integrate(grid, power):
    return float(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(grid)))


def latch_noise(table, devices, hold_s):
    """Variance at the latch input: double-sampled ahead of the storage, sampled once after it."""
    frequency = table["frequency"]
    after = [name for name in devices if AFTER_STORAGE.search(name)]
    if not any(SECOND_STAGE_PAIR in name for name in after):
        raise NoiseError("the second stage's pair is not among the noise sources")
    ahead = [name for name in devices if name not in after]
    grid = fine_grid(frequency)
    weight = 4 * np.sin(np.pi * grid * hold_s) ** 2
    ahead_power = resample(frequency, np.sqrt(sum(table[name] ** 2 for name in ahead)), grid)
    after_power = resample(frequency, np.sqrt(sum(table[name] ** 2 for name in after)), grid)
    contributions = {name: integrate(grid, resample(frequency, table[name], grid) * weight) for name in ahead}
    contributions.update({name: integrate(grid, resample(frequency, table[name], grid)) for name in after})
    return integrate(grid, ahead_power * weight), integrate(grid, after_power), contributions


def corner_frequency(frequency, density, reference_hz=1e4):
    """Frequency where a white source's output falls 3 dB below its level at reference_hz."""
    level = np.interp(reference_hz, frequency, density)
    below = np.nonzero((frequency > reference_hz) & (density < level / math.sqrt(2)))[0]
    if not len(below) or level <= 0:
        raise NoiseError("no 3 dB corner inside the sweep")
    index = below[0]
    points = np.log(frequency[index - 1:index + 1])
    values = density[index - 1:index + 1]
    return float(np.exp(np.interp(level / math.sqrt(2), values[::-1], points[::-1])))


def noise_bandwidth(frequency, density, reference_hz=1e4):
    grid = fine_grid(frequency)
    level = np.interp(reference_hz, frequency, density)
    return integrate(grid, resample(frequency, density, grid)) / level ** 2


# hold-node settling

def hold_residual(table, az_to_azc_s):
    """Detector gain from its hold node, and the part of a hold step that the storage misses."""
    time = table["time"]
    hold = column(table, "xcal.xdet.bsense")
    sense = column(table, "xcal.sense")
    preamp = column(table, "xcal.xcmp.dinn") - column(table, "xcal.xcmp.dinp")
    before = KICK_S - 1e-9

    def change(signal, moment):
        return float(np.interp(moment, time, signal) - np.interp(before, time, signal))

    end = time[-1]
    final = change(preamp, end)
    if final == 0 or abs(change(preamp, end - 100e-9) / final - 1) > SETTLED_TOLERANCE:
        raise NoiseError("the preamp has not settled after the hold kick")
    if change(hold, end) == 0:
        raise NoiseError("the hold kick did not reach the hold node")
    gain = change(sense, end) / change(hold, end)
    stored = change(preamp, KICK_S + az_to_azc_s) / final
    return gain, 1 - stored


# figures

def tone_figures(folder, tone, readings, temperature_k, hold_gain, hold_miss):
    check_operating_point(read_printed(Path(folder) / f"noise_op_{tone}.txt"), tone)
    slope = slopes(readings, tone)
    trip = readings[(tone, 0.0)]
    table, devices = read_spectrum(Path(folder) / f"noise_{tone}.txt")
    ahead, after, contributions = latch_noise(table, devices, trip["hold_s"])

    chain_gain = slope["latch"] / slope["detector"]
    second_stage_gain = slope["latch"] / slope["storage"]
    storage = 2 * BOLTZMANN * temperature_k / STORAGE_FARAD * second_stage_gain ** 2
    hold = 2 * BOLTZMANN * temperature_k / HOLD_FARAD * (hold_gain * hold_miss * chain_gain) ** 2
    total = ahead + after + storage + hold
    sigma_db = math.sqrt(total) / slope["latch"]

    detector_table, _ = read_spectrum(Path(folder) / f"noise_detector_{tone}.txt")
    detector = detector_table["onoise_spectrum"]
    grid = fine_grid(detector_table["frequency"])
    weight = 4 * np.sin(np.pi * grid * trip["hold_s"]) ** 2
    detector_alone = integrate(grid, resample(detector_table["frequency"], detector, grid) * weight)

    parts = {"double_sampled": ahead, "second_stage": after, "storage_ktc": storage, "hold_ktc": hold}
    lines = [f"tone {TONE_DBM[tone]} dBm: latch input {1e3 * trip['latch']:+.3f} mV at the trip, "
             f"{1e3 * slope['latch']:.3f} mV/dB, detectors {1e3 * slope['detector']:.4f} mV/dB"]
    for name, power in sorted(contributions.items(), key=lambda pair: -pair[1])[:6]:
        lines.append(f"  {name.split('onoise', 1)[1].lstrip('._')}: {100 * power / total:.1f} percent")
    figures = {f"{name}_uv_{tone}": 1e6 * math.sqrt(power) for name, power in parts.items()}
    figures.update({
        f"second_stage_gain_{tone}": second_stage_gain,
        f"slope_mv_per_db_{tone}": 1e3 * slope["detector"],
        f"latch_slope_mv_per_db_{tone}": 1e3 * slope["latch"],
        f"latch_noise_uv_{tone}": 1e6 * math.sqrt(total),
        f"storage_noise_uv_{tone}": 1e6 * math.sqrt(total) / second_stage_gain,
        f"noise_uv_{tone}": 1e6 * math.sqrt(total) / chain_gain,
        f"detector_noise_uv_{tone}": 1e6 * math.sqrt(detector_alone),
        f"sigma_db_{tone}": sigma_db,
        f"sigma3_db_{tone}": 3 * sigma_db,
    })
    bandwidths = {
        "detector_corner_mhz": 1e-6 * corner_frequency(
            detector_table["frequency"], spectrum_column(detector_table, DETECTOR_LOAD)),
        "chain_corner_mhz": 1e-6 * corner_frequency(table["frequency"], spectrum_column(table, DETECTOR_LOAD)),
        "second_stage_corner_mhz": 1e-6 * corner_frequency(
            table["frequency"], spectrum_column(table, SECOND_STAGE_LOAD)),
        "chain_noise_bandwidth_mhz": 1e-6 * noise_bandwidth(table["frequency"], spectrum_column(table, DETECTOR_LOAD)),
    }
    return lines, figures, bandwidths


def poly_check(folder, temperature_k):
    values = read_printed(Path(folder) / "noise_poly.txt")
    if "onoise_total" not in values:
        raise NoiseError("noise_poly.txt lacks onoise_total")
    expected = math.sqrt(BOLTZMANN * temperature_k / POLY_FARAD)
    ratio = values["onoise_total"] / expected
    if abs(ratio - 1) > POLY_TOLERANCE:
        raise NoiseError(f"poly resistor beside 1 pF gives {ratio:.3f} of kT/C")
    return ratio


def figures(folder, temperature_c):
    temperature_k = temperature_c + 273.15
    readings = decisions(read_table(Path(folder) / "noise_tran.txt"))
    trip = readings[("m3", 0.0)]
    hold_gain, hold_miss = hold_residual(read_table(Path(folder) / "noise_step.txt"), trip["az_to_azc_s"])
    lines = [f"poly resistor beside 1 pF: {poly_check(folder, temperature_k):.3f} of kT/C",
             f"storage opens {1e9 * trip['az_to_azc_s']:.0f} ns after az and {1e9 * trip['hold_s']:.0f} ns "
             f"before the decision, and misses {100 * hold_miss:.1f} percent of a hold step"]
    result = {"sample_to_decision_ns": 1e9 * trip["hold_s"], "az_to_storage_ns": 1e9 * trip["az_to_azc_s"],
              "hold_miss_percent": 100 * hold_miss}
    for tone in ("m3", "0"):
        tone_lines, tone_figures_, bandwidths = tone_figures(folder, tone, readings, temperature_k,
                                                             hold_gain, hold_miss)
        lines += tone_lines
        result.update(tone_figures_)
    result.update(bandwidths)
    result["second_stage_pole_ns"] = 1e3 / (2 * math.pi * bandwidths["second_stage_corner_mhz"])
    result.update(check_figures(readings, 1e-6 * result["latch_noise_uv_m3"]))
    lines.append(f"tone check: step {result['check_step_mv']:.2f} mV, swing at -3 dBm "
                 f"{result['check_swing_mv']:.2f} mV at the latch inputs")
    return lines, result


def check_figures(readings, latch_noise):
    """Tone-check step and reference swing at the latch inputs, positive toward fail.

    Without a tone the latch inputs hold the step alone; with the -3 dBm tone the reference
    detector's swing pulls them back toward pass.
    """
    step = readings["no_tone"]
    swing = step - readings["tone"]
    if swing <= 0:
        raise NoiseError(f"the -3 dBm tone moves the tone check toward fail by {-1e3 * swing:.2f} mV")
    return {
        "check_step_mv": 1e3 * step,
        "check_swing_mv": 1e3 * swing,
        "check_step_of_swing": step / swing,
        "tone_check_step_sigmas": step / latch_noise,
        "tone_check_margin_sigmas": (swing - step) / latch_noise,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--temp", type=float, default=None, help="temperature in C, else SIGNOFF_TEMP")
    args = parser.parse_args(argv)
    temperature = args.temp
    if temperature is None:
        if "SIGNOFF_TEMP" not in os.environ:
            print("error: no temperature (SIGNOFF_TEMP or --temp)", file=sys.stderr)
            return 1
        temperature = float(os.environ["SIGNOFF_TEMP"])
    try:
        lines, result = figures(args.folder, temperature)
    except (TopError, NoiseError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
