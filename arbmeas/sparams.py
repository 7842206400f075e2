"""S-parameter files written by ngspice wrdata, read into scikit-rf."""

import math
import re

import numpy as np
import skrf

NAME = re.compile(r"^s_(\d+)_(\d+)$")


class WrdataError(ValueError):
    pass


def _parse_header(tokens):
    # wrdata names a complex vector twice, once for the real and once for the imaginary column
    if len(tokens) < 3 or tokens[0].lower() != "frequency":
        raise WrdataError("header must start with frequency and name S-parameters")
    names = tokens[1:]
    if len(names) % 2:
        raise WrdataError("odd number of S-parameter columns")
    pairs = []
    for real_name, imag_name in zip(names[0::2], names[1::2]):
        if real_name != imag_name:
            raise WrdataError(f"columns {real_name} and {imag_name} do not pair up")
        match = NAME.match(real_name.lower())
        if not match:
            raise WrdataError(f"unexpected column {real_name}")
        pairs.append((int(match.group(1)), int(match.group(2))))

    ports = math.isqrt(len(pairs))
    expected = {(i, j) for i in range(1, ports + 1) for j in range(1, ports + 1)}
    if ports * ports != len(pairs) or set(pairs) != expected:
        raise WrdataError(f"S-parameter names do not form a square matrix: {pairs}")
    return ports, pairs


def read_wrdata(path, z0=50.0):
    """Read an ngspice sp wrdata file (wr_singlescale, wr_vecnames) into a Network."""
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise WrdataError(f"{path} is empty")

    ports, pairs = _parse_header(lines[0])
    width = 1 + 2 * len(pairs)
    rows = lines[1:]
    if not rows:
        raise WrdataError(f"{path} has no data rows")
    try:
        data = np.array([[float(value) for value in row] for row in rows if len(row) == width])
    except ValueError as error:
        raise WrdataError(f"{path}: {error}") from error
    if len(data) != len(rows):
        raise WrdataError(f"{path}: a row does not have {width} columns")
    if not np.all(np.isfinite(data)):
        raise WrdataError(f"{path}: non-finite value")

    frequency = data[:, 0]
    if np.any(np.diff(frequency) <= 0):
        raise WrdataError(f"{path}: frequency not increasing")

    s = np.zeros((len(frequency), ports, ports), dtype=complex)
    for index, (i, j) in enumerate(pairs):
        s[:, i - 1, j - 1] = data[:, 1 + 2 * index] + 1j * data[:, 2 + 2 * index]

    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=s, z0=z0)


def band_db(network, to_port, from_port, f_lo=2.4e9, f_hi=2.5e9, worst="min"):
    """|S(to, from)| in dB over [f_lo, f_hi], ports from 1; worst is min or max."""
    if worst not in ("min", "max"):
        raise ValueError("worst must be 'min' or 'max'")
    ports = network.nports
    if not (1 <= to_port <= ports and 1 <= from_port <= ports):
        raise ValueError(f"port out of range for a {ports}-port network")

    frequency = network.f
    if frequency.min() > f_lo * (1 + 1e-9) or frequency.max() < f_hi * (1 - 1e-9):
        raise ValueError(f"sweep {frequency.min():g} to {frequency.max():g} Hz does not cover the band")
    band = (frequency >= f_lo * (1 - 1e-9)) & (frequency <= f_hi * (1 + 1e-9))
    if not band.any():
        raise ValueError(f"no points between {f_lo:g} and {f_hi:g} Hz")

    magnitude = np.abs(network.s[band, to_port - 1, from_port - 1])
    if np.any(magnitude == 0):
        raise ValueError("zero transmission, no dB value")
    decibels = 20 * np.log10(magnitude)
    return float(decibels.min() if worst == "min" else decibels.max())
