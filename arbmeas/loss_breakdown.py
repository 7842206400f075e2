"""Receive-loss breakdown: the power each element of the RF path takes at 2.45 GHz, from a sparam_rx run's deck."""

import argparse
import importlib.util
import math
import os
import re
import subprocess
import sys

from arbmeas.spread import circuits_revision

FREQUENCY = 2.45e9
PORT_OHMS = 50.0
SOURCE_VOLTS = 2.0
COIL_Q = 12.0
ROUTE_OHMS = 0.2

CORE_NODES = ("na", "nb", "r1", "r2")
TAP_NODES = ("rx", "tx")
SECTIONS = {"xring": ("xs1", "xs2", "xs3", "xs4"), "xrx": ("xs5", "xhalf")}
TANKS = ("xtank1", "xtank2", "xtank3", "xtank4")


class BreakdownError(ValueError):
    pass


def load_generator(root):
    path = os.path.join(root, "ip", "sw_core_gen.py")
    spec = importlib.util.spec_from_file_location("sw_core_gen", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def code_bits(code):
    if not 0 <= code <= 7:
        raise BreakdownError(f"code {code} outside 0 to 7")
    return [(code >> bit) & 1 for bit in range(3)]


def coil_values(deck):
    """Series loss of every coil of the RF path, by its vector path, read from the deck's own parents."""
    # the coil model fixes its resistance at 2.45 GHz, whatever the analysis frequency
    omega = 2 * math.pi * FREQUENCY
    values = {}
    for parent, sections in SECTIONS.items():
        body = subckt_body(deck, {"xring": "tx_ring", "xrx": "rx_branch"}[parent])
        for section in sections:
            match = re.search(rf"^{section}\s+\S+\s+\S+\s+\S+\s+qwave\s+z0=([\d.]+)", body, re.M | re.I)
            if not match:
                raise BreakdownError(f"no qwave {section} in the deck")
            values[f"{parent}.{section}"] = float(match.group(1)) / COIL_Q
    body = subckt_body(deck, "tx_ring")
    for tank in TANKS:
        match = re.search(rf"^{tank}\s+\S+\s+\S+\s+coil\s+lval=([\d.]+)n", body, re.M | re.I)
        if not match:
            raise BreakdownError(f"no tank coil {tank} in the deck")
        values[f"xring.{tank}"] = omega * float(match.group(1)) * 1e-9 / COIL_Q
    return values


def subckt_body(deck, name):
    match = re.search(rf"^\.subckt\s+{name}\b.*?^\.ends", deck, re.M | re.S | re.I)
    if not match:
        raise BreakdownError(f"no subcircuit {name} in the deck")
    return match.group(0)


def fixtures(generator, bits):
    """Loads driven alone by a 1 V source each: one ring unit's off shunt, each trim bit of one unit, rx shunts 1 and 2."""
    lines = ["* fixtures, each element alone"]
    finger = generator.finger
    width = generator.FINGER_WIDTH

    lines.append("vfix_shunt fs_d 0 dc 0 ac 1")
    for k in range(1, generator.UNIT_FINGERS + 1):
        lines.append(finger(f"xfs_{k}", "fs_d", "fs_g", "0", "0", width, generator.UNIT_FINGERS))
    lines.append(f"xfs_rg 0 fs_g 0 sky130_fd_pr__res_high_po w={generator.GATE_RES_WIDTH:g} l={generator.UNIT_GATE_RES_LENGTH:g}")

    for bit, on in enumerate(bits):
        lines.append(f"vfix_trim{bit} ft{bit}_d 0 dc 0 ac 1")
        lines.append(f"vfix_gate{bit} ft{bit}_g 0 dc {{{'vdd' if on else 0}}}")
        for unit in range(1, generator.TRIM_UNITS[bit] + 1):
            side = generator.TRIM_UNIT_SIDE
            lines.append(f"xft{bit}_c{unit} ft{bit}_d ft{bit}_m sky130_fd_pr__cap_mim_m3_1 w={side:g} l={side:g}")
        fingers = generator.TRIM_SWITCH_FINGERS[bit]
        for k in range(1, fingers + 1):
            lines.append(finger(f"xft{bit}_{k}", f"ft{bit}_m", f"ft{bit}_g", "0", "0", width, fingers))

    lines.append("vfix_rx1 fr1_d 0 dc 0 ac 1")
    for k in range(1, generator.RX1_FINGERS + 1):
        lines.append(finger(f"xfr1_{k}", "fr1_d", "fr1_g", "0", "0", width, generator.RX1_FINGERS))
    lines.append(f"xfr1_rg 0 fr1_g 0 sky130_fd_pr__res_high_po w={generator.GATE_RES_WIDTH:g} l={generator.RX1_GATE_RES_LENGTH:g}")
    lines.append("vfix_rx2 fr2_d 0 dc 0 ac 1")
    for k in range(1, generator.RX2_FINGERS + 1):
        lines.append(finger(f"xfr2_{k}", "fr2_d", "fr2_g", "0", "0", generator.RX2_FINGER_WIDTH, generator.RX2_FINGERS))
    lines.append(f"xfr2_rg 0 fr2_g 0 sky130_fd_pr__res_high_po w={generator.GATE_RES_WIDTH:g} l={generator.RX2_GATE_RES_LENGTH:g}")
    return lines


VECTORS = (
    ["v(ant)", "v(tx)", "v(rx)", "v(src)"]
    + [f"v(xdut.{node})" for node in CORE_NODES]
    + [f"i(v.xdut.vcore_{node})" for node in CORE_NODES]
    + [f"i(v.xdut.vtap_{node})" for node in TAP_NODES]
    + ["i(vfix_shunt)", "i(vfix_trim0)", "i(vfix_trim1)", "i(vfix_trim2)", "i(vfix_rx1)", "i(vfix_rx2)"]
)


def coil_vectors(coils):
    names = []
    for path in coils:
        prefix = f"xdut.{path}" if ".xtank" in path else f"xdut.{path}.xline"
        names.append(f"v({prefix}.mid)")
    return names


def build_deck(deck, generator, code, frequency=FREQUENCY):
    """The sparam_rx deck with 50-ohm terminations, sense sources at the core and the taps, and the fixtures."""
    bits = code_bits(code)
    out = deck
    out, count = re.subn(r"^\.param code=\d+", f".param code={code}", out, flags=re.M)
    if count != 1:
        raise BreakdownError("the deck has no single .param code line")

    ports = {
        r"^Vant ant 0 .*$": f"Vant src 0 dc 0 ac {SOURCE_VOLTS:g}\nRant src ant {PORT_OHMS:g}",
        r"^Vtx tx 0 .*$": f"Rtx tx 0 {PORT_OHMS:g}",
        r"^Vrx rx 0 .*$": f"Rrx rx 0 {PORT_OHMS:g}",
        r"^xcore na nb r1 r2 ": "xcore na_c nb_c r1_c r2_c ",
        r"^xsense rx tx ": "xsense rx_t tx_t ",
    }
    for pattern, replacement in ports.items():
        out, count = re.subn(pattern, replacement, out, flags=re.M | re.I)
        if count != 1:
            raise BreakdownError(f"the deck has no single line matching {pattern}")

    sense = [f"vcore_{node} {node} {node}_c 0" for node in CORE_NODES]
    sense += [f"vtap_{node} {node} {node}_t 0" for node in TAP_NODES]
    out = out.replace(".ends arbringswitch", "\n".join(sense) + "\n.ends arbringswitch", 1)

    vectors = VECTORS + coil_vectors(coil_values(deck))
    control = "\n".join([
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"ac lin 1 {frequency:g} {frequency:g}",
        "wrdata breakdown.dat " + " ".join(vectors),
        ".endc",
    ])
    out, count = re.subn(r"^\.control.*?^\.endc", lambda _: control, out, flags=re.M | re.S)
    if count != 1:
        raise BreakdownError("the deck has no single .control block")
    fixture_text = "\n".join(fixtures(generator, bits))
    return out.replace(".control", fixture_text + "\n.control", 1)


def read_vectors(path):
    with open(path) as handle:
        rows = [line.split() for line in handle if line.strip()]
    if len(rows) != 2:
        raise BreakdownError(f"{path}: expected a header and one row")
    header, values = rows
    if len(header) != len(values) or header[0].lower() != "frequency":
        raise BreakdownError(f"{path}: header and row do not match")
    try:
        numbers = [float(value) for value in values]
    except ValueError as error:
        raise BreakdownError(f"{path}: {error}") from error
    vectors = {}
    for index in range(1, len(header), 2):
        if header[index] != header[index + 1]:
            raise BreakdownError(f"{path}: columns {header[index]} and {header[index + 1]} do not pair up")
        vectors[header[index].lower()] = complex(numbers[index], numbers[index + 1])
    return vectors


def power(voltage, current):
    return 0.5 * (voltage * current.conjugate()).real


def breakdown(vectors, coils):
    """Power in each element in watts, and the available and delivered powers, from phasors."""
    def get(name):
        try:
            return vectors[name.lower()]
        except KeyError:
            raise BreakdownError(f"vector {name} missing") from None

    available = SOURCE_VOLTS ** 2 / (8 * PORT_OHMS)
    ant, tx, rx, source = get("v(ant)"), get("v(tx)"), get("v(rx)"), get("v(src)")
    incident = power(ant, (source - ant) / PORT_OHMS)

    parts = {}
    for path, ohms in coils.items():
        if ".xtank" in path:
            across = get(f"v(xdut.{path}.mid)")
        else:
            end = {"xs1": tx, "xs2": get("v(xdut.na)"), "xs3": get("v(xdut.nb)"), "xs4": ant,
                   "xs5": get("v(xdut.r1)"), "xhalf": get("v(xdut.r2)")}[path.split(".")[1]]
            across = get(f"v(xdut.{path}.xline.mid)") - end
        parts[f"coil {path}"] = 0.5 * abs(across) ** 2 / ohms

    for node in CORE_NODES:
        parts[f"core at {node}"] = power(get(f"v(xdut.{node})"), get(f"i(v.xdut.vcore_{node})"))
    parts["rx route"] = 0.5 * abs(get("v(xdut.r2)") - rx) ** 2 / ROUTE_OHMS
    for node, voltage in (("rx", rx), ("tx", tx)):
        parts[f"detector tap at {node}"] = power(voltage, get(f"i(v.xdut.vtap_{node})"))

    # fixtures draw their current out of the 1 V source, so the load takes -V I*
    fixture = {name: -get(f"i(vfix_{name})").real for name in ("shunt", "trim0", "trim1", "trim2", "rx1", "rx2")}
    # each ring node holds two units, so a unit's conductance counts twice, times 0.5 |V|^2
    split = {}
    for node in ("na", "nb"):
        voltage = abs(get(f"v(xdut.{node})")) ** 2
        split[f"off shunts at {node}"] = voltage * fixture["shunt"]
        split[f"trim banks at {node}"] = voltage * (fixture["trim0"] + fixture["trim1"] + fixture["trim2"])
    split["rx shunt 1"] = 0.5 * abs(get("v(xdut.r1)")) ** 2 * fixture["rx1"]
    split["rx shunt 2"] = 0.5 * abs(get("v(xdut.r2)")) ** 2 * fixture["rx2"]
    return {
        "available": available,
        "incident": incident,
        "rx": 0.5 * abs(rx) ** 2 / PORT_OHMS,
        "tx": 0.5 * abs(tx) ** 2 / PORT_OHMS,
        "parts": parts,
        "core split": split,
    }


def groups(result):
    parts = result["parts"]
    split = result["core split"]
    table = {
        "tank coils": sum(value for name, value in parts.items() if ".xtank" in name),
        "ring section coils (S1 to S4)": sum(value for name, value in parts.items() if name.startswith("coil xring.xs")),
        "receive section coils (S5, 45-degree)": sum(value for name, value in parts.items() if name.startswith("coil xrx.")),
        "off ring shunts": split["off shunts at na"] + split["off shunts at nb"],
        "trim banks": split["trim banks at na"] + split["trim banks at nb"],
        "rx shunts 1 and 2": split["rx shunt 1"] + split["rx shunt 2"],
        "straps, returns and gate networks": sum(parts[f"core at {node}"] for node in CORE_NODES) - sum(split.values()),
        "rx route": parts["rx route"],
        "detector taps": parts["detector tap at rx"] + parts["detector tap at tx"],
        "leakage to the tx port": result["tx"],
        "mismatch at ant": result["available"] - result["incident"],
    }
    return table


def markdown(result, case, code, frequency, command, date, revision):
    available = result["available"]
    loss_db = -10 * math.log10(result["rx"] / available)
    table = groups(result)
    lost = available - result["rx"]
    accounted = sum(table.values())
    lines = [
        f"<!-- Generated by {command} (python3 -m arbmeas.loss_breakdown) on {date}. Rerun it rather than editing. -->",
        f"# Receive-loss breakdown at {case}, code {code}, {frequency / 1e9:g} GHz",
        "",
        f"Receive mode at {frequency / 1e9:g} GHz, the antenna driven from 50 ohm and both other ports at 50 ohm. "
        f"Made by `{command}` on {date} with the circuits of {revision}. The receive loss at this frequency is {loss_db:.3f} dB. "
        "Each element's share of the lost power is given in dB of that loss, so the shares add up to it. "
        "Coil and port powers come from node voltages, the core's and the taps' from sense sources in series with them. "
        "The core is split by driving each of its elements alone (the real part of its admittance) at the node voltage of the full run, "
        "and what is left is the straps, returns and gate networks.",
        "",
        "| Element | Power (% of available) | Share of the loss (dB) |",
        "|---|---|---|",
    ]
    for name, value in sorted(table.items(), key=lambda item: -item[1]):
        lines.append(f"| {name} | {100 * value / available:.2f} | {loss_db * value / lost:.3f} |")
    lines += ["", f"The elements account for {100 * accounted / lost:.1f} % of the lost power."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m arbmeas.loss_breakdown")
    parser.add_argument("run", help="a sparam_rx corner folder of signoff sim, holding run.sp and cells.spice")
    parser.add_argument("--code", type=int, required=True)
    parser.add_argument("--case", required=True)
    parser.add_argument("--frequency", type=float, default=FREQUENCY)
    parser.add_argument("--command", required=True)
    parser.add_argument("--date", required=True)
    parser.add_argument("--output", required=True)
    args = parser.parse_args(argv)

    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    deck_path = os.path.join(args.run, "run.sp")
    if not os.path.isfile(deck_path):
        raise BreakdownError(f"no run.sp in {args.run}")
    with open(deck_path) as handle:
        deck = handle.read()
    text = build_deck(deck, load_generator(root), args.code, args.frequency)
    with open(os.path.join(args.run, "breakdown.sp"), "w") as handle:
        handle.write(text)
    data = os.path.join(args.run, "breakdown.dat")
    if os.path.exists(data):
        os.remove(data)
    run = subprocess.run(["ngspice", "-b", "breakdown.sp"], cwd=args.run, capture_output=True, text=True)
    with open(os.path.join(args.run, "breakdown.log"), "w") as handle:
        handle.write(run.stdout + run.stderr)
    if run.returncode != 0 or not os.path.exists(data):
        raise BreakdownError(f"ngspice failed, see {args.run}/breakdown.log")

    result = breakdown(read_vectors(data), coil_values(deck))
    with open(args.output, "w") as handle:
        handle.write(markdown(result, args.case, args.code, args.frequency, args.command, args.date, circuits_revision()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
