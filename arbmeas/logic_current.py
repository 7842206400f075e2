"""Supply current of the synthesized calibration logic from its netlist and Liberty file."""

import argparse
import bisect
import os
import re
import sys
from dataclasses import dataclass, field

LIBERTY_DEFAULT = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
NETLIST_DEFAULT = "build/logic/cal_fsm_synth.v"

UNIT_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class LogicCurrentError(ValueError):
    pass


# liberty parsing

TOKEN = re.compile(r'"(?:[^"\\]|\\.)*"|[A-Za-z0-9_.+\-\[\]!&|\'*]+|[{}():;,]|\\', re.S)


@dataclass
class Group:
    kind: str
    args: list
    attrs: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]


def _unquote(token):
    return token[1:-1] if token.startswith('"') else token


def _parse_group(tokens, position):
    # tokens[position] is the group keyword, followed by ( args ) {
    kind = tokens[position]
    if tokens[position + 1] != "(":
        raise LogicCurrentError(f"liberty: expected ( after {kind}")
    position += 2
    args = []
    while tokens[position] != ")":
        if tokens[position] != ",":
            args.append(_unquote(tokens[position]))
        position += 1
    position += 1
    if tokens[position] != "{":
        raise LogicCurrentError(f"liberty: expected {{ after {kind}")
    group = Group(kind, args)
    position += 1

    while tokens[position] != "}":
        name = tokens[position]
        following = tokens[position + 1]
        if following == ":":
            value = tokens[position + 2]
            group.attrs[name] = _unquote(value)
            position += 3
            if tokens[position] == ";":
                position += 1
        elif following == "(":
            # either a complex attribute name(values); or a nested group
            close = tokens.index(")", position)
            if tokens[close + 1] == "{":
                child, position = _parse_group(tokens, position)
                group.groups.append(child)
            else:
                values = [_unquote(token) for token in tokens[position + 2:close]
                          if token not in (",", "\\")]
                group.attrs[name] = values
                position = close + 1
                if tokens[position] == ";":
                    position += 1
        else:
            raise LogicCurrentError(f"liberty: unexpected {name!r} {following!r}")
    return group, position + 1


def _parse_text(text):
    tokens = [token for token in TOKEN.findall(text) if token != "\\"]
    if not tokens:
        raise LogicCurrentError("liberty: no tokens")
    try:
        group, _ = _parse_group(tokens, 0)
    except IndexError as error:
        raise LogicCurrentError("liberty: unbalanced group") from error
    return group


def _block_end(text, start):
    depth = 0
    for match in re.finditer(r"[{}]", text[start:]):
        depth += 1 if match.group() == "{" else -1
        if depth == 0:
            return start + match.end()
    raise LogicCurrentError("liberty: unbalanced braces")


def _unit(text, name, default):
    match = re.search(name + r'\s*:\s*"1([fpnum]?)(\w+)"', text)
    if not match:
        return default
    return UNIT_SCALE[match.group(1)]


@dataclass
class Table:
    index_1: list
    index_2: list
    values: list

    def at(self, x, y=None):
        row = _interpolate_rows(self.index_1, self.values, x)
        if not self.index_2:
            return row[0]
        return _interpolate(self.index_2, row, y)


def _interpolate(axis, values, x):
    if len(axis) == 1:
        return values[0]
    i = min(max(bisect.bisect_left(axis, x), 1), len(axis) - 1)
    x0, x1 = axis[i - 1], axis[i]
    t = min(max((x - x0) / (x1 - x0), 0.0), 1.0)
    return values[i - 1] + t * (values[i] - values[i - 1])


def _interpolate_rows(axis, rows, x):
    if len(rows) == 1:
        return rows[0]
    columns = list(zip(*rows))
    return [_interpolate(axis, list(column), x) for column in columns]


def _table(group):
    def numbers(name):
        values = group.attrs.get(name)
        if values is None:
            return []
        if isinstance(values, str):
            values = [values]
        return [float(item) for value in values for item in value.split(",") if item.strip()]

    index_1 = numbers("index_1")
    index_2 = numbers("index_2")
    flat = numbers("values")
    width = len(index_2) if index_2 else len(flat)
    if not flat or width == 0 or len(flat) % width:
        raise LogicCurrentError("liberty: malformed power table")
    rows = [flat[i:i + width] for i in range(0, len(flat), width)]
    if index_1 and len(rows) != len(index_1) and not (len(rows) == 1 and not index_2):
        raise LogicCurrentError("liberty: table rows do not match index_1")
    if not index_2 and len(rows) == 1 and index_1:
        rows = [[value] for value in rows[0]]
    return Table(index_1 or [0.0], index_2, rows)


@dataclass
class Pin:
    direction: str
    capacitance: float = 0.0
    clock: bool = False
    energies: list = field(default_factory=list)


@dataclass
class Cell:
    name: str
    leakage: float
    pins: dict
    sequential: bool


def read_liberty(path, cells):
    """Cells named in `cells` from a Liberty file, with values in SI units."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise LogicCurrentError(f"cannot read liberty {path}: {error}") from error
    if not re.search(r"^\s*library\s*\(", text, re.M):
        raise LogicCurrentError(f"{path} is not a liberty library")

    time_scale = _unit(text, "time_unit", 1e-9)
    power_scale = _unit(text, "leakage_power_unit", 1e-9)
    cap_match = re.search(r'capacitive_load_unit\s*\(\s*([\d.eE+-]+)\s*,\s*"?(\w)f"?\s*\)', text)
    cap_scale = float(cap_match.group(1)) * UNIT_SCALE[cap_match.group(2).lower()] if cap_match else 1e-12
    voltage = 1.0
    # internal energy tables are in capacitance unit times volt squared
    energy_scale = cap_scale * voltage ** 2

    found = {}
    for name in sorted(set(cells)):
        match = re.search(r'\bcell\s*\(\s*"?' + re.escape(name) + r'"?\s*\)\s*{', text)
        if not match:
            raise LogicCurrentError(f"cell {name} is not in {path}")
        group = _parse_text(text[match.start():_block_end(text, match.start())])
        if "cell_leakage_power" not in group.attrs:
            raise LogicCurrentError(f"cell {name} has no cell_leakage_power")
        pins = {}
        for pin_group in group.children("pin"):
            direction = pin_group.attrs.get("direction")
            if direction is None:
                raise LogicCurrentError(f"{name} pin {pin_group.args} has no direction")
            pin = Pin(direction=direction,
                      capacitance=float(pin_group.attrs.get("capacitance", 0.0)) * cap_scale,
                      clock=pin_group.attrs.get("clock") == "true")
            for power in pin_group.children("internal_power"):
                rise = power.children("rise_power")
                fall = power.children("fall_power")
                if not rise or not fall:
                    continue
                pin.energies.append((_table(rise[0]), _table(fall[0])))
            for pin_name in pin_group.args:
                pins[pin_name] = pin
        sequential = bool(group.children("ff")) or bool(group.children("latch"))
        found[name] = Cell(name, float(group.attrs["cell_leakage_power"]) * power_scale,
                           pins, sequential)
    return found, time_scale, cap_scale, energy_scale


# netlist parsing

INSTANCE = re.compile(r"^\s*([A-Za-z_][\w$]*)\s+(\\\S+|[A-Za-z_][\w$]*)\s*\((.*?)\)\s*;", re.M | re.S)
CONNECTION = re.compile(r"\.(\w+)\s*\(\s*(.*?)\s*\)\s*(?=,|$)", re.S)
ASSIGN = re.compile(r"^\s*assign\s+(.+?)\s*=\s*(.+?)\s*;", re.M)
KEYWORDS = {"module", "input", "output", "inout", "wire", "reg", "assign", "endmodule"}


def _net(name):
    name = name.strip()
    if name.startswith("\\"):
        name = name[1:]
    return name.replace(" ", "")


def read_netlist(path):
    """(cell, instance, {pin: net}) for every instance, and net aliases from assigns."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise LogicCurrentError(f"cannot read netlist {path}: {error}") from error
    if "module" not in text or "endmodule" not in text:
        raise LogicCurrentError(f"{path} is not a Verilog netlist")
    body = re.sub(r"//.*", "", text)
    body = re.sub(r"/\*.*?\*/", "", body, flags=re.S)

    instances = []
    for match in INSTANCE.finditer(body):
        cell, instance, ports = match.groups()
        if cell in KEYWORDS:
            continue
        connections = {}
        for part in re.split(r",\s*(?=\.)", ports.strip()):
            pin = re.match(r"\.(\w+)\s*\((.*)\)\s*$", part.strip(), re.S)
            if not pin:
                raise LogicCurrentError(f"{path}: cannot read connection {part!r} of {instance}")
            connections[pin.group(1)] = _net(pin.group(2))
        instances.append((cell, _net(instance), connections))
    if not instances:
        raise LogicCurrentError(f"{path} has no cell instances")

    aliases = [(_net(left), _net(right)) for left, right in ASSIGN.findall(body)]
    return instances, aliases


# estimate

@dataclass
class Estimate:
    leakage: float
    clock: float
    rest: float
    cells: int
    flops: int

    @property
    def total(self):
        return self.leakage + self.clock + self.rest


def estimate(netlist, liberty, frequency=10e6, vdd=1.8, activity=0.1,
             slew=0.1e-9, wire_cap=1e-15, clock_net="clk"):
    """Supply current in A of the synthesized logic at `frequency`, split in parts.

    We count every cell's cell_leakage_power, each flip-flop's CLK internal energy
    (rise plus fall) once per cycle plus the charge of every clock pin, as a clock
    tree would deliver it, and every other net toggling `activity` times per cycle,
    where each pair of toggles costs the driver's output internal energy plus C V^2.
    Glitches, clock buffers, wire capacitance beyond `wire_cap` per pin, the state
    dependence of leakage and loads outside the netlist are left out.
    """
    if frequency <= 0 or vdd <= 0 or not 0 <= activity <= 2:
        raise LogicCurrentError("frequency and vdd must be positive, activity 0 to 2")
    instances, aliases = read_netlist(netlist)
    cells, time_scale, cap_scale, energy_scale = read_liberty(liberty, [i[0] for i in instances])

    root = {}

    def find(net):
        while root.get(net, net) != net:
            net = root[net]
        return net

    for left, right in aliases:
        root[find(left)] = find(right)

    loads = {}
    drivers = {}
    leakage = 0.0
    flops = 0
    clock_energy = 0.0
    slew_units = slew / time_scale

    for cell_name, instance, connections in instances:
        cell = cells[cell_name]
        leakage += cell.leakage
        if cell.sequential:
            flops += 1
        for pin_name, net in connections.items():
            if pin_name not in cell.pins:
                raise LogicCurrentError(f"{instance}: {cell_name} has no pin {pin_name}")
            pin = cell.pins[pin_name]
            net = find(net)
            if pin.direction == "input":
                loads[net] = loads.get(net, 0.0) + pin.capacitance + wire_cap
                if pin.clock and pin.energies:
                    rise, fall = pin.energies[0]
                    clock_energy += (rise.at(slew_units) + fall.at(slew_units)) * energy_scale
            elif pin.direction == "output":
                drivers.setdefault(net, []).append((cell, pin))

    clock_root = find(clock_net)
    clock_power = clock_energy * frequency + loads.get(clock_root, 0.0) * vdd ** 2 * frequency

    rest_power = 0.0
    for net, capacitance in loads.items():
        if net == clock_root:
            continue
        energy = capacitance * vdd ** 2
        for cell, pin in drivers.get(net, []):
            if pin.energies:
                load_units = capacitance / cap_scale
                pair = [(rise.at(slew_units, load_units) + fall.at(slew_units, load_units))
                        for rise, fall in pin.energies]
                energy += sum(pair) / len(pair) * energy_scale
        rest_power += activity / 2 * frequency * energy

    return Estimate(leakage=leakage / vdd, clock=clock_power / vdd, rest=rest_power / vdd,
                    cells=len(instances), flops=flops)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--netlist", default=NETLIST_DEFAULT)
    parser.add_argument("--liberty")
    parser.add_argument("--frequency", type=float, default=10e6)
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--activity", type=float, default=0.1)
    args = parser.parse_args(argv)

    liberty = args.liberty
    if liberty is None:
        if "PDK_ROOT" not in os.environ:
            raise LogicCurrentError("PDK_ROOT is not set and no --liberty given")
        liberty = os.path.join(os.environ["PDK_ROOT"], LIBERTY_DEFAULT)

    result = estimate(args.netlist, liberty, args.frequency, args.vdd, args.activity)
    print(f"logic from the synthesized netlist {args.netlist}: {result.cells} cells, "
          f"{result.flops} flip-flops, {args.frequency / 1e6:g} MHz, {args.vdd:g} V")
    print(f"logic leakage {result.leakage * 1e6:.4f} uA, clock {result.clock * 1e6:.3f} uA, "
          f"other nets at activity {args.activity:g} {result.rest * 1e6:.3f} uA")
    print(f"logic current {result.total * 1e6:.3f} uA")
    return result


if __name__ == "__main__":
    try:
        main()
    except LogicCurrentError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
