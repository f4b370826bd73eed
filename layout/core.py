# Switching core layout

import atexit
import os
import shutil
import sys
import tempfile

PDK_PYTHON = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [PDK_PYTHON, PDK_PYTHON + "/pycell4klayout-api/source/python"]

import klayout.db as db

# The kit's PCell library writes and removes fixed names in the temporary folder
# while it loads, so two drawings at once (the planted faults build side by side)
# would delete each other's files; each run gets its own folder.
tempfile.tempdir = tempfile.mkdtemp(prefix="core-pcells-")
atexit.register(shutil.rmtree, tempfile.tempdir, True)
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0),
    "NWell": (31, 0), "ThickGateOx": (44, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
}
PIN_LAYERS = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2), "Metal4": (50, 2)}
VIAS = {"Via1": ("Metal1", "Metal2"), "Via2": ("Metal2", "Metal3"), "Via3": ("Metal3", "Metal4")}
STACK = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4"]

VIA = 0.19
VIA_PITCH = 0.45
PAD = 0.39

# Quad array
NPN_PITCH_X = 5.8   # neighbouring substrate rings overlap exactly
NPN_PITCH_Y = 6.21
QUAD_PATTERN = ["12344321", "34122143", "34122143", "12344321"]
QUAD_NETS = {"1": ("IFP", "BP", "EP"), "2": ("IFN", "BN", "EP"),
             "3": ("IFP", "BN", "EN"), "4": ("IFN", "BP", "EN")}
TRACK_Y = {"IFN": 2.3, "IFP": 1.7, "EP": 0.4, "EN": -0.4, "BP": -1.7, "BN": -2.3}
# Each row swaps the track pairs that one of the circuit's symmetries exchanges
# (RF with IF, LO with IF, or both), so every coupling between tracks is balanced.
ROW_SWAPS = [(), ("IF", "E"), ("IF", "B"), ("E", "B")]
TRACK_WIDTH = 0.3
RING_X = 2.9        # ring centre lines relative to the device origin
RING_TOP = 3.33
RING_BOTTOM = -2.88

# Loads and trim arrays
FINGER_PITCH = 6.4
FINGER_ORDER = "PNNPPNNP"
TRIM_PITCH = 2.4
TRIM_UNITS = 64     # slot 63 is a dummy, so every bit centres on slot 31


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.index = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}
        self.pin_index = {name: self.layout.layer(*spec) for name, spec in PIN_LAYERS.items()}
        self.cells = {}
        self.bodies = []

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            self.cells[key] = self.layout.create_cell(name, "SG13_dev", params)
        return self.cells[key]

    def place(self, cell, x, y, rotation=0, mirror=False):
        trans = db.DCplxTrans(1, rotation, mirror, x, y)
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.index[layer]).insert(
            db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def hline(self, layer, x1, x2, y, width):
        self.box(layer, x1, y - width / 2, x2, y + width / 2)

    def vline(self, layer, x, y1, y2, width):
        self.box(layer, x - width / 2, y1, x + width / 2, y2)

    def via(self, cut, x, y, nx=1, ny=1):
        lower, upper = VIAS[cut]
        for i in range(nx):
            for j in range(ny):
                cx = x + (i - (nx - 1) / 2) * VIA_PITCH
                cy = y + (j - (ny - 1) / 2) * VIA_PITCH
                self.box(cut, cx - VIA / 2, cy - VIA / 2, cx + VIA / 2, cy + VIA / 2)
        half_x = (nx - 1) * VIA_PITCH / 2 + max(VIA / 2 + 0.05, PAD / 2)
        half_y = (ny - 1) * VIA_PITCH / 2 + max(VIA / 2 + 0.05, PAD / 2)
        for metal in (lower, upper):
            self.box(metal, x - half_x, y - half_y, x + half_x, y + half_y)

    def stack(self, lower, upper, x, y, nx=1, ny=1):
        for cut in STACK[STACK.index(lower) + 1:STACK.index(upper):2]:
            self.via(cut, x, y, nx, ny)

    def contacts(self, x1, y1, x2, y2, layer_below="Activ"):
        size, pitch = 0.16, 0.36
        nx = max(1, int((x2 - x1 - 0.14 - size) / pitch) + 1)
        ny = max(1, int((y2 - y1 - 0.14 - size) / pitch) + 1)
        x0 = (x1 + x2) / 2 - (nx - 1) * pitch / 2
        y0 = (y1 + y2) / 2 - (ny - 1) * pitch / 2
        for i in range(nx):
            for j in range(ny):
                cx, cy = x0 + i * pitch, y0 + j * pitch
                self.box("Cont", cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)

    def ptap(self, x1, y1, x2, y2):
        self.box("Activ", x1, y1, x2, y2)
        self.box("pSD", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)
        self.contacts(x1, y1, x2, y2)
        self.box("Metal1", x1 + 0.02, y1 + 0.02, x2 - 0.02, y2 - 0.02)

    def ntap(self, x1, y1, x2, y2):
        self.box("Activ", x1, y1, x2, y2)
        self.contacts(x1, y1, x2, y2)
        self.box("Metal1", x1 + 0.02, y1 + 0.02, x2 - 0.02, y2 - 0.02)

    def port(self, layer, net, x1, y1, x2, y2):
        self.box(layer, x1, y1, x2, y2)
        pin = self.pin_index[layer]
        self.top.shapes(pin).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))
        self.top.shapes(pin).insert(db.DText(net, db.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))


def track_y(net, row):
    """Offset of a net's track in a quad row, from the device origin."""
    swaps = ROW_SWAPS[(row - 1) % len(ROW_SWAPS)]
    prefix = net[:-1]
    if prefix in swaps:
        net = prefix + ("N" if net.endswith("P") else "P")
    return TRACK_Y[net]


def draw_quad(d, x0, y0):
    """Place the 4 x 8 quad with a ring of dummies; (x0, y0) is the lower left dummy's origin."""
    npn = d.pcell("npn13G2")
    rows, columns = len(QUAD_PATTERN) + 2, len(QUAD_PATTERN[0]) + 2
    centres = {}
    for row in range(rows):
        for column in range(columns):
            x, y = x0 + column * NPN_PITCH_X, y0 + row * NPN_PITCH_Y
            d.place(npn, x, y)
            inner = 0 < row < rows - 1 and 0 < column < columns - 1
            device = QUAD_PATTERN[row - 1][column - 1] if inner else None
            centres[(row, column)] = (x, y, device)

    # Contact the substrate rings as one grid of VSS
    left, right = x0 - RING_X, x0 + (columns - 1) * NPN_PITCH_X + RING_X
    bottom, top = y0 + RING_BOTTOM, y0 + (rows - 1) * NPN_PITCH_Y + RING_TOP
    for column in range(columns + 1):
        x = left + column * NPN_PITCH_X
        d.vline("Metal1", x, bottom - 0.18, top + 0.18, 0.36)
        for row in range(rows):
            ya, yb = bottom + row * NPN_PITCH_Y + 0.45, bottom + (row + 1) * NPN_PITCH_Y - 0.45
            d.contacts(x - 0.15, ya, x + 0.15, yb)
    for row in range(rows + 1):
        y = bottom + row * NPN_PITCH_Y
        d.hline("Metal1", left - 0.18, right + 0.18, y, 0.36)
        for column in range(columns):
            xa, xb = left + column * NPN_PITCH_X + 0.27, left + (column + 1) * NPN_PITCH_X - 0.27
            d.contacts(xa, y - 0.15, xb, y + 0.15)

    # Shield each row's tracks from the next row's in Metal3 over the ring
    for row in range(1, rows):
        y = bottom + row * NPN_PITCH_Y
        d.hline("Metal3", left - 0.18, right + 0.18, y, 0.3)
        for column in range(columns + 1):
            d.stack("Metal1", "Metal3", left + column * NPN_PITCH_X, y)

    # Wire each device to its row tracks, and tie the dummies to the ring
    for (row, column), (x, y, device) in centres.items():
        if device is None:
            d.box("Metal1", x - 0.2, y + 1.01, x + 0.2, y + RING_TOP)
            d.box("Metal1", x - 0.2, y + RING_BOTTOM, x + 0.2, y - 1.02)
            d.box("Metal1", x - 0.35, y + 0.7, x + 0.35, y + 1.1)
            continue
        collector, base, emitter = QUAD_NETS[device]
        d.box("Metal1", x - 0.2, y + 1.01, x + 0.2, y + track_y(collector, row))
        d.stack("Metal1", "Metal3", x, y + track_y(collector, row))
        d.box("Metal1", x - 0.2, y + track_y(base, row), x + 0.2, y - 1.02)
        d.stack("Metal1", "Metal3", x, y + track_y(base, row))
        d.via("Via2", x, y + track_y(emitter, row))
    return centres, (left, bottom, right, top)





def draw_loads(d, axis, y_finger):
    """Load fingers in the order of FINGER_ORDER, a dummy at each end, and the two tap sections."""
    finger = d.pcell("rppd", w="5u", l="44u", b="0")
    tap = d.pcell("rppd", w="12u", l="6u", b="0")
    count = len(FINGER_ORDER) + 2
    lines = {"IFP": y_finger - 1.5, "IFN": y_finger - 4.0,
             "TAPN": y_finger + 45.5, "TAPP": y_finger + 47.0}
    spans = {}
    for position in range(count):
        x = axis + (position - (count - 1) / 2) * FINGER_PITCH - 2.5
        d.place(finger, x, y_finger)
        centre = x + 2.5
        if position in (0, count - 1):
            net = "TAPP" if position == 0 else "TAPN"
            d.bodies.append((db.DBox(x, y_finger, x + 5.0, y_finger + 44.0), net, net))
            strip = x - 0.75 if position == 0 else x + 5.45
            d.box("Metal1", strip, y_finger - 0.43, strip + 0.3, y_finger + 44.43)
            d.box("Metal1", min(x + 0.02, strip), y_finger - 0.43, max(x + 4.98, strip + 0.3), y_finger - 0.13)
            d.box("Metal1", min(x + 0.02, strip), y_finger + 44.13, max(x + 4.98, strip + 0.3), y_finger + 44.43)
        else:
            side = FINGER_ORDER[position - 1]
            net = "TAP" + side
            if_net = "IF" + side
            d.bodies.append((db.DBox(x, y_finger, x + 5.0, y_finger + 44.0), net, if_net))
            d.box("Metal1", x + 0.02, y_finger - 0.13, x + 4.98, lines[if_net] - 0.5)
            d.via("Via1", centre, lines[if_net], nx=10, ny=2)
            spans.setdefault(if_net, []).append(centre)
        d.box("Metal1", x + 0.02, y_finger + 44.13, x + 4.98, lines[net] + 0.5)
        d.via("Via1", centre, lines[net], nx=10, ny=1)
        spans.setdefault(net, []).append(centre)

    # Tap sections, each fed from the VDD strap above and reaching its tap line in Metal3
    y_tap = y_finger + 50.5
    for net, x in (("TAPP", axis - 14.0), ("TAPN", axis + 2.0)):
        d.place(tap, x, y_tap)
        d.bodies.append((db.DBox(x, y_tap, x + 12.0, y_tap + 6.0), "VDD", net))
        centre = x + 6.0
        d.stack("Metal1", "Metal3", centre, y_tap - 0.28, nx=24, ny=1)
        d.box("Metal3", x + 0.5, lines[net] - 0.5, x + 11.5, y_tap - 0.1)
        d.via("Via2", centre, lines[net], nx=24, ny=2)
        d.stack("Metal1", "Metal4", centre, y_tap + 6.28, nx=24, ny=1)
    return lines, spans, y_tap + 6.28


def draw_trim_array(d, name):
    """One trim array in its own cell, drawn towards +x; the P array is its mirror image."""
    cell = d.layout.create_cell(name)
    outer = d.top
    d.top = cell
    switch = d.pcell("pmosHV", w="10u", l="0.4u", ng="2")
    resistor = d.pcell("rppd", w="0.5u", l="116u", b="0")
    y_switch = 126.2
    lines = {}
    for bit in range(6):
        lines["BR%d" % bit] = 117.2 + bit * 0.7
        lines["G%d" % bit] = 121.4 + bit * 0.7
    columns = TRIM_UNITS + 1
    units = []
    width = (columns - 1) * TRIM_PITCH + 2.0

    for column in range(columns):
        x = column * TRIM_PITCH
        d.place(resistor, x + 0.68, 0.0)
        d.via("Via1", x + 0.93, -0.28)
        slot = column - 1
        bit = None
        if 0 <= slot < TRIM_UNITS - 1:
            zeros, number = 0, slot + 1
            while number % 2 == 0:
                number //= 2
                zeros += 1
            bit = 5 - zeros
        units.append((db.DBox(x + 0.68, 0.0, x + 1.18, 116.0), bit))
        if bit is None:
            d.box("Metal1", x + 1.6, -0.43, x + 1.9, 116.43)
            d.box("Metal1", x + 0.7, -0.43, x + 1.9, -0.13)
            d.box("Metal1", x + 0.7, 116.13, x + 1.9, 116.43)
            continue

        # Switch, gate bar on the left of its active area
        d.place(switch, x, y_switch)
        for gate in (0.34, 1.12):
            d.box("GatPoly", x + gate, y_switch - 0.7, x + gate + 0.4, y_switch - 0.18)
        d.box("GatPoly", x - 0.6, y_switch - 0.7, x + 1.52, y_switch - 0.4)
        d.contacts(x - 0.55, y_switch - 0.7, x - 0.25, y_switch - 0.4)
        d.via("Via1", x - 0.4, y_switch - 0.55)
        d.vline("Metal2", x - 0.4, lines["G%d" % bit], y_switch - 0.55, 0.26)
        d.via("Via2", x - 0.4, lines["G%d" % bit])

        # Drain down to the resistor, tapping its bit line
        d.via("Via1", x + 0.93, y_switch + 0.3)
        d.vline("Metal2", x + 0.93, 116.28, y_switch + 0.3, 0.26)
        d.via("Via1", x + 0.93, 116.28)
        d.via("Via2", x + 0.93, lines["BR%d" % bit])

        # Sources up to the supply rail
        for source in (0.07, 1.63):
            d.box("Metal1", x + source, y_switch + 4.9, x + source + 0.16, y_switch + 5.7)

    # Bus lines, supply rail with the well tie, tap line
    for y in lines.values():
        d.hline("Metal3", -0.6, width, y, TRACK_WIDTH)
    d.box("NWell", -1.4, y_switch - 1.1, width + 1.0, y_switch + 7.4)
    d.box("ThickGateOx", -1.4, y_switch - 1.1, width + 1.0, y_switch + 7.4)
    d.box("pSD", -0.18, y_switch - 0.4, width - 2.0 - 0.18 + 2.04 - 2.4, y_switch + 5.4)
    d.ntap(-0.4, y_switch + 5.8, width, y_switch + 6.4)
    d.box("Metal1", -0.6, y_switch + 5.6, width, y_switch + 6.6)
    for k in range(int((width + 0.2) / 2.0)):
        d.via("Via1", -0.2 + k * 2.0 + 0.2, y_switch + 6.1, nx=2, ny=1)
    d.box("Metal2", -0.6, y_switch + 5.6, width, y_switch + 6.6)
    d.box("Metal2", -0.6, -1.2, width, -0.1)

    d.top = outer
    return cell, lines, {"tap": -0.65, "vdd": y_switch + 6.1, "width": width}, units


def main(path):
    d = Drawing("mixer_core")
    axis = 0.0

    # Quad, centred on the axis
    quad_x = axis - (len(QUAD_PATTERN[0]) + 1) * NPN_PITCH_X / 2
    quad_y = 10.0
    centres, (left, bottom, right, top) = draw_quad(d, quad_x, quad_y)
    rows = sorted({row for (row, _), (_, _, device) in centres.items() if device})
    first_x = quad_x + NPN_PITCH_X
    last_x = quad_x + len(QUAD_PATTERN[0]) * NPN_PITCH_X
    straps = {"IFN": left - 2.1, "IFP": left - 4.1,
              "EP": right + 2.1, "EN": right + 4.1, "BP": right + 12.1, "BN": right + 14.1}
    for row in rows:
        y = quad_y + row * NPN_PITCH_Y
        for net in TRACK_Y:
            offset = track_y(net, row)
            # Both tracks of a pair run to the outer strap, so they are equally long
            pair = (straps[net[:-1] + "P"], straps[net[:-1] + "N"])
            x_from = min(pair) - 0.5 if net.startswith("IF") else first_x - 0.3
            x_to = max(pair) + 0.5 if not net.startswith("IF") else last_x + 0.3
            d.hline("Metal3", x_from, x_to, y + offset, TRACK_WIDTH if net.startswith("B") else 0.38)
            d.via("Via3", straps[net], y + offset, nx=2, ny=1)

    # Loads above the quad
    y_finger = 53.0
    lines, spans, y_tap_top = draw_loads(d, axis, y_finger)
    for net in ("IFP", "IFN"):
        x_from = straps[net] - 0.6
        d.hline("Metal2", x_from, max(spans[net]) + 2.5, lines[net], 2.0)
        d.vline("Metal4", straps[net], quad_y + rows[0] * NPN_PITCH_Y - 0.5, lines[net] + 0.5, 1.0)
        d.stack("Metal2", "Metal4", straps[net], lines[net], nx=2, ny=2)
    d.hline("Metal2", min(spans["TAPP"]) - 2.5, max(spans["TAPP"]) + 2.5, lines["TAPP"], 1.0)
    d.hline("Metal2", min(spans["TAPN"]) - 2.5, max(spans["TAPN"]) + 2.5, lines["TAPN"], 1.0)

    # Trim arrays, the P array mirrored about the axis
    array, bus, marks, units = draw_trim_array(d, "trim_array")
    gap = 36.0
    y_array = y_finger + 49.0 - marks["tap"]
    for side, trans in (("N", db.DCplxTrans(1, 0, False, axis + gap, y_array)),
                        ("P", db.DCplxTrans(1, 180, True, axis - gap, y_array))):
        d.top.insert(db.DCellInstArray(array.cell_index(), trans))
        for body, bit in units:
            tap = "TAP" + side
            branch = tap if bit is None else "BR%s%d" % (side, bit)
            d.bodies.append((trans * body, branch, tap))
    y_tap_line = y_array + marks["tap"]
    for net, sign in (("TAPP", -1), ("TAPN", 1)):
        x_join = axis + sign * (gap - 0.6)
        x_line = min(spans[net]) - 2.5 if sign < 0 else max(spans[net]) + 2.5
        d.box("Metal2", axis + sign * (gap + 0.5), y_tap_line + 0.55, x_join - sign * 1.2, lines[net] - 0.5)
        d.box("Metal2", x_join, lines[net] - 0.5, x_line, lines[net] + 0.5)

    # Supply rail across both arrays, strap down to the tap sections
    y_vdd = y_array + marks["vdd"]
    outer = gap + marks["width"]
    d.hline("Metal2", axis - outer, axis + outer, y_vdd, 1.0)
    d.box("Metal4", axis - 14.0, y_tap_top - 0.3, axis + 14.0, y_vdd + 0.5)
    for k in range(12):
        d.stack("Metal2", "Metal4", axis - 12.1 + k * 2.2, y_vdd, nx=3, ny=1)

    # Substrate tie and ground rail along the bottom
    y_vss = 3.0
    d.ptap(axis - outer, y_vss - 0.4, axis + outer, y_vss + 0.4)
    d.hline("Metal2", axis - outer, axis + outer, y_vss, 2.0)
    for k in range(int(2 * outer / 3.0)):
        d.via("Via1", axis - outer + 1.0 + k * 3.0, y_vss, nx=2, ny=2)
    for column in range(len(QUAD_PATTERN[0]) + 3):
        x = left + column * NPN_PITCH_X
        d.vline("Metal1", x, y_vss, bottom, 0.36)

    # Trim code pins on the P array, fixed code 32 on the N array
    x_end = axis + outer
    for bit in range(6):
        y = y_array + bus["G%d" % bit]
        d.port("Metal3", "TRIM%d" % bit, -x_end - 1.0, y - 0.15, -x_end + 0.5, y + 0.15)
        tie = x_end + 1.0 if bit == 5 else x_end + 3.0
        d.hline("Metal3", x_end - 0.5, tie + 0.5, y, TRACK_WIDTH)
        d.via("Via3", tie, y)
    d.vline("Metal4", x_end + 1.0, y_array + bus["G5"] - 0.3, y_vdd + 0.5, 0.6)
    d.stack("Metal2", "Metal4", x_end + 1.0, y_vdd)
    d.hline("Metal2", x_end - 0.5, x_end + 1.5, y_vdd, 1.0)
    d.vline("Metal4", x_end + 3.0, y_vss - 1.0, y_array + bus["G4"] + 0.3, 0.6)
    d.stack("Metal2", "Metal4", x_end + 3.0, y_vss)
    d.hline("Metal2", x_end, x_end + 3.5, y_vss, 2.0)

    # Pins
    d.port("Metal2", "VDD", -outer, y_vdd - 0.5, -outer + 3.0, y_vdd + 0.5)
    d.port("Metal2", "VSS", -outer, y_vss - 1.0, -outer + 3.0, y_vss + 1.0)
    for net in ("IFP", "IFN"):
        d.port("Metal2", net, straps[net] - 0.6, lines[net] - 1.0, straps[net] + 1.4, lines[net] + 1.0)
    for net in ("EP", "EN", "BP", "BN"):
        d.vline("Metal4", straps[net], 0.0, quad_y + rows[-1] * NPN_PITCH_Y + 0.5, 1.0)
        d.port("Metal4", net, straps[net] - 0.5, 0.0, straps[net] + 0.5, 1.5)

    # Shield the emitter straps from the base straps, so both emitters see the LO alike
    shield = right + 8.1
    d.vline("Metal4", shield, y_vss - 1.0, quad_y + rows[-1] * NPN_PITCH_Y + 0.5, 2.0)
    d.stack("Metal2", "Metal4", shield, y_vss, nx=3, ny=2)

    d.layout.write(path)

    # List each resistor body with its terminals, to fold its capacitance onto them
    with open(os.path.splitext(path)[0] + ".bodies", "w") as table:
        table.write("# Generated by layout/core.py: rppd body lower left corner (um) and terminals\n")
        for body, first, second in d.bodies:
            table.write("%.3f %.3f %s %s\n" % (body.left, body.bottom, first, second))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/layout/mixer_core.gds")
