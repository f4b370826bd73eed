#!/usr/bin/env python3
# Layout plot tests

import math
import os
import subprocess
import sys
import tempfile

import klayout.db as db

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "layout", "plot.py")
QUAD_NETLIST = os.path.join(HERE, "cases", "plot_quad.spice")
GARBLED_NETLIST = os.path.join(HERE, "cases", "plot_garbled.spice")

sys.path.insert(0, os.path.dirname(SCRIPT))
import plot  # noqa: E402

LAYERS = {"Activ": (1, 0), "pSD": (14, 0), "Metal1": (8, 0), "Metal1_pin": (8, 2), "TEXT": (63, 0), "body": (128, 0)}

scratch = tempfile.TemporaryDirectory(prefix="test_plot_")
outcomes = {"pass": 0, "fail": 0}


def check(name, condition, detail=""):
    outcomes["pass" if condition else "fail"] += 1
    print("%-52s %s" % (name, "pass" if condition else "FAIL " + str(detail)))


def refused(name, action, message):
    try:
        action()
    except plot.PlotError as error:
        check(name, message in str(error), error)
    else:
        check(name, False, "no error")


def near(values, expected):
    return len(values) == len(expected) and all(abs(a - b) < 1e-9 for a, b in zip(values, expected))


class Core:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("core")

    def box(self, cell, layer, x1, y1, x2, y2):
        cell.shapes(self.layout.layer(*LAYERS[layer])).insert(db.DBox(x1, y1, x2, y2))

    def pin(self, name, x1, y1, x2, y2, label=True):
        self.box(self.top, "Metal1", x1, y1, x2, y2)
        self.box(self.top, "Metal1_pin", x1, y1, x2, y2)
        if label:
            text = db.DText(name, db.DTrans(db.DVector((x1 + x2) / 2, (y1 + y2) / 2)))
            self.top.shapes(self.layout.layer(*LAYERS["Metal1_pin"])).insert(text)

    def npn(self):
        cell = self.layout.create_cell("npn13G2")
        for name, (x1, y1, x2, y2) in {"C": (-0.9, 1.0, 0.9, 1.3), "B": (-0.9, -1.3, 0.9, -1.0),
                                       "E": (-0.3, -0.3, 0.3, 0.3)}.items():
            self.box(cell, "Metal1", x1, y1, x2, y2)
            text = db.DText(name, db.DTrans(db.DVector(0, (y1 + y2) / 2)))
            cell.shapes(self.layout.layer(*LAYERS["TEXT"])).insert(text)
        self.box(cell, "body", -3, -3, 3, 3.5)
        return cell

    def resistor(self, name, width, length):
        cell = self.layout.create_cell(name)
        for y in (-0.43, length + 0.13):
            self.box(cell, "Metal1", 0, y, width, y + 0.3)
            self.box(cell, "Metal1_pin", 0, y, width, y + 0.3)
        self.box(cell, "body", 0, 0, width, length)
        return cell

    def place(self, cell, x, y, parent=None):
        (parent or self.top).insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))

    def write(self, name):
        path = os.path.join(scratch.name, name + ".gds")
        self.layout.write(path)
        return path


def small_core(stray=False):
    """One device, one dummy, two loads with their taps, one trim array and a substrate tie."""
    core = Core()
    npn = core.npn()
    core.place(npn, 0, 0)
    for name, (x1, y1, x2, y2) in {"IFP": (-0.9, 1.0, 0.9, 1.3), "BP": (-0.9, -1.3, 0.9, -1.0),
                                   "EP": (-0.3, -0.3, 0.3, 0.3)}.items():
        core.pin(name, x1, y1, x2, y2)
    core.place(npn, 10, 0)
    core.pin("VSS", 9.1, -1.3, 10.9, 1.3)
    if stray:
        core.place(npn, 20, 0)
        core.pin("IFN", 19.1, 1.0, 20.9, 1.3)
        core.pin("BN", 19.1, -1.3, 20.9, -1.0)
        core.pin("EN", 19.7, -0.3, 20.3, 0.3)

    # Fingers on IFP and IFN, a shorted dummy
    finger = core.resistor("rppd", 5, 44)
    for x in (30, 40, 50):
        core.place(finger, x, 10)
    core.pin("IFP", 30, 9.57, 35, 9.87)
    core.pin("IFN", 40, 9.57, 45, 9.87)
    core.box(core.top, "Metal1", 50, 9.57, 55, 54.43)

    # Tap sections from VDD, each joined to its finger's top
    tap = core.resistor("rppd$1", 12, 6)
    core.place(tap, 28, 60)
    core.place(tap, 42, 60)
    core.pin("VDD", 28, 66.13, 40, 66.43)
    core.pin("VDD", 42, 66.13, 54, 66.43)
    core.box(core.top, "Metal1", 30, 54.13, 35, 59.87)
    core.box(core.top, "Metal1", 42, 54.13, 45, 59.87)

    # Trim array hanging from the P tap line
    array = core.layout.create_cell("trim_array")
    core.place(core.resistor("rppd$2", 0.5, 20), 0, 0, array)
    core.place(array, 20, 56)
    core.box(core.top, "Metal1", 20, 54.13, 30.5, 55.87)

    core.box(core.top, "Activ", -10, -10, 60, -9)
    core.box(core.top, "pSD", -10.1, -10.1, 60.1, -8.9)
    return core


def scale_cases():
    check("scale bar of a 388 um core", plot.nice_length(388 / 5) == 50)
    check("scale bar on a whole decade", plot.nice_length(10.0) == 10 and plot.nice_length(1000.0) == 1000)
    check("scale bar below one micron", abs(plot.nice_length(0.31) - 0.2) < 1e-12)
    check("ticks on multiples of the step", near(plot.ticks(-12, 61, 25), [0, 25, 50]))
    refused("zero span refused", lambda: plot.nice_length(0), "no scale length")
    refused("negative span refused", lambda: plot.nice_length(-5.0), "no scale length")
    refused("span that is not a number refused", lambda: plot.nice_length(math.nan), "no scale length")


def placement_cases():
    check("two labels on one spot part evenly", near(plot.spread([0, 0], 2), [-1, 1]))
    check("labels far apart stay put", near(plot.spread([0, 10], 2), [0, 10]))
    check("labels keep their input order", near(plot.spread([5, 0, 0.5], 1), [5, -0.25, 0.75]))
    check("no labels, no places", plot.spread([], 1) == [])
    refused("zero gap refused", lambda: plot.spread([0, 1], 0), "positive gap")
    check("gap after two shapes", plot.first_gap([(0, 10), (12, 30)], 0, 100, 5) == 30)
    check("narrow label fits the first gap", plot.first_gap([(0, 10), (12, 30)], 0, 100, 1) == 10)
    check("gap to the left", plot.first_gap([(-10, 0), (-40, -12)], 0, -100, 5) == -40)
    refused("no gap wide enough refused", lambda: plot.first_gap([(0, 95)], 0, 100, 10), "no room")
    refused("gap out of reach refused", lambda: plot.first_gap([(0, 40)], 0, 100, 10, reach=20), "no room")


def netlist_cases():
    devices = plot.read_quad_devices(QUAD_NETLIST)
    check("quad devices named from the schematic", devices == {
        ("IFP", "BP", "EP"): "Q1", ("IFN", "BN", "EP"): "Q2A",
        ("IFP", "BN", "EN"): "Q3", ("IFN", "BP", "EN"): "Q4A"}, devices)
    refused("missing schematic refused", lambda: plot.read_quad_devices(os.path.join(scratch.name, "absent.spice")),
            "is missing")
    refused("device with too few nets refused", lambda: plot.read_quad_devices(GARBLED_NETLIST), "fewer than three")
    refused("schematic without a quad refused",
            lambda: plot.read_quad_devices(os.path.join(HERE, "cases", "lump_core.bodies")), "no npn13G2")


def layout_cases():
    core = small_core()
    layout, top = core.layout, core.top
    pins = plot.read_pins(layout, top)
    check("pins read with their shapes", [name for name, _ in pins] ==
          ["BP", "EP", "IFN", "IFP", "IFP", "VDD", "VDD", "VSS"] and dict(pins)["IFN"] == db.DBox(40, 9.57, 45, 9.87),
          pins)

    nets = plot.Nets(layout, top)
    blocks, fingers, loads = plot.find_blocks(layout, top, nets)
    names = sorted(name for name, _, _ in blocks)
    check("blocks found and named", names == ["Loads", "Quad", "Substrate tie", "Tap N", "Tap P", "Trim array P"],
          names)
    check("quad box covers both instances", dict((name, box) for name, box, _ in blocks)["Quad"] ==
          db.DBox(-3, -3, 13, 3.5))
    check("fingers lettered by load", [letter for _, letter in sorted(fingers, key=lambda item: item[0].left)] ==
          ["P", "N", "D"], fingers)
    check("loads named by their IF nets", loads == {"P": "IFP", "N": "IFN"}, loads)

    devices = plot.read_quad_devices(QUAD_NETLIST)
    placed = sorted((box.center().x, name) for box, name in plot.find_quad_devices(layout, top, nets, devices))
    check("device and dummy told apart", placed == [(0, "Q1"), (10, "D")], placed)

    stray = small_core(stray=True)
    refused("instance on no schematic device refused",
            lambda: plot.find_quad_devices(stray.layout, stray.top, plot.Nets(stray.layout, stray.top),
                                           {("IFP", "BP", "EP"): "Q1"}), "no schematic device")

    bare = Core()
    bare.pin("VSS", 0, 0, 1, 1, label=False)
    refused("layout without pin labels refused", lambda: plot.read_pins(bare.layout, bare.top), "no pin labels")
    bare.top.shapes(bare.layout.layer(*LAYERS["Metal1_pin"])).insert(db.DText("VDD", db.DTrans(db.DVector(5, 5))))
    refused("label off its pin shape refused", lambda: plot.read_pins(bare.layout, bare.top), "no pin shape")


def script_cases():
    def run(gds, netlist=QUAD_NETLIST):
        core_png, quad_png = (os.path.join(scratch.name, name) for name in ("core.png", "quad.png"))
        for path in (core_png, quad_png):
            if os.path.exists(path):
                os.remove(path)
        result = subprocess.run([sys.executable, SCRIPT, gds, netlist, core_png, quad_png],
                                capture_output=True, text=True, timeout=300)
        written = [open(path, "rb").read() for path in (core_png, quad_png) if os.path.exists(path)]
        return result.returncode, result.stdout + result.stderr, written

    status, output, written = run(small_core().write("small"))
    check("plots of a small core written", status == 0 and len(written) == 2, output)
    check("plots carry their generator", all(b"Generated by layout/plot.py" in data for data in written))

    status, output, written = run(os.path.join(scratch.name, "absent.gds"))
    check("missing layout fails", status != 0 and "is missing" in output and not written, output)
    garbled = os.path.join(scratch.name, "garbled.gds")
    with open(garbled, "w") as handle:
        handle.write("this is not a layout\n")
    status, output, written = run(garbled)
    check("garbled layout fails", status != 0 and "cannot be read" in output and not written, output)
    status, output, written = run(small_core().write("small"), GARBLED_NETLIST)
    check("garbled schematic fails", status != 0 and "fewer than three" in output and not written, output)


def main():
    for name, cases in (("scale", scale_cases), ("placement", placement_cases), ("netlist", netlist_cases),
                        ("layout", layout_cases), ("script", script_cases)):
        print("%s cases" % name)
        try:
            cases()
        except plot.PlotError as error:
            check("%s cases run to the end" % name, False, error)

    print("%d cases: %d passed, %d failed" % (sum(outcomes.values()), outcomes["pass"], outcomes["fail"]))
    scratch.cleanup()
    return 1 if outcomes["fail"] else 0


if __name__ == "__main__":
    sys.exit(main())
