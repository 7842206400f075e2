# Draws sw_core with klayout.db: $PYTHON_EXE layout/sw_core.py build/layout/sw_core.gds
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "ip"))
import sw_core_gen as core  # noqa: E402

GRID = 5  # manufacturing grid, dbu

LAYERS = {
    "diff": (65, 20), "tap": (65, 44), "nsdm": (93, 44), "psdm": (94, 20),
    "poly": (66, 20), "licon": (66, 44), "npc": (95, 20), "rpm": (86, 20), "polyres": (66, 13),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "via4": (71, 44),
    "met5": (72, 20), "capm": (89, 44), "rm4": (71, 13), "rm5": (72, 13),
}
PINS = {"met2": ((69, 16), (69, 5)), "met3": ((70, 16), (70, 5)), "met4": ((71, 16), (71, 5)), "met5": ((72, 16), (72, 5))}

# cut size, cut space and least enclosure of each via
CUTS = {
    "licon": (0.17, 0.17, 0.06), "mcon": (0.17, 0.19, 0.06), "via1": (0.15, 0.17, 0.085),
    "via2": (0.2, 0.2, 0.085), "via3": (0.2, 0.2, 0.09), "via4": (0.8, 0.8, 0.31),
}
STACK = [("met1", "via1"), ("met2", "via2"), ("met3", "via3"), ("met4", None)]

# fixed heights below and above the diffusion, um
GATE_BAR = (-0.6, -0.25)
SOURCE_BAR = (-2.85, -0.85)
TRIM_LINES = [(-3.6, -3.1), (-4.6, -4.1), (-5.6, -5.1)]
VSS_BUS = 8
GATE_RES_TOP = core.FINGER_WIDTH - 1


def dbu(value):
    return int(round(value * 1000 / GRID)) * GRID


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell("sw_core")
        self.index = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.index[layer]).insert(
            db.Box(dbu(min(x1, x2)), dbu(min(y1, y2)), dbu(max(x1, x2)), dbu(max(y1, y2))))

    def cuts(self, layer, x1, y1, x2, y2, inset=None):
        # a centred array of cuts inside the box, at least inset from its edges
        size, space, least = CUTS[layer]
        inset = least if inset is None else inset
        pitch = size + space
        columns = max(1, int((x2 - x1 - 2 * inset - size) / pitch + 1e-6) + 1)
        rows = max(1, int((y2 - y1 - 2 * inset - size) / pitch + 1e-6) + 1)
        x0 = dbu((x1 + x2 - (columns - 1) * pitch - size) / 2)
        y0 = dbu((y1 + y2 - (rows - 1) * pitch - size) / 2)
        size, pitch = dbu(size), dbu(pitch)
        shapes = self.cell.shapes(self.index[layer])
        for i in range(columns):
            for j in range(rows):
                shapes.insert(db.Box(x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size))

    def stack(self, x1, y1, x2, y2, top="met4"):
        # met1 up to top over one rectangle, cuts at every level
        for metal, via in STACK:
            self.box(metal, x1, y1, x2, y2)
            if metal == top:
                return
            self.cuts(via, x1, y1, x2, y2)

    def pin(self, name, layer, x1, y1, x2, y2):
        pin, label = PINS[layer]
        self.box(layer, x1, y1, x2, y2)
        self.cell.shapes(self.layout.layer(*pin)).insert(db.Box(dbu(x1), dbu(y1), dbu(x2), dbu(y2)))
        self.cell.shapes(self.layout.layer(*label)).insert(db.Text(name, db.Trans(dbu((x1 + x2) / 2), dbu((y1 + y2) / 2))))


def fingers(d, x0, count, width, bar_left):
    """An nfet of count fingers with its diffusion from x0 at y 0. Returns the strip centres.

    The gates join in a poly bar below the diffusion, whose li runs left to bar_left. Even strips
    are sources and run down, odd strips are drains and run up, each on met1 and met2 in parallel.
    """
    strip, pitch = core.strip(), core.FINGER_PITCH
    right = x0 + core.device_width(count)
    d.box("diff", x0, 0, right, width)
    d.box("nsdm", x0 - 0.125, -0.125, right + 0.125, width + 0.125)

    # gates and their bar
    for k in range(count):
        gate = x0 + k * pitch + strip
        d.box("poly", gate, GATE_BAR[1], gate + core.FINGER_LENGTH, width + 0.13)
    d.box("poly", x0, GATE_BAR[0], right, GATE_BAR[1])
    d.cuts("licon", x0, GATE_BAR[0], right, GATE_BAR[1], inset=0.08)
    d.box("npc", x0 - 0.1, GATE_BAR[0] - 0.1, right + 0.1, GATE_BAR[1] + 0.1)
    d.box("li", bar_left, GATE_BAR[0], right, GATE_BAR[1])

    # source and drain strips
    centres = []
    for k in range(count + 1):
        centre = x0 + k * pitch + strip / 2
        centres.append(centre)
        d.cuts("licon", centre - 0.085, 0.06, centre + 0.085, width - 0.06, inset=0.0)
        d.box("li", centre - 0.085, 0.02, centre + 0.085, width - 0.02)
        d.cuts("mcon", centre - 0.085, 0.1, centre + 0.085, width - 0.1, inset=0.0)
        low, high = (SOURCE_BAR[1] - 0.5, width) if k % 2 == 0 else (0, width + 1.0)
        d.box("met1", centre - 0.15, low, centre + 0.15, high)
        d.box("met2", centre - 0.15, low, centre + 0.15, high)
        d.cuts("via1", centre - 0.15, 0.1, centre + 0.15, width - 0.1, inset=0.075)
    return centres


def licon_column(d, x, y1, y2):
    d.cuts("licon", x - 0.085, y1, x + 0.085, y2, inset=0.06)


def tap(d, x, width):
    # substrate tap strip, met1 carried down to the source bar beneath
    d.box("tap", x, 0, x + 0.5, width)
    d.box("psdm", x - 0.125, -0.125, x + 0.625, width + 0.125)
    licon_column(d, x + 0.25, 0, width)
    d.box("li", x + 0.165, 0.02, x + 0.335, width - 0.02)
    d.cuts("mcon", x + 0.165, 0.1, x + 0.335, width - 0.1, inset=0.0)
    d.box("met1", x + 0.1, SOURCE_BAR[1] - 0.5, x + 0.4, width)


def lone_tap(d, x, width):
    # a tap with its own way down to the ground bus
    tap(d, x, width)
    d.stack(x, SOURCE_BAR[0], x + 0.5, SOURCE_BAR[1])
    d.box("met4", x, SOURCE_BAR[0] - core.RETURN_LENGTH, x + 0.5, SOURCE_BAR[0])


def gate_resistor(d, x, length):
    """A res_high_po of GATE_RES_WIDTH with its top contact at GATE_RES_TOP.

    The bottom contact's li runs down to the gate bar. Returns the top contact's centre height.
    """
    half = core.GATE_RES_WIDTH / 2
    top = GATE_RES_TOP
    body = (top - 2.08 - length, top - 2.08)
    bottom = body[0] - 2.08
    d.box("poly", x - half, bottom, x + half, top)
    d.box("polyres", x - half, body[0], x + half, body[1])
    d.box("rpm", x - half - 0.29, bottom - 0.2, x + half + 0.29, top + 0.2)
    d.box("psdm", x - half - 0.11, bottom - 0.11, x + half + 0.11, top + 0.11)
    d.box("npc", x - 0.44, body[0] - 2.175, x + 0.44, body[1] + 2.175)
    for inner, outer in ((body[1], body[1] + 2.0), (body[0], body[0] - 2.0)):
        low, high = min(inner, outer), max(inner, outer)
        d.box("licon", x - 0.095, low, x + 0.095, high)
        d.box("li", x - half, low - 0.08, x + half, high + 0.08)
    if bottom < GATE_BAR[1] + 0.5:
        raise SystemExit(f"gate resistor of {length} um reaches below the gate bar")
    d.box("li", x - half, GATE_BAR[0], x + half, body[0] - 1.9)

    # top contact to met1
    low, high = body[1], body[1] + 2.0
    d.box("met1", x - 0.295, low - 0.055, x + 0.295, high + 0.05)
    for k in range(6):
        y = low + 0.015 + 0.36 * k
        for side in (-1, 1):
            d.box("mcon", x + side * 0.18 - 0.085, y, x + side * 0.18 + 0.085, y + 0.17)
    return (low + high) / 2


def gate_line_contact(d, x, y):
    # met2 is taken by the finger strips, so the gate line is on met3
    d.cuts("via1", x - 0.2, y - 0.5, x + 0.2, y + 0.5, inset=0.1)
    d.box("met2", x - 0.35, y - 0.5, x + 0.35, y + 0.5)
    d.cuts("via2", x - 0.35, y - 0.5, x + 0.35, y + 0.5, inset=0.1)


def shunt(d, x0, count, width, length, source_bar_right=None):
    """Gate resistor, shunt, its source bar and drain bar. Returns (left, right) of the diffusion."""
    right = x0 + core.device_width(count)
    resistor_x = x0 - core.GATE_RES_OFFSET
    gate_y = gate_resistor(d, resistor_x, length)
    gate_line_contact(d, resistor_x, gate_y)
    fingers(d, x0, count, width, resistor_x - core.GATE_RES_WIDTH / 2)
    d.box("met1", x0, SOURCE_BAR[0], source_bar_right or right, SOURCE_BAR[1])
    d.stack(x0, width + 0.5, right, width + 0.5 + core.DRAIN_BAR)
    return x0, right


def ground_return(d, centre):
    # from the source bar's landing down to the ground bus
    low = SOURCE_BAR[0] - core.RETURN_LENGTH
    for layer in ("met4", "rm4"):
        d.box(layer, centre - core.RETURN_WIDTH / 2, low, centre + core.RETURN_WIDTH / 2, SOURCE_BAR[0])


def ring_unit(d, n):
    column = core.RING_COLUMNS[n]
    node = core.RING_NODES[n]
    origin = column * core.column_pitch()
    width = core.FINGER_WIDTH
    left, right = shunt(d, origin + core.SHUNT_OFFSET, core.UNIT_FINGERS, width, core.UNIT_GATE_RES_LENGTH)

    # source, its return and the drain plate
    centre = (left + right) / 2
    d.stack(left, SOURCE_BAR[0], right, SOURCE_BAR[1])
    ground_return(d, centre)
    bank_left = right + core.BANK_OFFSET
    bank_right = bank_left + core.bank_width()
    d.box("met4", origin + core.STRAP_INSET, width + 0.5, bank_right, core.drain_top())

    # trim bank and its switches, one block of bottom plate a bit
    tap_x = right + 1.0
    tap(d, tap_x, width)
    x = bank_left
    switch_right = tap_x + 0.5
    for bit, units in enumerate(core.TRIM_UNITS):
        block = core.bit_width(bit)
        trim_bit(d, bit, units, x, block)
        count = core.TRIM_SWITCH_FINGERS[bit]
        switch = x + (block - core.device_width(count)) / 2
        if switch - 1.0 < x:
            raise SystemExit(f"trim switch of bit {bit} is wider than its bank block")
        centres = fingers(d, switch, count, width, switch - 0.9)

        # gate on li under the source bar, down to its trim line
        jog = switch - 0.75
        line = TRIM_LINES[bit]
        d.box("li", jog - 0.115, line[0], jog + 0.115, GATE_BAR[1])
        d.box("mcon", jog - 0.085, sum(line) / 2 - 0.085, jog + 0.085, sum(line) / 2 + 0.085)
        d.box("met1", jog - 0.15, line[0], jog + 0.15, line[1])
        d.cuts("via1", jog - 0.15, line[0], jog + 0.15, line[1], inset=0.075)
        bar = (min(centres[0] - 0.3, switch - 0.3), max(centres[-1] + 0.3, switch + 0.9))
        d.stack(bar[0], width + 0.5, bar[1], width + 0.5 + core.DRAIN_BAR, top="met3")
        d.box("met3", x, width + 0.5, x + block, core.bank_bottom())
        switch_right = switch + core.device_width(count) + 0.8
        tap(d, switch_right, width)
        switch_right += 0.5
        x += block + core.BIT_SPACE
    d.stack(tap_x, SOURCE_BAR[0], switch_right, SOURCE_BAR[1])
    d.box("met4", tap_x, SOURCE_BAR[0] - core.RETURN_LENGTH - VSS_BUS, switch_right, SOURCE_BAR[0])

    # strap up to the bus of its node, the landing under it and the bus to the pin
    strap = core.strap_x(column)
    half = core.STRAP_WIDTH / 2
    if strap + half + 1.5 > bank_left:
        raise SystemExit("the strap runs into the trim bank")
    top = core.bus_bottom(node)
    metal, marker = {"m4": ("met4", "rm4"), "m5": ("met5", "rm5")}[core.strap_layer(node)]
    if metal == "met5":
        d.box("met5", strap - half, width + 0.5 + core.DRAIN_BAR, strap + half, core.drain_top())
        d.cuts("via4", strap - half, width + 0.5 + core.DRAIN_BAR, strap + half, core.drain_top())
    d.box(metal, strap - half, core.drain_top(), strap + half, top)
    d.box(marker, strap - half, core.drain_top(), strap + half, top)
    band = (top, top + core.RING_BUS_WIDTH)
    toward = 1 if strap < core.pin_x() else -1
    near = strap + toward * half
    far = core.pin_x() - toward * core.PIN_WIDTH / 2
    metal, marker = {"m4": ("met4", "rm4"), "m5": ("met5", "rm5")}[core.bus_layer(node)]
    d.box(metal, strap - half, band[0], strap + half, band[1])
    d.box(metal, near, band[0], far, band[1])
    d.box(marker, near, band[0], far, band[1])


def trim_bit(d, bit, units, x, block):
    side, space, margin = core.TRIM_UNIT_SIDE, core.MIM_SPACE, core.MIM_MARGIN
    rows = min(core.BANK_ROWS, units)
    y = core.bank_bottom()
    d.box("met3", x, y, x + block, y + rows * side + (rows - 1) * space + 2 * margin)
    for k in range(units):
        column, row = divmod(k, core.BANK_ROWS)
        cx = x + margin + column * (side + space)
        cy = y + margin + row * (side + space)
        d.box("capm", cx, cy, cx + side, cy + side)
        d.cuts("via3", cx, cy, cx + side, cy + side, inset=0.3)
    d.box("met4", x + margin + 0.15, y + margin + 0.15, x + block - margin - 0.15,
          y + margin + rows * side + (rows - 1) * space - 0.15)


def rx_shunts(d):
    origin = 4 * core.column_pitch()
    width = core.FINGER_WIDTH

    # rx shunt 1 with its return, taps on both sides
    lone_tap(d, origin - 1.5, width)
    left, right = shunt(d, origin + core.SHUNT_OFFSET, core.RX1_FINGERS, width, core.RX1_GATE_RES_LENGTH)
    centre = (left + right) / 2
    d.stack(left, SOURCE_BAR[0], right, SOURCE_BAR[1])
    ground_return(d, centre)
    rx_strap(d, "r1", centre, width)

    # rx shunt 2, sources straight to vss beside a tap
    x0 = right + core.SHUNT_OFFSET + core.GATE_RES_OFFSET
    tall = core.RX2_FINGER_WIDTH
    bar_right = x0 + core.device_width(core.RX2_FINGERS) + 1.5
    left, right = shunt(d, x0, core.RX2_FINGERS, tall, core.RX2_GATE_RES_LENGTH, source_bar_right=bar_right)
    tap(d, right + 1.0, tall)
    rx1_tap = x0 - core.GATE_RES_OFFSET - core.SHUNT_OFFSET + 1.0
    tap(d, rx1_tap, width)
    d.box("met1", rx1_tap, SOURCE_BAR[0], left, SOURCE_BAR[1])
    d.stack(left, SOURCE_BAR[0], right + 1.5, SOURCE_BAR[1])
    d.box("met4", left, SOURCE_BAR[0] - core.RETURN_LENGTH, right + 1.5, SOURCE_BAR[0])
    rx_strap(d, "r2", (left + right) / 2, tall)
    return right + 1.5


def rx_strap(d, name, centre, width):
    half = core.RX_STRAP_WIDTH / 2
    low = width + 0.5 + core.DRAIN_BAR
    d.box("met4", centre - half, width + 0.5, centre + half, low)
    d.box("met4", centre - half, low, centre + half, low + core.RX_STRAP_LENGTH)
    d.box("rm4", centre - half, low, centre + half, low + core.RX_STRAP_LENGTH)
    low += core.RX_STRAP_LENGTH
    d.pin(name, "met4", centre - half, low, centre + half, low + core.PIN_WIDTH)


def draw():
    d = Drawing()
    for n in (1, 2, 3, 4):
        ring_unit(d, n)
    right = rx_shunts(d) + core.COLUMN_GAP

    # ports: ring pins, gate and trim lines, ground bus
    pin = core.pin_x()
    for node in ("na", "nb"):
        low = core.bus_bottom(node)
        d.pin(node, {"m4": "met4", "m5": "met5"}[core.bus_layer(node)], pin - core.PIN_WIDTH / 2, low,
              pin + core.PIN_WIDTH / 2, low + core.RING_BUS_WIDTH)
    gate_y = GATE_RES_TOP - 1.04
    d.pin("gate", "met3", 0, gate_y - 0.5, right, gate_y + 0.5)
    for bit, (low, high) in enumerate(TRIM_LINES):
        d.pin(f"t{bit}", "met2", 0, low, 4 * core.column_pitch(), high)
    bus_top = SOURCE_BAR[0] - core.RETURN_LENGTH
    d.pin("vss", "met4", 0, bus_top - VSS_BUS, right, bus_top)
    return d


if __name__ == "__main__":
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/sw_core.gds")
    out.parent.mkdir(parents=True, exist_ok=True)
    drawing = draw()
    drawing.layout.write(str(out))
    print(f"wrote {out}")
