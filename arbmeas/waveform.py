"""Transient waveforms written by ngspice wrdata: amplitude, envelope, compression, settling."""

import numpy as np


class WaveformError(ValueError):
    pass


def read_wrdata(path):
    """Columns of a wrdata file (wr_singlescale, wr_vecnames) as a dict of arrays."""
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise WaveformError(f"{path} is empty")

    names = [name.lower() for name in lines[0]]
    if len(names) < 2 or len(set(names)) != len(names):
        raise WaveformError(f"{path}: bad header {lines[0]}")
    rows = lines[1:]
    if len(rows) < 2:
        raise WaveformError(f"{path} has too few rows")
    if any(len(row) != len(names) for row in rows):
        raise WaveformError(f"{path}: a row does not have {len(names)} columns")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise WaveformError(f"{path}: {error}") from error
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: non-finite value")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise WaveformError(f"{path}: {names[0]} not increasing")
    return {name: data[:, index] for index, name in enumerate(names)}


def _uniform(time, signal, frequency, t_start, t_stop, points_per_period=64):
    # ngspice steps are uneven, so we resample before correlating
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.ndim != 1:
        raise WaveformError("time and signal must be 1-D arrays of one length")
    if frequency <= 0:
        raise WaveformError("frequency must be positive")
    if t_start < time[0] - 1e-15 or t_stop > time[-1] + 1e-15 or t_stop <= t_start:
        raise WaveformError(f"window {t_start:g} to {t_stop:g} s lies outside the record")
    count = int(round((t_stop - t_start) * frequency * points_per_period))
    grid = t_start + np.arange(count) / (frequency * points_per_period)
    return grid, np.interp(grid, time, signal)


def amplitude(time, signal, frequency, t_start, t_stop):
    """Peak amplitude of the tone at frequency over a window of whole periods."""
    periods = (t_stop - t_start) * frequency
    if periods < 1 - 1e-6 or abs(periods - round(periods)) > 1e-3:
        raise WaveformError(f"window holds {periods:.4f} periods, not a whole number")
    grid, values = _uniform(time, signal, frequency, t_start, t_stop)
    phase = 2 * np.pi * frequency * grid
    in_phase = 2 * np.mean(values * np.cos(phase))
    quadrature = 2 * np.mean(values * np.sin(phase))
    return float(np.hypot(in_phase, quadrature))


def envelope(time, signal, frequency, periods=1, t_start=None, t_stop=None):
    """Amplitude in consecutive windows of whole periods; returns window centres and amplitudes."""
    time = np.asarray(time, dtype=float)
    t_start = time[0] if t_start is None else t_start
    t_stop = time[-1] if t_stop is None else t_stop
    width = periods / frequency
    count = int(np.floor((t_stop - t_start) / width + 1e-9))
    if count < 1:
        raise WaveformError("record shorter than one window")
    starts = t_start + width * np.arange(count)
    amplitudes = np.array([amplitude(time, signal, frequency, s, s + width) for s in starts])
    return starts + width / 2, amplitudes


def gain_db(output_amplitude, input_amplitude):
    if output_amplitude <= 0 or input_amplitude <= 0:
        raise WaveformError("amplitudes must be positive")
    return float(20 * np.log10(output_amplitude / input_amplitude))


def compression_db(small_gain_db, large_gain_db):
    """Gain at the small level less gain at the large level, positive when the path compresses."""
    return float(small_gain_db - large_gain_db)


def crossing_time(time, signal, level, edge, after=None):
    """First time the signal crosses level on a rising or falling edge, interpolated."""
    if edge not in ("rise", "fall"):
        raise WaveformError("edge must be 'rise' or 'fall'")
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    above = signal > level
    if edge == "rise":
        hits = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        hits = np.nonzero(above[:-1] & ~above[1:])[0]
    if after is not None:
        hits = hits[time[hits + 1] > after]
    if len(hits) == 0:
        raise WaveformError(f"no {edge} crossing of {level:g}")
    k = hits[0]
    fraction = (level - signal[k]) / (signal[k + 1] - signal[k])
    return float(time[k] + fraction * (time[k + 1] - time[k]))


def settle_time(centres, amplitudes, t_reference, tolerance_db=1.0, final_windows=8, flat_db=0.1):
    """Time from t_reference until the envelope stays within tolerance_db of its final value.

    The final value is the mean of the last final_windows windows, which must agree with one
    another within flat_db, else the record ended before the envelope settled.
    """
    centres = np.asarray(centres, dtype=float)
    amplitudes = np.asarray(amplitudes, dtype=float)
    if len(centres) != len(amplitudes) or len(centres) <= final_windows:
        raise WaveformError("envelope too short")
    if np.any(amplitudes <= 0):
        raise WaveformError("envelope has a zero window")

    decibels = 20 * np.log10(amplitudes)
    tail = decibels[-final_windows:]
    if tail.max() - tail.min() > flat_db:
        raise WaveformError(f"envelope still moves {tail.max() - tail.min():.3f} dB at the end of the record")
    final = 20 * np.log10(np.mean(amplitudes[-final_windows:]))

    after = centres > t_reference
    if not after.any():
        raise WaveformError("no envelope after the reference time")
    outside = after & (np.abs(decibels - final) > tolerance_db)
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    return float(centres[last + 1] - t_reference)
