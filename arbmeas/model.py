"""sw_unit parameters from the core's own runs, and the model's isolation against the transistors'."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from arbmeas.sparams import band_db, read_wrdata

FREQUENCY = 2.45e9
OMEGA = 2 * math.pi * FREQUENCY
PORTS = ("vna", "vnb", "vr1", "vr2")
NODES = ("na", "nb", "r1", "r2")
UNITS = {"na": 2, "nb": 2, "r1": 1, "r2": 1}
TRIM_NODES = ("na", "nb")
BITS = (0, 1, 2)
CODES = range(8)
ANT, TX = 1, 2


class ModelError(ValueError):
    pass


# files

def read_columns(path):
    """Columns of an ngspice wrdata file, a complex vector's two columns joined into one."""
    path = Path(path)
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error}") from error
    if len(lines) < 2:
        raise ModelError(f"{path} has no data")
    names = lines[0]
    try:
        data = np.array([[float(value) for value in row] for row in lines[1:]])
    except ValueError as error:
        raise ModelError(f"{path}: {error}") from error
    if data.ndim != 2 or data.shape[1] != len(names):
        raise ModelError(f"{path}: rows do not match the {len(names)} names")
    if not np.all(np.isfinite(data)):
        raise ModelError(f"{path}: non-finite value")

    columns = {names[0]: data[:, 0]}
    index = 1
    while index < len(names):
        name = names[index]
        if index + 1 < len(names) and names[index + 1] == name:
            columns[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            columns[name] = data[:, index]
            index += 1
    return columns


def admittance(folder, prefix):
    """The core's 4 by 4 admittance matrix at 2.45 GHz, one file for each driven node."""
    matrix = np.zeros((len(PORTS), len(PORTS)), dtype=complex)
    for column, driven in enumerate(PORTS):
        table = read_columns(Path(folder) / f"{prefix}_{driven}.txt")
        frequency = table.get("frequency")
        if frequency is None or len(frequency) != 1 or abs(frequency[0] / FREQUENCY - 1) > 1e-6:
            raise ModelError(f"{prefix}_{driven}: expected one point at {FREQUENCY:g} Hz")
        for row, port in enumerate(PORTS):
            name = f"i({port})"
            if name not in table or not np.iscomplexobj(table[name]):
                raise ModelError(f"{prefix}_{driven}: no complex column {name}")
            # a source's current flows into its + terminal, so the node draws minus that
            matrix[row, column] = -table[name][0]
    return matrix


def dc_curve(folder, port):
    table = read_columns(Path(folder) / f"core_dc_{port}.txt")
    name = f"i({port})"
    if "v-sweep" not in table or name not in table:
        raise ModelError(f"core_dc_{port}: needs v-sweep and {name}")
    voltage = np.real(table["v-sweep"])
    if len(voltage) < 3 or np.any(np.diff(voltage) <= 0):
        raise ModelError(f"core_dc_{port}: sweep not increasing")
    return voltage, -np.real(table[name])


# parameters

def current_limit(voltage, current, resistance, v_max):
    """Least-squares isat of i = isat tanh(v / (resistance isat)) over 0 to v_max."""
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    used = (voltage >= 0) & (voltage <= v_max * (1 + 1e-9))
    if used.sum() < 3:
        raise ModelError("fewer than three points for the current limit")
    voltage, current = voltage[used], current[used]
    peak = current.max()
    if peak <= 0 or resistance <= 0:
        raise ModelError("no positive current to fit")

    def error(limits):
        model = limits[:, None] * np.tanh(voltage[None, :] / (resistance * limits[:, None]))
        return ((model - current[None, :]) ** 2).sum(axis=1)

    grid = peak * np.geomspace(0.2, 5.0, 2001)
    best = grid[np.argmin(error(grid))]
    if best in (grid[0], grid[-1]):
        raise ModelError("current limit at the edge of its search range")
    fine = best * np.linspace(0.998, 1.002, 401)
    return float(fine[np.argmin(error(fine))])


def node_parameters(rx, tx, curves, v_max):
    """Unit values for each node from the receive-mode matrices by code, the transmit one and DC curves."""
    parameters = {}
    for index, node in enumerate(NODES):
        units = UNITS[node]
        base = rx[0][index, index] / units
        conductance = tx[index, index].real
        if conductance <= 0:
            raise ModelError(f"{node}: transmit-mode conductance {conductance:g} S is not positive")
        resistance = units / conductance
        voltage, current = curves[node]
        values = {
            "ron": resistance,
            "isat": current_limit(voltage, current / units, resistance, v_max),
            "coff": base.imag / OMEGA,
            "goff": base.real,
        }
        if node in TRIM_NODES:
            for bit in BITS:
                step = rx[1 << bit][index, index] / units - base
                values[f"ctrim{bit}"] = step.imag / OMEGA
                values[f"gtrim{bit}"] = step.real
        if values["coff"] <= 0 or values["goff"] <= 0:
            raise ModelError(f"{node}: C_OFF {values['coff']:g} F or G_OFF {values['goff']:g} S not positive")
        parameters[node] = values
    return parameters


def predicted(values, code):
    """C and G of one unit at a code, as sw_unit computes them."""
    capacitance = values["coff"]
    conductance = values["goff"]
    for bit in BITS:
        if code >> bit & 1:
            capacitance += values.get(f"ctrim{bit}", 0.0)
            conductance += values.get(f"gtrim{bit}", 0.0)
    return capacitance, conductance


def superposition_error(parameters, rx):
    """Worst |Y model - Y core| over codes and trimmed nodes, over |Y core|."""
    worst = 0.0
    for index, node in enumerate(NODES):
        units = UNITS[node]
        for code in CODES:
            capacitance, conductance = predicted(parameters[node], code)
            model = units * (conductance + 1j * OMEGA * capacitance)
            core = rx[code][index, index]
            worst = max(worst, abs(model - core) / abs(core))
    return worst


def coupling_ratio(matrices):
    """Largest off-diagonal admittance over the smaller of its two diagonal entries."""
    worst = 0.0
    for matrix in matrices:
        for i in range(len(PORTS)):
            for j in range(len(PORTS)):
                if i != j:
                    worst = max(worst, abs(matrix[i, j]) / min(abs(matrix[i, i]), abs(matrix[j, j])))
    return worst


def write_parameters(path, parameters):
    lines = ["* sw_unit values from the core's runs at this corner, written by arbmeas.model"]
    for node in NODES:
        names = ["ron", "isat", "coff", "goff"]
        if node in TRIM_NODES:
            names += [f"{kind}{bit}" for kind in ("ctrim", "gtrim") for bit in BITS]
        for name in names:
            lines.append(f".param unit_{node}_{name}={parameters[node][name]:.9e}")
    Path(path).write_text("\n".join(lines) + "\n")


def characterize(folder, v_max):
    folder = Path(folder)
    rx = {code: admittance(folder, f"core_rx_code{code}") for code in CODES}
    tx = admittance(folder, "core_tx")
    curves = {node: dc_curve(folder, port) for node, port in zip(NODES, PORTS)}
    parameters = node_parameters(rx, tx, curves, v_max)
    return parameters, superposition_error(parameters, rx), coupling_ratio(list(rx.values()))


# agreement

def isolation_db(path):
    network = read_wrdata(path)
    if network.nports != 3:
        raise ModelError(f"{path}: {network.nports} ports, not 3")
    return -band_db(network, TX, ANT, f_lo=FREQUENCY, f_hi=FREQUENCY)


def agreement(core, model):
    """Per-code model minus core isolation, and the code with the largest magnitude."""
    if sorted(core) != sorted(model) or not core:
        raise ModelError("the two views were not run at the same codes")
    errors = {code: model[code] - core[code] for code in sorted(core)}
    worst = max(errors, key=lambda code: (abs(errors[code]), -code))
    return errors, worst


def compare(folder):
    folder = Path(folder)
    core = {code: isolation_db(folder / f"ring_core_code{code}.txt") for code in CODES}
    model = {code: isolation_db(folder / f"ring_model_code{code}.txt") for code in CODES}
    errors, worst = agreement(core, model)
    return core, model, errors, worst


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("step", choices=("characterize", "compare"))
    parser.add_argument("folder")
    parser.add_argument("--vdd", type=float, default=1.8)
    args = parser.parse_args(argv)

    try:
        if args.step == "characterize":
            parameters, residual, coupling = characterize(args.folder, args.vdd)
            write_parameters(Path(args.folder) / "model_params.spice", parameters)
            for node in NODES:
                values = parameters[node]
                line = (f"unit at {node}: ron {values['ron']:.4f} ohm, isat {values['isat'] * 1e3:.1f} mA, "
                        f"C_OFF {values['coff'] * 1e15:.2f} fF, G_OFF {values['goff'] * 1e6:.2f} uS")
                if node in TRIM_NODES:
                    line += ", trim bits " + ", ".join(
                        f"{values[f'ctrim{bit}'] * 1e15:.2f} fF {values[f'gtrim{bit}'] * 1e6:.2f} uS" for bit in BITS)
                print(line)
            print(f"bit superposition, worst admittance error over the eight codes {residual * 100:.3f} percent")
            print(f"largest coupling between core nodes, against a node's own admittance {coupling * 100:.2f} percent")
        else:
            core, model, errors, worst = compare(args.folder)
            for code in CODES:
                print(f"code {code}: isolation at 2.45 GHz, transistors {core[code]:.3f} dB, "
                      f"model {model[code]:.3f} dB, model minus transistors {errors[code]:+.3f} dB")
            print(f"worst at code {worst}")
            print(f"iso_error_db = {abs(errors[worst]):.4f}")
    except (ModelError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
