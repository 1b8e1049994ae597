"""Drawing for dapcdc's layout scripts: the kit's rules and PCells, device rows, arrays and wiring."""

import atexit
import json
import math
import os
import shutil
import sys
import tempfile

import klayout.db as db

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2")
PYCELLS = os.path.join(KIT, "libs.tech/klayout/python")
sys.path += [PYCELLS, os.path.join(PYCELLS, "pycell4klayout-api/source/python")]

# The PCell library writes and then removes a preprocessed module under a fixed
# name in the temporary folder while it loads, so two layout builds that start
# together remove each other's file. Each build gets a folder of its own.
tempfile.tempdir = tempfile.mkdtemp(prefix="dapcdc-layout-")
atexit.register(shutil.rmtree, tempfile.tempdir, True)
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the SG13_dev library)

with open(os.path.join(PYCELLS, "sg13g2_pycell_lib/sg13g2_tech.json")) as rules:
    RULE = json.load(rules)["techParams"]

GRID = RULE["grid"]


def snap_up(value):
    return math.ceil(value / GRID - 1e-6) * GRID


def snap(value):
    return round(value / GRID) * GRID


# kit rules used for the drawn wiring
CONT = RULE["Cnt_a"]
CONT_IN_POLY = RULE["Cnt_d"]
VIA = RULE["V1_a"]
VIA_END = RULE["Vn_c1"]
PAD = snap_up(VIA + 2 * VIA_END)
M1_PAD = snap_up(math.sqrt(RULE["M1_d"]))
STACK_PAD = snap_up(math.sqrt(RULE["Mn_d"]))
TOPVIA = RULE["TV1_a"]
TOPVIA_PAD_M5 = TOPVIA + 2 * RULE["TV1_c"]
TOPVIA_PAD_TM1 = max(TOPVIA + 2 * RULE["TV1_d"], RULE["TM1_a"])
WIDE_SPACE = 0.3            # Metal5 beside a MIM bottom plate, above M5.e
MIM_IN_M5 = RULE["Mim_c"]
MIM_MAX_AREA = RULE["Mim_g"]
PLATE_INSET = 0.55          # the cmim PCell's TopMetal1 inset from the MIM edge
NWELL_OVER_ACTIV = RULE["NW_c"]
RPPD_WIDTH = RULE["Rppd_a"]
RPPD_PITCH = RPPD_WIDTH + 2 * RULE["Rppd_b"]  # pSD and EXTBlock of neighbours abut
TAP_WIDTH = 1.0             # ntap1 and ptap1 strips (NBL.a)
TAP_METAL = 0.68            # Metal1 of a 1 um tap strip
BUS_WIDTH = 0.3
BUS_PITCH = 0.7
BUS_MIN_LENGTH = snap_up(RULE["Mn_d"] / BUS_WIDTH)
FIRST_BUS = 0.55            # first bus below the active
TAP_GAP = 0.3               # last bus pad to the tap strip
# Gate contacts sit this far above the tallest active of a row, which keeps
# their Metal1 pads M1.b away from the drain strips of a 0.13 um device.
GATE_RISE = 0.4
GATE_PITCH = 0.75
NECK = 0.3                  # poly from a long gate up to its contact

LAYER = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0), "pSD": (14, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = ["Via1", "Via2", "Via3", "Via4"]

ly = db.Layout()
ly.dbu = 0.001
_layers = {name: ly.layer(*number) for name, number in LAYER.items()}
_pcells = {}


def layer(name):
    return _layers[name]


def shapes_on(cell, name):
    """Boxes of one GDS layer in a cell, whatever the layer's name in the library."""
    number = LAYER[name]
    found = set()
    for index in ly.layer_indexes():
        info = ly.get_info(index)
        if (info.layer, info.datatype) != number:
            continue
        for item in cell.begin_shapes_rec(index):
            shape = item.shape()
            if shape.is_box() or shape.is_polygon():
                found.add(shape.dbbox().transformed(item.dtrans()))
    return sorted(found, key=lambda b: (b.left, b.bottom))


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in _pcells:
        proxy = ly.create_cell(name, "SG13_dev", params)
        static = ly.convert_cell_to_static(proxy.cell_index())
        ly.delete_cell(proxy.cell_index())
        _pcells[key] = ly.cell(static)
    return _pcells[key]


def um(value):
    return f"{value:g}u"


class Block:
    """A cell with the wiring points it offers to the level above."""

    def __init__(self, name):
        self.cell = ly.create_cell(name)
        self.pins = []

    def box(self, name, x1, y1, x2, y2):
        self.cell.shapes(layer(name)).insert(db.DBox(x1, y1, x2, y2))

    def place(self, child, x, y, mirror=False):
        """Places a block; the copy returned holds its pins where they now lie."""
        trans = db.DTrans(0, mirror, x, y)
        self.cell.insert(db.DCellInstArray(child.cell.cell_index(), trans))
        placed = Block.__new__(Block)
        placed.cell = child.cell
        placed.pins = [(net, name, shape.transformed(trans)) for net, name, shape in child.pins]
        return placed

    def insert(self, cell, x, y):
        self.cell.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))

    def pin(self, net, name="Metal2"):
        """The first pin of a net on a layer (a row lists its buses before its gate lines)."""
        found = [shape for pin_net, pin_layer, shape in self.pins if pin_net == net and pin_layer == name]
        if not found:
            raise KeyError(f"{self.cell.name}: no {name} pin on {net}")
        return found[0]

    def via(self, x, y, bottom, top, pad=None):
        """Via stack from one metal to another, centred on (x, y)."""
        x, y = snap(x), snap(y)
        low, high = METALS.index(bottom), METALS.index(top)
        for level in range(low, high):
            half = VIA / 2
            self.box(VIAS[level], x - half, y - half, x + half, y + half)
        for level in range(low, high + 1):
            side = pad or (PAD if level in (low, high) else STACK_PAD)
            self.box(METALS[level], x - side / 2, y - side / 2, x + side / 2, y + side / 2)

    def wire(self, name, points, width=BUS_WIDTH):
        """Manhattan wire through the points, square ends half a width beyond them."""
        half = width / 2
        points = [(snap(x), snap(y)) for x, y in points]
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            self.box(name, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)

    def path(self, points, start, end, width=BUS_WIDTH):
        """Wire through the points: vertical runs on Metal3, horizontal runs on Metal4,
        with vias at the corners and down or up to the pins at both ends."""
        points = [(snap(x), snap(y)) for x, y in points]
        runs = ["Metal3" if p[0] == q[0] else "Metal4" for p, q in zip(points, points[1:])]
        for p, q, name in zip(points, points[1:], runs):
            self.wire(name, [p, q], width)
        for k in range(1, len(runs)):
            if runs[k] != runs[k - 1]:
                self.via(*points[k], "Metal3", "Metal4")
        for point, pin_layer, run in ((points[0], start, runs[0]), (points[-1], end, runs[-1])):
            low, high = sorted([pin_layer, run], key=METALS.index)
            self.via(*point, low, high)

    def tab(self, plate, x, side):
        """TopMetal1 tab out of a MIM top plate, down to a Metal5 pad beside the MIM.

        Returns the point of the pad. The pad keeps the bottom plate's wide-metal
        space from the Metal5 that surrounds the MIM.
        """
        edge = plate.bottom - PLATE_INSET if side < 0 else plate.top + PLATE_INSET
        y = edge + side * (MIM_IN_M5 + WIDE_SPACE + TOPVIA_PAD_M5 / 2)
        half = TOPVIA_PAD_TM1 / 2
        inner = plate.bottom + 0.5 if side < 0 else plate.top - 0.5
        self.box("TopMetal1", x - half, min(inner, y - half), x + half, max(inner, y + half))
        self.box("TopVia1", x - TOPVIA / 2, y - TOPVIA / 2, x + TOPVIA / 2, y + TOPVIA / 2)
        self.box("Metal5", x - TOPVIA_PAD_M5 / 2, y - TOPVIA_PAD_M5 / 2, x + TOPVIA_PAD_M5 / 2, y + TOPVIA_PAD_M5 / 2)
        return x, y

    def label(self, net, name, x, y):
        text_layer = ly.layer(LAYER[name][0], 25)
        self.cell.shapes(text_layer).insert(db.DText(net, x, y))


def bus_box(low, high, y):
    """A Metal2 bus from one via to another, long enough for the minimum area."""
    extra = max(0.0, (BUS_MIN_LENGTH - (high - low + PAD)) / 2)
    return db.DBox(low - PAD / 2 - extra, y - BUS_WIDTH / 2, high + PAD / 2 + extra, y + BUS_WIDTH / 2)


class Finger:
    """One transistor of a row: size, nets and the level of its gate tap."""

    def __init__(self, w, l, s, d, g, ng=1, level=0):
        self.w, self.l, self.ng = w, l, ng
        self.s, self.d, self.g, self.level = s, d, g, level


def dummy(w, l, rail):
    return Finger(w, l, rail, rail, rail)


def mos_row(name, kind, fingers, below, gap=0.5):
    """Transistors side by side, sources and drains down to Metal2 buses, gates up.

    below lists the bus nets from the row outwards. The rail (AVSS for nmos,
    AVDD for pmos) is the tap strip under the last bus. Gate taps sit on
    Metal2 lines above the row, one line per level, and a gate line whose net
    also has a bus below is joined to it by a Metal3 drop.
    """
    block = Block(name)
    rail = "AVSS" if kind == "nmos" else "AVDD"
    stubs, taps = [], []
    x = 0.0
    active_top = 0.0
    for finger in fingers:
        cell = pcell(kind, w=um(finger.w), l=um(finger.l), ng=str(finger.ng))
        block.insert(cell, x, 0)
        strips = shapes_on(cell, "Metal1")
        gates = shapes_on(cell, "GatPoly")
        for index, strip in enumerate(strips):
            net = finger.s if index % 2 == 0 else finger.d
            stubs.append((x + strip.center().x, strip.bottom, strip.width() / 2, net))
        for gate in gates:
            taps.append((x + gate.center().x, gate.moved(x, 0), finger.level, finger.g))
        active = db.DBox()
        for piece in shapes_on(cell, "Activ"):
            active += piece
        active_top = max(active_top, active.top)
        x += active.width() + gap
    width = x - gap

    def bus_y(net):
        return -FIRST_BUS - BUS_PITCH * below.index(net)

    def tap_y(level):
        return active_top + GATE_RISE + GATE_PITCH * level

    tap_top = bus_y(below[-1]) - PAD / 2 - TAP_GAP
    rail_y = tap_top - TAP_WIDTH / 2

    # gate lines, and the drops that join them to a bus of the same net
    lines, drops = [], []
    for level in sorted({t[2] for t in taps}):
        for xc, _, tap_level, net in sorted(taps, key=lambda t: t[0]):
            if tap_level != level:
                continue
            if lines and lines[-1][:2] == (net, level):
                lines[-1][2].append(xc)
            else:
                lines.append((net, level, [xc]))
    spans = {}
    for xc, _, _, net in stubs:
        if net != rail:
            low, high = spans.get(net, (xc, xc))
            spans[net] = (min(low, xc), max(high, xc))
    for net, level, xs in lines:
        if net == rail or net in spans:
            drop = xs[len(xs) // 2]
            drops.append((net, level, drop))
            if net in spans:
                spans[net] = (min(spans[net][0], drop), max(spans[net][1], drop))

    # sources and drains
    for xc, bottom, half, net in stubs:
        y = rail_y if net == rail else bus_y(net)
        block.box("Metal1", xc - half, y, xc + half, bottom + GRID)
        if net != rail:
            block.via(xc, y, "Metal1", "Metal2")
    for net, (low, high) in spans.items():
        shape = bus_box(low, high, bus_y(net))
        block.box("Metal2", shape.left, shape.bottom, shape.right, shape.top)
        block.pins.append((net, "Metal2", shape))

    # gate taps
    for xc, gate, level, net in taps:
        y = tap_y(level)
        neck = min(gate.width(), NECK) / 2
        block.box("GatPoly", xc - neck, gate.top - GRID, xc + neck, y)
        half = CONT / 2 + CONT_IN_POLY
        block.box("GatPoly", xc - half, y - half, xc + half, y + half)
        block.box("Cont", xc - CONT / 2, y - CONT / 2, xc + CONT / 2, y + CONT / 2)
        block.box("Metal1", xc - M1_PAD / 2, y - M1_PAD / 2, xc + M1_PAD / 2, y + M1_PAD / 2)
        block.via(xc, y, "Metal1", "Metal2")
    for net, level, xs in lines:
        y = tap_y(level)
        shape = bus_box(xs[0], xs[-1], y)
        block.box("Metal2", shape.left, shape.bottom, shape.right, shape.top)
        if net != rail:
            block.pins.append((net, "Metal2", shape))
    for net, level, drop in drops:
        y = tap_y(level)
        target = rail_y if net == rail else bus_y(net)
        block.wire("Metal3", [(drop, target), (drop, y)])
        block.via(drop, y, "Metal2", "Metal3")
        block.via(drop, target, "Metal1" if net == rail else "Metal2", "Metal3")

    # tap strip, which is also the rail
    tap = pcell("ptap1" if kind == "nmos" else "ntap1", w=um(width + 1.0), l=um(TAP_WIDTH))
    block.insert(tap, -0.5, tap_top - TAP_WIDTH)
    block.pins.append((rail, "Metal1", db.DBox(-0.5, rail_y - TAP_METAL / 2, width + 0.5, rail_y + TAP_METAL / 2)))
    if kind == "pmos":
        # one well and one implant over the whole row, or the PCells' own leave notches
        block.box("NWell", -0.8, tap_top - TAP_WIDTH - 0.3, width + 0.8, active_top + NWELL_OVER_ACTIV)
        block.box("pSD", -0.18, -0.3, width + 0.18, active_top + 0.3)
    return block


def resistor_array(name, units, segments, length, below):
    """rppd stripes in series, one unit after another, terminals down to Metal2 buses.

    units lists (first net, second net) of each unit, or None for a dummy
    stripe, whose ends both go to AVSS.
    """
    block = Block(name)
    cell = pcell("rppd", w=um(RPPD_WIDTH), l=um(length), b="0")
    head = shapes_on(cell, "Metal1")
    bottom_head = head[0] if head[0].bottom < 0 else head[1]
    top_head = head[1] if head[0].bottom < 0 else head[0]

    def bus_y(net):
        return bottom_head.bottom - FIRST_BUS - BUS_PITCH * below.index(net)

    tap_top = bus_y(below[-1]) - PAD / 2 - TAP_GAP
    rail_y = tap_top - TAP_WIDTH / 2
    spans = {}
    x = 0.0

    def terminal(xc, net):
        y = rail_y if net == "AVSS" else bus_y(net)
        block.box("Metal1", xc - 0.08, y, xc + 0.08, bottom_head.bottom + GRID)
        if net == "AVSS":
            return
        block.via(xc, y, "Metal1", "Metal2")
        low, high = spans.get(net, (xc, xc))
        spans[net] = (min(low, xc), max(high, xc))

    for unit in units:
        count = 1 if unit is None else segments
        stripes = [x + RPPD_PITCH * k for k in range(count)]
        for k, left in enumerate(stripes):
            block.insert(cell, left, 0)
            if k + 1 < count:
                joint = top_head if k % 2 == 0 else bottom_head
                block.box("Metal1", left + joint.left, joint.bottom, stripes[k + 1] + joint.right, joint.top)
        if unit is None:
            xc = stripes[0] + RPPD_WIDTH / 2
            terminal(xc, "AVSS")
            y = top_head.center().y
            block.via(xc, y, "Metal1", "Metal3")
            block.wire("Metal3", [(xc, rail_y), (xc, y)])
            block.via(xc, rail_y, "Metal1", "Metal3")
        else:
            terminal(stripes[0] + RPPD_WIDTH / 2, unit[0])
            terminal(stripes[-1] + RPPD_WIDTH / 2, unit[1])
        x = stripes[-1] + RPPD_PITCH
    width = x - RPPD_PITCH + RPPD_WIDTH
    for net, (low, high) in spans.items():
        shape = bus_box(low, high, bus_y(net))
        block.box("Metal2", shape.left, shape.bottom, shape.right, shape.top)
        block.pins.append((net, "Metal2", shape))
    tap = pcell("ptap1", w=um(width + 1.0), l=um(TAP_WIDTH))
    block.insert(tap, -0.5, tap_top - TAP_WIDTH)
    block.pins.append(("AVSS", "Metal1", db.DBox(-0.5, rail_y - TAP_METAL / 2, width + 0.5, rail_y + TAP_METAL / 2)))
    return block


def mim_array(name, top_net, bottom_net, w, l, units, gap=1.2):
    """cap_cmim units side by side: one Metal5 bottom plate, top plates joined on TopMetal1."""
    if w * l > MIM_MAX_AREA:
        raise ValueError(f"{name}: {w} x {l} um exceeds the largest MIM device")
    block = Block(name)
    cell = pcell("cmim", w=um(w), l=um(l))
    for index in range(units):
        block.insert(cell, index * (w + gap), 0)
        plate = db.DBox(index * (w + gap) + PLATE_INSET, PLATE_INSET,
                        index * (w + gap) + w - PLATE_INSET, l - PLATE_INSET)
        block.pins.append((top_net, "TopMetal1", plate))
        if index:
            block.box("TopMetal1", index * (w + gap) - gap - PLATE_INSET - 1.0, PLATE_INSET,
                      index * (w + gap) + PLATE_INSET + 1.0, l - PLATE_INSET)
    right = units * w + (units - 1) * gap
    plate = db.DBox(-MIM_IN_M5, -MIM_IN_M5, right + MIM_IN_M5, l + MIM_IN_M5)
    block.box("Metal5", plate.left, plate.bottom, plate.right, plate.top)
    block.pins.append((bottom_net, "Metal5", plate))
    return block


_standard_cells = {}
_kit_cells = []


def kit_library():
    """The kit's standard-cell GDS, read once."""
    if not _kit_cells:
        library = db.Layout()
        library.read(os.path.join(KIT, "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"))
        _kit_cells.append(library)
    return _kit_cells[0]


def pin_points(name):
    """The point of each pin label of a kit standard cell, which lies on the pin's own Metal1."""
    library = kit_library()
    return {shape.text.string: shape.text.position().to_dtype(library.dbu)
            for shape in library.cell(name).shapes(library.layer(8, 25)).each()}


def standard_cell(name):
    """A kit standard cell copied from its GDS without its labels and boundary.

    Returns the cell, its boundary and the Metal1 shape under each label.
    """
    if name in _standard_cells:
        return _standard_cells[name]
    library = kit_library()
    source = library.cell(name)
    boundary = db.DBox()
    for shape in source.shapes(library.layer(189, 4)).each():
        boundary += shape.dbbox()
    pins = {}
    metal = db.Region(source.shapes(library.layer(8, 0)))
    for shape in source.shapes(library.layer(8, 25)).each():
        point = shape.text.position()
        for polygon in metal.each():
            if polygon.inside(point):
                pins[shape.text.string] = polygon.bbox().to_dtype(library.dbu)
    cell = ly.create_cell(name)
    cell.copy_tree(source)
    for index in ly.layer_indexes():
        info = ly.get_info(index)
        if info.datatype == 25 or (info.layer, info.datatype) == (189, 4):
            cell.shapes(index).clear()
    _standard_cells[name] = cell, boundary, pins
    return _standard_cells[name]


def inverters(name, pairs):
    """sg13g2_inv_1 cells in a row, rails abutted; pairs lists (input, output) nets."""
    block = Block(name)
    cell, boundary, pins = standard_cell("sg13g2_inv_1")
    rail = 2 * (pins["VDD"].top - boundary.top)
    for index, (net_in, net_out) in enumerate(pairs):
        x = index * boundary.width()
        block.insert(cell, x, 0)
        block.pins.append((net_in, "Metal1", pins["A"].moved(x, 0)))
        block.pins.append((net_out, "Metal1", pins["Y"].moved(x, 0)))
    right = len(pairs) * boundary.width()
    block.pins.append(("AVSS", "Metal1", db.DBox(0, boundary.bottom - rail / 2, right, boundary.bottom + rail / 2)))
    block.pins.append(("AVDD", "Metal1", db.DBox(0, boundary.top - rail / 2, right, boundary.top + rail / 2)))
    return block


def interleave(order, parts):
    return [parts[key] for key in order]
