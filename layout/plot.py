# Core layout plot

import math
import os
import struct
import sys
import zlib

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
CONDUCTORS = [("Metal1", 8), ("Via1", 19), ("Metal2", 10), ("Via2", 29), ("Metal3", 30), ("Via3", 49), ("Metal4", 50)]
PIN_DATATYPE = 2
DEVICE_TEXT = (63, 0)
ACTIVE, P_IMPLANT = (1, 0), (14, 0)
SUPPLY = "VDD"

CORE_WIDTH = 1400
QUAD_WIDTH = 1200
FONT_SIZE = "2"

# Overlay layers in drawing order: number, colour, line width, filled
OVERLAY = {
    "mask": (0, 0xffffff, 0, True),
    "outline": (1, 0x1a1a1a, 2, False),
    "leader": (2, 0x1a1a1a, 1, False),
    "halo": (3, 0xffffff, 0, True),
    "ink": (4, 0x1a1a1a, 1, True),
}
SOLID, HOLLOW = 0, 1
ALIGN = {"left": db.HAlign.HAlignLeft, "center": db.HAlign.HAlignCenter, "right": db.HAlign.HAlignRight,
         "bottom": db.VAlign.VAlignBottom, "middle": db.VAlign.VAlignCenter, "top": db.VAlign.VAlignTop}


class PlotError(Exception):
    pass


def nice_length(span):
    """Largest 1, 2 or 5 times a power of ten that is not longer than span."""
    if not (isinstance(span, (int, float)) and math.isfinite(span) and span > 0):
        raise PlotError("no scale length fits a span of %r" % (span,))
    decade = 10.0 ** math.floor(math.log10(span) + 1e-9)
    return next(step * decade for step in (5, 2, 1) if step * decade <= span * (1 + 1e-9))


def ticks(low, high, step):
    first = math.ceil(low / step - 1e-9)
    last = math.floor(high / step + 1e-9)
    return [index * step for index in range(first, last + 1)]


def spread(targets, gap):
    """Positions in the order of targets, at least gap apart and as near the targets as possible."""
    if not gap > 0:
        raise PlotError("labels need a positive gap, not %r" % (gap,))
    order = sorted(range(len(targets)), key=lambda index: targets[index])

    # Pool neighbours that would overlap, each pool centred on its own targets
    pools = []
    for rank, index in enumerate(order):
        pools.append([targets[index] - rank * gap, 1])
        while len(pools) > 1 and pools[-2][0] / pools[-2][1] > pools[-1][0] / pools[-1][1]:
            total, count = pools.pop()
            pools[-1][0] += total
            pools[-1][1] += count
    positions = [0.0] * len(targets)
    rank = 0
    for total, count in pools:
        for _ in range(count):
            positions[order[rank]] = total / count + rank * gap
            rank += 1
    return positions


def first_gap(occupied, start, stop, width, reach=math.inf):
    """Nearest place from start towards stop, at most reach away, where width fits between the occupied spans."""
    sign = 1 if stop >= start else -1
    spans = sorted((min(sign * (a - start), sign * (b - start)), max(sign * (a - start), sign * (b - start)))
                   for a, b in occupied)
    position = 0.0
    for low, high in spans:
        if high <= position:
            continue
        if low >= position + width:
            break
        position = high
    if position + width > abs(stop - start) or position > reach:
        raise PlotError("no room for a label %.1f um wide within %.1f um of %.1f um" % (width, reach, start))
    return start + sign * position


def read_quad_devices(path):
    """Device names of the schematic's npn13G2 instances, by their collector, base and emitter nets."""
    if not os.path.isfile(path):
        raise PlotError("schematic %s is missing" % path)
    with open(path) as handle:
        text = handle.read().replace("\n+", " ")
    groups = {}
    for line in text.splitlines():
        tokens = line.split("$")[0].split()
        if not tokens or not tokens[0][0] in "Xx" or "npn13g2" not in (token.lower() for token in tokens):
            continue
        model = [token.lower() for token in tokens].index("npn13g2")
        if model < 4:
            raise PlotError("%s: %s names fewer than three nets" % (path, tokens[0]))
        nets = tuple(net.upper() for net in tokens[1:4])
        groups.setdefault(nets, []).append(tokens[0][1:].upper())
    if not groups:
        raise PlotError("%s holds no npn13G2 instance" % path)
    return {nets: os.path.commonprefix(names) or names[0] for nets, names in groups.items()}


def read_pins(layout, cell):
    """Top cell labels on pin layers, each with the pin shape under it."""
    pins = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != PIN_DATATYPE:
            continue
        shapes = cell.shapes(index)
        boxes = [shape.dbbox() for shape in shapes.each() if not shape.is_text()]
        for shape in shapes.each(db.Shapes.STexts):
            point = db.DPoint(0, 0) + shape.dtext.trans.disp
            under = sorted((box for box in boxes if box.contains(point)), key=lambda box: box.area())
            if not under:
                raise PlotError("pin label %s at %s has no pin shape under it" % (shape.text_string, point))
            pins.append((shape.text_string, under[0]))
    if not pins:
        raise PlotError("the top cell %s has no pin labels" % cell.name)
    return sorted(pins)


class Nets:
    """Connectivity of the metal stack, nets named by the pin labels."""

    def __init__(self, layout, cell):
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
        self.layers = {}
        below = None
        for name, number in CONDUCTORS:
            region = self.l2n.make_layer(layout.layer(number, 0), name)
            self.l2n.connect(region)
            if below is not None:
                self.l2n.connect(below, region)
            below = region
            self.layers[name] = region
        for name, number in CONDUCTORS[::2]:
            pins = self.l2n.make_layer(layout.layer(number, PIN_DATATYPE), name + "_pin")
            labels = self.l2n.make_text_layer(layout.layer(number, PIN_DATATYPE), name + "_label")
            self.l2n.connect(self.layers[name], pins)
            self.l2n.connect(pins, labels)
        self.l2n.extract_netlist()

    def at(self, point, layer="Metal1"):
        net = self.l2n.probe_net(self.layers[layer], point)
        if net is None:
            raise PlotError("no %s net at %s" % (layer, point))
        return net


def net_key(net):
    return (net.circuit().name, net.cluster_id)


def base_name(cell):
    return cell.name.split("$")[0]


def instances(cell, name):
    return [inst for inst in cell.each_inst() if base_name(inst.cell) == name]


def terminal_boxes(layout, inst):
    index = layout.find_layer(CONDUCTORS[0][1], PIN_DATATYPE)
    if index is None:
        return []
    region = db.Region(inst.cell.begin_shapes_rec(index)).merged()
    region.transform(inst.cplx_trans)
    return sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()),
                  key=lambda box: (box.bottom, box.left))


def union(boxes):
    total = db.DBox()
    for box in boxes:
        total += box
    return total


def find_blocks(layout, cell, nets):
    """Boxes and names of the quad, the load fingers, the tap sections and the trim arrays."""
    quad = [inst.dbbox() for inst in instances(cell, "npn13G2")]
    if not quad:
        raise PlotError("no npn13G2 instance in %s" % cell.name)

    # Sort the top level resistors by their ends
    fingers, taps, sides, loads = [], [], {}, {}
    for inst in instances(cell, "rppd"):
        ends = [nets.at(box.center()) for box in terminal_boxes(layout, inst)]
        if len(ends) != 2:
            raise PlotError("rppd at %s has %d ends" % (inst.dbbox().center(), len(ends)))
        names = [net.name or "" for net in ends]
        if SUPPLY in names:
            taps.append((inst.dbbox(), net_key(ends[1 - names.index(SUPPLY)])))
        elif net_key(ends[0]) == net_key(ends[1]):
            fingers.append((inst.dbbox(), "D"))
        else:
            named = [index for index in (0, 1) if names[index]]
            if len(named) != 1:
                raise PlotError("load finger at %s has no single named end" % inst.dbbox().center())
            side = names[named[0]][-1]
            tap = net_key(ends[1 - named[0]])
            if sides.setdefault(tap, side) != side or loads.setdefault(side, names[named[0]]) != names[named[0]]:
                raise PlotError("load finger at %s joins two loads" % inst.dbbox().center())
            fingers.append((inst.dbbox(), side))
    if not fingers or not taps:
        raise PlotError("found %d load fingers and %d tap sections" % (len(fingers), len(taps)))

    blocks = [("Quad", union(quad), "right"), ("Loads", union(box for box, _ in fingers), "right")]
    for box, tap in taps:
        if tap not in sides:
            raise PlotError("tap section at %s feeds no load finger" % box.center())
        blocks.append(("Tap " + sides[tap], box, "outer"))

    # Name each trim array by the tap line its units hang from
    for inst in instances(cell, "trim_array"):
        ends = terminal_boxes(layout, inst)
        if not ends:
            raise PlotError("trim array at %s has no resistor ends" % inst.dbbox().center())
        tap = net_key(nets.at(ends[0].center()))
        if tap not in sides:
            raise PlotError("trim array at %s reaches no load tap" % inst.dbbox().center())
        blocks.append(("Trim array " + sides[tap], inst.dbbox(), "inside"))

    # Substrate ties drawn in the top cell itself
    active, implant = (layout.find_layer(*spec) for spec in (ACTIVE, P_IMPLANT))
    if active is not None and implant is not None:
        ties = db.Region(cell.shapes(active)) & db.Region(cell.shapes(implant))
        for polygon in ties.merged().each():
            blocks.append(("Substrate tie", polygon.bbox().to_dtype(layout.dbu), "above"))
    return blocks, fingers, loads


def find_quad_devices(layout, cell, nets, devices):
    """Each npn13G2 instance with its schematic device name, D for a dummy."""
    index = layout.find_layer(*DEVICE_TEXT)
    placed = []
    for inst in instances(cell, "npn13G2"):
        terminals = {}
        if index is not None:
            for text in db.Texts(inst.cell.begin_shapes_rec(index)).each():
                point = inst.cplx_trans * (db.Point(0, 0) + text.trans.disp)
                terminals[text.string] = point.to_dtype(layout.dbu)
        if not all(name in terminals for name in "CBE"):
            raise PlotError("npn13G2 at %s has no C, B and E labels" % inst.dbbox().center())
        found = [nets.at(terminals[name]) for name in "CBE"]
        names = tuple((net.name or "").upper() for net in found)
        if len({net_key(net) for net in found}) == 1:
            placed.append((inst.dbbox(), "D"))
        elif names in devices:
            placed.append((inst.dbbox(), devices[names]))
        else:
            raise PlotError("npn13G2 at %s connects C, B, E to %s, which no schematic device does"
                            % (inst.dbbox().center(), ", ".join(name or "?" for name in names)))
    return placed


def drawn_region(layout, cell):
    region = db.Region()
    for index in layout.layer_indexes():
        region += db.Region(cell.begin_shapes_rec(index))
    return region.merged()


def occupied_x(region, dbu, box):
    """x spans of the drawn shapes within a box."""
    window = region & db.Region(box.to_itype(dbu))
    return [(polygon.bbox().left * dbu, polygon.bbox().right * dbu) for polygon in window.each()]


def stamp(path, text):
    """Add a tEXt comment to a PNG file after its header chunk."""
    with open(path, "rb") as handle:
        data = handle.read()
    payload = b"Comment\0" + text.encode("latin-1")
    chunk = struct.pack(">I", len(payload)) + b"tEXt" + payload
    chunk += struct.pack(">I", zlib.crc32(b"tEXt" + payload) & 0xffffffff)
    end = 8 + 8 + struct.unpack(">I", data[8:12])[0] + 4
    with open(path, "wb") as handle:
        handle.write(data[:end] + chunk + data[end:])


class Picture:
    """The drawn core at a fixed scale, with annotations in a layout of their own over it."""

    def __init__(self, gds, width, scale):
        self.width = width
        self.scale = scale
        self.view = lay.LayoutView()
        self.view.set_config("background-color", "#ffffff")
        self.view.set_config("grid-visible", "false")
        self.view.set_config("text-visible", "true")
        self.view.set_config("text-lazy-rendering", "false")
        self.view.set_config("default-font-size", FONT_SIZE)

        # Load the core without its labels, so only the annotations carry text
        options = db.LoadLayoutOptions()
        options.text_enabled = False
        self.view.load_layout(gds, options, True)
        self.view.load_layer_props(LAYER_PROPERTIES)
        self.view.max_hier()

        # Annotation layout and its layers on top of the kit's
        self.index = self.view.create_layout(True)
        self.layout = self.view.cellview(self.index).layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell("annotation")
        self.view.cellview(self.index).cell = self.cell
        self.layers = {}
        for name, (number, colour, line, filled) in OVERLAY.items():
            self.layers[name] = self.layout.layer(number, 0)
            node = lay.LayerPropertiesNode()
            node.source = "%d/0@%d" % (number, self.index + 1)
            node.fill_color = colour
            node.frame_color = colour
            node.width = line
            node.dither_pattern = SOLID if filled else HOLLOW
            self.view.insert_layer(self.view.end_layers(), node)
        self.extent = db.DBox()
        self.labels = []

        # Measure the bitmap font at one pixel per micron
        self.view.resize(1000, 1000)
        self.view.zoom_box(db.DBox(0, 0, 1000, 1000))
        self.metrics = lay.TextInfo(self.view)
        self.metrics.border = 0

    def px(self, pixels):
        return pixels * self.scale

    def text_box(self, string, x, y, halign="left", valign="bottom"):
        text = db.DText(string, db.DTrans(db.DVector(0, 0)))
        text.halign, text.valign = ALIGN[halign], ALIGN[valign]
        box = self.metrics.bbox(text, self.index, self.layers["ink"])
        return db.DBox(x + self.px(box.left), y + self.px(box.bottom), x + self.px(box.right), y + self.px(box.top))

    def text(self, string, x, y, halign="left", valign="bottom", halo=True):
        text = db.DText(string, db.DTrans(db.DVector(x, y)))
        text.halign, text.valign = ALIGN[halign], ALIGN[valign]
        self.cell.shapes(self.layers["ink"]).insert(text)
        box = self.text_box(string, x, y, halign, valign)
        self.labels.append(box)
        if halo:
            self.cell.shapes(self.layers["halo"]).insert(box.enlarged(self.px(2), self.px(1)))
        self.extent += box
        return box

    def line(self, x1, y1, x2, y2):
        self.cell.shapes(self.layers["leader"]).insert(db.DEdge(x1, y1, x2, y2))
        self.extent += db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))

    def outline(self, box):
        self.cell.shapes(self.layers["outline"]).insert(box)
        self.extent += box

    def pins(self, pins, area):
        """Pin outlines, names below for pins on the bottom edge and to the left for the others."""
        lead = self.px(26)
        height = self.text_box("X", 0, 0).height()
        below = [(name, box) for name, box in pins if box.bottom <= area.bottom + self.px(2)]
        left = [(name, box) for name, box in pins if box.bottom > area.bottom + self.px(2)]
        for name, box in pins:
            self.outline(box)

        # Names below the bottom edge, spread sideways
        if below:
            widths = [self.text_box(name, 0, 0).width() for name, _ in below]
            places = spread([box.center().x for _, box in below], max(widths) + self.px(8))
            y = area.bottom - lead
            for (name, box), x in zip(below, places):
                self.line(box.center().x, box.bottom, x, y + self.px(2))
                self.text(name, x, y, "center", "top")

        # Names to the left, one column along the left edge and one for each cluster inside
        columns = [[]]
        for name, box in sorted(left, key=lambda pin: pin[1].left):
            if box.left - area.left < 0.05 * area.width():
                columns[0].append((name, box))
                continue
            for column in columns[1:]:
                if any(box.center().distance(other.center()) < self.px(40) for _, other in column):
                    column.append((name, box))
                    break
            else:
                columns.append([(name, box)])
        for number, column in enumerate(columns):
            if not column:
                continue
            places = spread([box.center().y for _, box in column], height + self.px(4))
            x = (area.left if number == 0 else min(box.left for _, box in column)) - lead
            for (name, box), y in zip(column, places):
                self.line(box.left, box.center().y, x + self.px(3), y)
                self.text(name, x, y, "right", "middle")

    def block_labels(self, blocks, area, drawn, dbu):
        """Outline each block and name it inside, or beside it where the layout is clear."""
        for name, box, place in blocks:
            if place == "above":
                x = box.left + self.px(60)
                self.line(x, box.top, x, box.top + self.px(8))
                self.text(name, x, box.top + self.px(8), "left", "bottom")
                continue
            self.outline(box)
            if place == "inside":
                self.text(name, box.center().x, box.center().y, "center", "middle")
                continue
            rightwards = place == "right" or box.center().x >= area.center().x

            # Fall back to the far side, then to the middle of the block
            try:
                self.beside(name, box, area, drawn, dbu, rightwards)
            except PlotError:
                try:
                    self.beside(name, box, area, drawn, dbu, not rightwards)
                except PlotError:
                    self.text(name, box.center().x, box.center().y, "center", "middle")

    def beside(self, name, box, area, drawn, dbu, rightwards):
        width = self.text_box(name, 0, 0).width() + self.px(10)
        height = self.text_box(name, 0, 0).height()
        y = box.center().y
        start, stop = (box.right, area.right) if rightwards else (box.left, area.left)
        band = db.DBox(min(start, stop), y - height / 2, max(start, stop), y + height / 2)
        labels = [(label.left, label.right) for label in self.labels if label.overlaps(band)]
        x = first_gap(occupied_x(drawn, dbu, band) + labels, start, stop, width, self.px(60))
        if rightwards:
            self.text(name, x + self.px(5), y, "left", "middle")
        else:
            self.text(name, x - self.px(5), y, "right", "middle")

    def marks(self, marks):
        for letter, box in marks:
            self.text(letter, box.center().x, box.center().y, "center", "middle")

    def frame(self, title, legend=None):
        """Axes in microns round everything drawn so far, title above, scale bar below."""
        frame = self.extent.enlarged(self.px(12), self.px(12))
        self.outline(frame)

        # Blank the layout outside the axes
        outside = db.Region(frame.enlarged(frame.width(), frame.height()).to_itype(self.layout.dbu))
        outside -= db.Region(frame.to_itype(self.layout.dbu))
        self.cell.shapes(self.layers["mask"]).insert(outside)

        # Ticks and their values on the left and bottom
        step = nice_length(frame.width() / 6)
        tick = self.px(6)
        for x in ticks(frame.left, frame.right, step):
            self.line(x, frame.bottom, x, frame.bottom - tick)
            self.text("%g" % x, x, frame.bottom - tick - self.px(2), "center", "top", halo=False)
        for y in ticks(frame.bottom, frame.top, step):
            self.line(frame.left, y, frame.left - tick, y)
            self.text("%g" % y, frame.left - tick - self.px(3), y, "right", "middle", halo=False)
        row = self.text_box("X", 0, 0).height() + self.px(6)

        # Axis names, scale bar at the bottom right
        base = frame.bottom - tick - row - self.px(8)
        self.text("x (µm)", frame.center().x, base, "center", "top", halo=False)
        self.text("y (µm)", frame.left, frame.top + self.px(8), "center", "bottom", halo=False)
        length = nice_length(frame.width() / 5)
        bar_y = base - row / 2
        self.line(frame.right - length, bar_y, frame.right, bar_y)
        self.cell.shapes(self.layers["ink"]).insert(
            db.DBox(frame.right - length, bar_y - self.px(2), frame.right, bar_y + self.px(2)))
        for x in (frame.right - length, frame.right):
            self.line(x, bar_y - self.px(6), x, bar_y + self.px(6))
        self.text("%g µm" % length, frame.right - length - self.px(10), bar_y, "right", "middle", halo=False)

        # Title and legend above
        top = frame.top + row + self.px(12)
        if legend:
            top = self.text(legend, frame.left, top, "left", "bottom", halo=False).top + self.px(6)
        self.text(title, frame.left, top, "left", "bottom", halo=False)
        return length

    def save(self, path, comment):
        box = self.extent.enlarged(self.px(16), self.px(16))
        height = int(round(box.height() / self.scale))
        box = db.DBox(box.left, box.center().y - height * self.scale / 2,
                      box.left + self.width * self.scale, box.center().y + height * self.scale / 2)
        self.view.resize(self.width, height)
        self.view.zoom_box(box)
        self.view.save_image_with_options(path, self.width, height, 0, 1, 0, box, False)
        stamp(path, comment)
        print("plot: %s, %d x %d pixels, %d bytes" % (path, self.width, height, os.path.getsize(path)))


def plot_core(gds, layout, cell, nets, pins, path):
    core = cell.dbbox()
    blocks, fingers, loads = find_blocks(layout, cell, nets)
    drawn = drawn_region(layout, cell)

    # Leave room for the pin names and the axis on the left
    scale = core.width() / (CORE_WIDTH - 260)
    picture = Picture(gds, CORE_WIDTH, scale)
    picture.block_labels(blocks, core, drawn, layout.dbu)
    picture.marks((letter, box) for box, letter in fingers)
    picture.pins(pins, core)
    legend = ", ".join("%s on %s" % item for item in sorted(loads.items(), reverse=True))
    length = picture.frame("Switching core %s, %.1f x %.1f µm" % (cell.name, core.width(), core.height()),
                           "Load fingers: %s, D dummy" % legend)
    picture.save(path, "Generated by layout/plot.py from %s" % os.path.basename(gds))
    print("plot: core %.1f x %.1f um, scale bar %g um, %d blocks, %d load fingers"
          % (core.width(), core.height(), length, len(blocks), len(fingers)))


def plot_quad(gds, layout, cell, nets, pins, devices, path):
    placed = find_quad_devices(layout, cell, nets, devices)
    quad = union(box for box, _ in placed)

    # Show the straps and the pins next to the quad
    reach = 0.3 * quad.width()
    near = [(name, box) for name, box in pins if quad.enlarged(reach, reach).overlaps(box)]
    area = union([quad] + [box for _, box in near])
    scale = area.width() / (QUAD_WIDTH - 200)
    picture = Picture(gds, QUAD_WIDTH, scale)
    picture.marks((device, box) for box, device in placed)
    picture.pins(near, area)
    legend = ", ".join("%s %s" % (device, " ".join(terminals))
                       for terminals, device in sorted(devices.items(), key=lambda item: item[1]))
    length = picture.frame("Quad of %s, npn13G2 instances by device (D dummy)" % cell.name,
                           "C, B, E nets: " + legend)
    picture.save(path, "Generated by layout/plot.py from %s" % os.path.basename(gds))
    print("plot: quad %.1f x %.1f um, scale bar %g um, %d instances"
          % (quad.width(), quad.height(), length, len(placed)))


def main(gds, schematic, core_png, quad_png):
    if not os.path.isfile(gds):
        raise PlotError("layout %s is missing, run make layout first" % gds)
    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as error:
        raise PlotError("%s cannot be read: %s" % (gds, str(error).splitlines()[0]))
    if len(layout.top_cells()) != 1:
        raise PlotError("%s has %d top cells, expected one" % (gds, len(layout.top_cells())))
    cell = layout.top_cell()
    devices = read_quad_devices(schematic)
    pins = read_pins(layout, cell)
    nets = Nets(layout, cell)
    print("plot: %s, %d pins, %d quad devices in %s" % (gds, len(pins), len(devices), schematic))

    plot_core(gds, layout, cell, nets, pins, core_png)
    plot_quad(gds, layout, cell, nets, pins, devices, quad_png)


if __name__ == "__main__":
    if len(sys.argv) != 5:
        sys.exit("usage: plot.py CORE.gds SCHEMATIC.spice CORE.png QUAD.png")
    try:
        main(*sys.argv[1:])
    except PlotError as error:
        sys.exit("plot: %s" % error)
