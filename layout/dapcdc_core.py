#!/usr/bin/env python3
"""Layout of dapcdc_core (dapcdc_isrc and dapcdc_integrator) from the kit's PCells."""

import json
import math
import os
import sys

import klayout.db as db

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2")
PYCELLS = os.path.join(KIT, "libs.tech/klayout/python")
sys.path += [PYCELLS, os.path.join(PYCELLS, "pycell4klayout-api/source/python")]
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


def standard_cell(name):
    """A kit standard cell copied from its GDS without its labels and boundary.

    Returns the cell, its boundary and the Metal1 shape under each label.
    """
    if name in _standard_cells:
        return _standard_cells[name]
    library = db.Layout()
    library.read(os.path.join(KIT, "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"))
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


def blocks():
    """Every block of the core, sized from the schematic."""
    made = {}
    nd, pd = dummy(2, 4, "AVSS"), dummy(2, 1, "AVDD")

    # matched rows: XMrep_n (R), XMcopy_n (C) and XMsink (M); XMshift (H) and XMcas (C);
    # XMrep_p (R) and XMsrc (M)
    made["sink_row"] = mos_row("sink_row", "nmos", [nd] + interleave("RCRCMCRCR", {
        "R": Finger(2, 4, "srn", "rn", "rn"),
        "C": Finger(2, 4, "scn", "dc", "rn"),
        "M": Finger(2, 4, "sn", "dn", "gn", level=1),
    }) + [nd], ["srn", "scn", "sn", "rn", "dc", "dn"])
    made["cascode_row"] = mos_row("cascode_row", "nmos", [dummy(2, 1, "AVSS")] + interleave("HCHCCHCH", {
        "H": Finger(2, 1, "rn", "rtop", "rtop"),
        "C": Finger(2, 1, "dc", "rp", "rtop"),
    }) + [dummy(2, 1, "AVSS")], ["rn", "dc", "rtop", "rp"])
    made["source_row"] = mos_row("source_row", "pmos", [pd] + interleave("RRMRR", {
        "R": Finger(2, 1, "srp", "rp", "rp"),
        "M": Finger(2, 1, "sp", "dp", "gp", level=1),
    }) + [pd], ["srp", "sp", "rp", "dp"])

    # degeneration: XRrep_n0-3, XRcopy_n0-3 and XRsink; XRrep_p0-3 and XRsrc
    made["sink_res"] = resistor_array("sink_res", [None] + interleave("RCRCMCRCR", {
        "R": ("srn", "swn"), "C": ("scn", "swc"), "M": ("sn", "sws"),
    }) + [None], 2, 69, ["srn", "scn", "sn", "swn", "swc", "sws"])
    made["source_res"] = resistor_array("source_res", [None] + interleave("RRMRR", {
        "R": ("rsw", "srp"), "M": ("ssw", "sp"),
    }) + [None], 4, 98.5, ["rsw", "ssw", "srp", "sp"])

    # switches: XMrep_n_sw, XMcopy_n_sw, XMsink_sw; XMrep_p_sw, XMsrc_sw; XMhold_p, XMhold_n,
    # XMpark_n; XMpark_p; XMst1, XMst1b, XMdumpn; XMst2, XMst2b, XMdumpp; XMst2p
    made["sink_switches"] = mos_row("sink_switches", "nmos", [
        Finger(4, 0.13, "AVSS", "swn", "SMP"),
        Finger(4, 0.13, "AVSS", "swc", "SMP"),
        Finger(1, 0.13, "AVSS", "sws", "pd_b"),
    ], ["swn", "swc", "sws"], gap=1.0)
    made["source_switches"] = mos_row("source_switches", "pmos", [
        Finger(4, 0.13, "AVDD", "rsw", "PD"),
        Finger(1, 0.13, "AVDD", "ssw", "PD"),
    ], ["rsw", "ssw"], gap=1.0)
    made["hold_switches"] = mos_row("hold_switches", "nmos", [
        Finger(2, 0.13, "gp", "rp", "SMP"),
        Finger(2, 0.13, "gn", "rn", "SMP"),
        Finger(0.3, 0.13, "AVSS", "rn", "PD"),
    ], ["gn", "rn", "gp", "rp"], gap=1.5)
    made["park_p"] = mos_row("park_p", "pmos", [Finger(0.3, 0.13, "AVDD", "rp", "pd_b")], ["rp"])
    made["steering_n"] = mos_row("steering_n", "nmos", [
        Finger(0.3, 0.13, "IOUT", "dn", "PHI1"),
        Finger(1, 0.13, "dumpn", "dn", "phi1b"),
        Finger(0.15, 4, "dumpn", "AVDD", "AVDD"),
    ], ["IOUT", "dn", "dumpn", "AVDD"], gap=1.0)
    made["steering_p"] = mos_row("steering_p", "nmos", [
        Finger(1, 0.13, "IOUT", "dp", "PHI2"),
        Finger(1, 0.13, "dumpp", "dp", "phi2b"),
        Finger(0.5, 2, "AVSS", "dumpp", "dumpp"),
    ], ["IOUT", "dp", "dumpp"], gap=1.0)
    made["steering_pp"] = mos_row("steering_pp", "pmos", [Finger(1, 0.13, "IOUT", "dp", "phi2b")], ["IOUT", "dp"])

    # trim DAC: XMdac_base in slices of 8, 8 and 7 fingers, XMdac0-3 each with its XMbit
    # switch, and the reference diode XMref
    base = Finger(12, 1, "AVDD", "rtop", "IB_ISRC", ng=8)

    def bit(index, level):
        return Finger(0.5, 0.13, f"dac{index}", "rtop", f"trim{index}b", level=level)

    made["dac_a"] = mos_row("dac_a", "pmos", [
        base, Finger(12, 1, "AVDD", "dac3", "IB_ISRC", ng=8), bit(3, 1),
    ], ["rtop", "dac3"])
    made["dac_b"] = mos_row("dac_b", "pmos", [
        Finger(12, 1, "AVDD", "IB_ISRC", "IB_ISRC", ng=8),
    ], ["IB_ISRC"])
    made["dac_c"] = mos_row("dac_c", "pmos", [
        base,
        Finger(6, 1, "AVDD", "dac2", "IB_ISRC", ng=4), bit(2, 1),
        Finger(3, 1, "AVDD", "dac1", "IB_ISRC", ng=2), bit(1, 2),
        Finger(1.5, 1, "AVDD", "dac0", "IB_ISRC", ng=1), bit(0, 3),
    ], ["rtop", "dac2", "dac1", "dac0"])
    made["dac_d"] = mos_row("dac_d", "pmos", [Finger(10.5, 1, "AVDD", "rtop", "IB_ISRC", ng=7)], ["rtop"])

    # integrator: XMP, XMD, XSW2; XMN, XSW1
    made["integrator_p"] = mos_row("integrator_p", "pmos", [
        Finger(37.5, 0.35, "AVDD", "VINT", "pgate", ng=15),
        Finger(5, 0.35, "AVDD", "IB_INT", "IB_INT", ng=2),
        Finger(1, 0.13, "IB_INT", "pgate", "rst_b"),
    ], ["VINT", "IB_INT", "pgate"])
    made["integrator_n"] = mos_row("integrator_n", "nmos", [
        Finger(1.2, 0.18, "AVSS", "VINT", "SENSE"),
        Finger(2, 0.5, "VINT", "SENSE", "RST"),
    ], ["VINT", "SENSE"])

    # inverters: Xinv_trim0-3, Xinv_phi1, Xinv_phi2, Xinv_pd and the integrator's Xinv
    for bit in range(4):
        made[f"trim{bit}_inverter"] = inverters(f"trim{bit}_inverter", [(f"TRIM{bit}", f"trim{bit}b")])
    made["phi1_inverter"] = inverters("phi1_inverter", [("PHI1", "phi1b")])
    made["phi2_inverter"] = inverters("phi2_inverter", [("PHI2", "phi2b")])
    made["pd_inverter"] = inverters("pd_inverter", [("PD", "pd_b")])
    made["reset_inverter"] = inverters("reset_inverter", [("RST", "rst_b")])

    # capacitors: XChold_n, XChold_p, XCINT and XCC
    # Each splits its width and keeps its length, so that LVS merges the units into
    # the schematic's one device; MIM.g limits a unit to 5625 um2.
    made["hold_n"] = mim_array("hold_n", "gn", "AVSS", 40.8, 81.6, 2)
    made["hold_p"] = mim_array("hold_p", "gp", "AVDD", 63.2, 63.2, 1)
    made["c_int"] = mim_array("c_int", "SENSE", "VINT", 28.85, 115.4, 4)
    made["c_c"] = mim_array("c_c", "SENSE", "pgate", 31.6, 31.6, 1)
    return made


def build():
    made = blocks()
    top = Block("dapcdc_core")
    at = {}

    def put(name, x, y, mirror=False):
        at[name] = top.place(made[name], x, y, mirror)

    def pin(name, net, layer="Metal2"):
        return at[name].pin(net, layer)

    def mid(box):
        return box.center().x, box.center().y

    def x_of(box, offset=None):
        """A point on a bus: its centre, or a distance in from its left end."""
        if offset is None:
            return box.center().x
        return box.left + offset if offset >= 0 else box.right + offset

    # capacitors
    put("c_c", 1.0, 1.0)
    put("c_int", 1.0, 35.6)
    put("hold_p", 124.6, 1.0)
    put("hold_n", 124.6, 71.0)

    # current sources between their hold capacitors
    put("source_row", 150.0, 60.0)
    put("park_p", 170.0, 61.0)
    put("steering_p", 150.0, 48.0)
    put("steering_pp", 160.0, 48.0)
    put("phi2_inverter", 145.0, 45.0)
    put("pd_inverter", 128.0, 69.7, mirror=True)
    put("sink_row", 136.76, 77.0, mirror=True)
    put("hold_switches", 196.5, 76.0)
    put("cascode_row", 150.0, 87.0)
    put("steering_n", 174.0, 88.0)
    put("phi1_inverter", 189.0, 84.0)

    # degeneration, trim and integrator under C_int
    put("source_res", 100.0, 45.0)
    put("source_switches", 108.0, 35.0)
    put("sink_res", 80.0, 72.0)
    put("sink_switches", 84.57, 61.0)
    put("dac_a", 5.0, 146.0)
    put("dac_b", 5.0, 140.0)
    put("dac_c", 5.0, 133.0)
    put("dac_d", 5.0, 125.0)
    for index, bit in enumerate((2, 1, 3, 0)):
        put(f"trim{bit}_inverter", 70.0 + 1.44 * index, 148.3)
    put("integrator_p", 40.0, 25.0)
    put("integrator_n", 40.0, 15.0)
    put("reset_inverter", 57.0, 12.8)

    # held gates
    # The gn tab stays 4 um left of the sink's gate, clear of the TopMetal1 bridge
    # between Chold_n's units (TM1.b).
    line = pin("sink_row", "gn")
    gn = top.tab(pin("hold_n", "gn", "TopMetal1"), line.center().x - 4.0, -1)
    top.path([gn, (line.center().x, gn[1]), mid(line)], "Metal5", "Metal2")
    bus = pin("hold_switches", "gn")
    top.path([gn, (bus.center().x, gn[1]), mid(bus)], "Metal5", "Metal2")
    gp = top.tab(pin("hold_p", "gp", "TopMetal1"), pin("source_row", "gp").center().x, 1)
    top.path([gp, (gp[0], pin("source_row", "gp").center().y)], "Metal5", "Metal2")
    bus = pin("hold_switches", "gp")
    top.path([gp, (x_of(bus, 0.15), gp[1]), (x_of(bus, 0.15), bus.center().y)], "Metal5", "Metal2")

    # replica, copy and cascode nodes
    def riser(x, low, high):
        """Metal3 between two buses at x, which must lie on both."""
        for bus in (low, high):
            if not bus.left + 0.14 <= x <= bus.right - 0.14:
                raise ValueError(f"riser at {x} misses the bus {bus}")
        top.path([(x, low.center().y), (x, high.center().y)], "Metal2", "Metal2")

    riser(153.0, pin("sink_row", "rn"), pin("cascode_row", "rn"))
    riser(164.3, pin("sink_row", "dc"), pin("cascode_row", "dc"))
    riser(160.5, pin("source_row", "rp"), pin("cascode_row", "rp"))
    bus, start = pin("hold_switches", "rn"), (x_of(pin("sink_row", "rn"), -2.0), pin("sink_row", "rn").center().y)
    top.path([start, (bus.center().x, start[1]), mid(bus)], "Metal2", "Metal2")
    bus = pin("hold_switches", "rp")
    top.path([(160.5, bus.center().y), mid(bus)], "Metal3", "Metal2")
    bus = pin("park_p", "rp")
    top.path([(160.5, bus.center().y), mid(bus)], "Metal3", "Metal2")

    # degeneration
    for net, x_row, y_track, x_array in (("srn", 143.0, 97.0, 1.0), ("scn", 148.0, 97.7, 2.5), ("sn", None, 98.4, None)):
        end, bus = pin("sink_row", net), pin("sink_res", net)
        x_row = end.center().x if x_row is None else x_row
        x_array = bus.center().x if x_array is None else x_of(bus, x_array)
        top.path([(x_row, end.center().y), (x_row, y_track), (x_array, y_track), (x_array, bus.center().y)],
                 "Metal2", "Metal2")
    for net, x_row, y_track, x_array in (("srp", 152.6, 52.7, -0.8), ("sp", None, 53.4, None)):
        end, bus = pin("source_row", net), pin("source_res", net)
        x_row = end.center().x if x_row is None else x_row
        x_array = bus.center().x if x_array is None else x_of(bus, x_array)
        top.path([(x_row, end.center().y), (x_row, y_track), (x_array, y_track), (x_array, bus.center().y)],
                 "Metal2", "Metal2")
    for net in ("swn", "swc", "sws"):
        end = pin("sink_switches", net)
        riser(end.center().x, end, pin("sink_res", net))
    end = pin("source_switches", "rsw")
    riser(end.center().x, end, pin("source_res", "rsw"))
    end, bus = pin("source_switches", "ssw"), pin("source_res", "ssw")
    top.path([mid(end), (end.center().x, 38.2), (bus.center().x, 38.2), mid(bus)], "Metal2", "Metal2")

    # drains to the steering switches
    bus, start = pin("steering_n", "dn"), mid(pin("sink_row", "dn"))
    top.path([start, (start[0], bus.center().y), mid(bus)], "Metal2", "Metal2")
    bus, start = pin("steering_p", "dp"), mid(pin("source_row", "dp"))
    top.path([start, (start[0], bus.center().y), (x_of(bus, -0.2), bus.center().y)], "Metal2", "Metal2")
    bus = pin("steering_pp", "dp")
    top.path([(start[0], bus.center().y), mid(bus)], "Metal4", "Metal2")

    # steered output
    iout_x = 205.8
    bus = pin("steering_n", "IOUT")
    top.path([(x_of(bus, 0.2), bus.center().y), (x_of(bus, 0.2), 83.2), (iout_x, 83.2), (iout_x, 0.6)],
             "Metal2", "Metal3")
    bus = pin("steering_p", "IOUT")
    top.path([(x_of(bus, 0.2), bus.center().y), (iout_x, bus.center().y)], "Metal2", "Metal3")
    top.via(*mid(pin("steering_pp", "IOUT")), "Metal2", "Metal4")
    top.label("IOUT", "Metal3", iout_x, 0.6)

    # phase controls
    a, y = pin("phi1_inverter", "PHI1", "Metal1"), pin("phi1_inverter", "phi1b", "Metal1")
    line = pin("steering_n", "PHI1")
    top.path([mid(a), (a.center().x + 1.4, a.center().y), (a.center().x + 1.4, 90.5), (line.center().x, 90.5),
              mid(line)], "Metal1", "Metal2")
    top.path([(a.center().x + 1.4, 90.5), (207.4, 90.5)], "Metal4", "Metal4")
    top.label("PHI1", "Metal4", 207.4, 90.5)
    line = pin("steering_n", "phi1b")
    top.path([(y.center().x, 86.6), (line.center().x, 86.6), mid(line)], "Metal1", "Metal2")
    a, y = pin("phi2_inverter", "PHI2", "Metal1"), pin("phi2_inverter", "phi2b", "Metal1")
    line = pin("steering_p", "PHI2")
    top.path([mid(a), (144.5, a.center().y), (144.5, 51.3), (line.center().x, 51.3), mid(line)], "Metal1", "Metal2")
    top.path([(144.5, a.center().y), (144.5, 0.6)], "Metal4", "Metal3")
    top.label("PHI2", "Metal3", 144.5, 0.6)
    line = pin("steering_pp", "phi2b")
    top.path([(y.center().x, 47.8), (y.center().x, 50.5), (line.center().x, 50.5), mid(line)], "Metal1", "Metal2")
    line = pin("steering_p", "phi2b")
    top.path([(line.center().x, 50.5), mid(line)], "Metal4", "Metal2")

    # power-down
    a, y = pin("pd_inverter", "PD", "Metal1"), pin("pd_inverter", "pd_b", "Metal1")
    top.path([mid(a), (126.5, a.center().y), (126.5, 0.6)], "Metal1", "Metal3")
    top.label("PD", "Metal3", 126.5, 0.6)
    line = pin("hold_switches", "PD")
    top.path([(126.5, a.center().y), (126.5, 92.0), (line.center().x, 92.0), mid(line)], "Metal3", "Metal2")
    line = pin("source_switches", "PD")
    top.path([(126.5, line.center().y), mid(line)], "Metal3", "Metal2")
    for name, side in (("park_p", -1), ("sink_switches", 1)):
        line = pin(name, "pd_b")
        top.box("Metal2", min(line.left, line.left + side * 1.2), line.bottom,
                max(line.right, line.right + side * 1.2), line.top)
        x = line.center().x + side * 1.1
        top.path([(y.center().x, 66.9), (x, 66.9), (x, line.center().y)], "Metal1", "Metal2")

    # sampling
    line = pin("hold_switches", "SMP")
    smp_x = x_of(line, -0.8)
    top.path([(smp_x, line.center().y), (smp_x, 94.0), (207.4, 94.0)], "Metal2", "Metal4")
    top.label("SMP", "Metal4", 207.4, 94.0)
    line = pin("sink_switches", "SMP")
    top.path([(smp_x, 94.0), (line.center().x, 94.0), mid(line)], "Metal4", "Metal2")

    # trim DAC
    top.path([(6.6, pin("dac_d", "IB_ISRC").center().y), (6.6, pin("dac_a", "IB_ISRC").center().y)],
             "Metal2", "Metal2")
    for name in ("dac_b", "dac_c"):
        top.via(6.6, pin(name, "IB_ISRC").center().y, "Metal2", "Metal3")
    line = pin("dac_d", "IB_ISRC")
    top.path([(6.6, line.center().y), (6.6, 120.3), (0.4, 120.3)], "Metal2", "Metal4")
    top.label("IB_ISRC", "Metal4", 0.4, 120.3)
    rtop = pin("cascode_row", "rtop")
    # rtop rises where the shortest of the three rtop buses (dac_d's) ends
    rtop_x = min(pin(name, "rtop").right for name in ("dac_a", "dac_c", "dac_d")) - 0.6
    top.path([(x_of(rtop, -0.6), rtop.center().y), (x_of(rtop, -0.6), 96.0), (rtop_x, 96.0),
              (rtop_x, pin("dac_a", "rtop").center().y)], "Metal2", "Metal2")
    for name in ("dac_c", "dac_d"):
        top.via(rtop_x, pin(name, "rtop").center().y, "Metal2", "Metal3")
    for bit in range(4):
        a = pin(f"trim{bit}_inverter", f"TRIM{bit}", "Metal1")
        y = pin(f"trim{bit}_inverter", f"trim{bit}b", "Metal1")
        top.path([mid(a), (a.center().x, 152.6)], "Metal1", "Metal3")
        top.label(f"TRIM{bit}", "Metal3", a.center().x, 152.6)
        line = pin("dac_a" if bit == 3 else "dac_c", f"trim{bit}b")
        if bit == 3:
            # dac_a's gate line sits just above the trim inverters' AVDD feed, so
            # trim3b crosses over on a track between that feed and the AVSS trunk
            top.path([(y.center().x, y.bottom + 0.3), (y.center().x, 149.5), (line.center().x, 149.5),
                      mid(line)], "Metal1", "Metal2")
            continue
        top.path([(y.center().x, y.bottom + 0.3), (y.center().x, line.center().y), mid(line)], "Metal1", "Metal2")

    # integrator
    sense = top.tab(pin("c_int", "SENSE", "TopMetal1"), 45.0, -1)
    top.box("TopMetal1", 5.0, pin("c_c", "SENSE", "TopMetal1").top - 0.5,
            25.0, pin("c_int", "SENSE", "TopMetal1").bottom + 0.5)
    line = max((box for net, _, box in at["integrator_n"].pins if net == "SENSE"), key=lambda b: b.top)
    top.path([sense, (38.0, sense[1]), (38.0, line.center().y), mid(line)], "Metal5", "Metal2")
    top.path([(38.0, line.center().y), (38.0, 0.6)], "Metal3", "Metal3")
    top.label("SENSE", "Metal3", 38.0, 0.6)
    bus = pin("integrator_p", "VINT")
    top.path([(51.0, 36.0), (51.0, bus.center().y)], "Metal5", "Metal2")
    low = pin("integrator_n", "VINT")
    top.path([(41.4, bus.center().y), (41.4, 0.6)], "Metal2", "Metal3")
    top.via(41.4, low.center().y, "Metal2", "Metal3")
    top.label("VINT", "Metal3", 41.4, 0.6)
    bus = pin("integrator_p", "pgate")
    top.path([(32.0, bus.center().y), (48.5, bus.center().y)], "Metal5", "Metal2")
    bus = pin("integrator_p", "IB_INT")
    top.path([(54.0, bus.center().y), (54.0, 0.6)], "Metal2", "Metal3")
    top.label("IB_INT", "Metal3", 54.0, 0.6)
    a, y = pin("reset_inverter", "RST", "Metal1"), pin("reset_inverter", "rst_b", "Metal1")
    line = pin("integrator_p", "rst_b")
    top.path([(y.center().x, 15.4), (y.center().x, 29.5), (line.center().x, 29.5), mid(line)], "Metal1", "Metal2")
    line = pin("integrator_n", "RST")
    top.path([mid(a), (a.center().x, 0.6)], "Metal1", "Metal3")
    top.path([(a.center().x, 10.5), (42.0, 10.5), (42.0, line.center().y)], "Metal3", "Metal2")
    top.label("RST", "Metal3", a.center().x, 0.6)

    # supplies
    avss_x, avdd_x = 2.0, 3.2
    top.path([(avss_x, 12.0), (avss_x, 151.0), (125.0, 151.0)], "Metal3", "Metal5")
    top.path([(avdd_x, 2.0), (avdd_x, 152.2)], "Metal4", "Metal3")
    top.path([(avdd_x, 2.0), (125.0, 2.0)], "Metal3", "Metal5")
    for name in ("dac_a", "dac_b", "dac_c", "dac_d"):
        rail = pin(name, "AVDD", "Metal1")
        top.path([(rail.left + 0.3, rail.center().y), (avdd_x, rail.center().y)], "Metal1", "Metal3")
    for name, net, end in (("sink_res", "AVSS", 1.5), ("source_res", "AVSS", 0.1),
                           ("sink_switches", "AVSS", 0.2), ("integrator_n", "AVSS", 0.2),
                           ("source_switches", "AVDD", 0.2), ("integrator_p", "AVDD", 0.2)):
        rail = pin(name, net, "Metal1")
        trunk = avss_x if net == "AVSS" else avdd_x
        top.path([(rail.left + end, rail.center().y), (trunk, rail.center().y)], "Metal1", "Metal3")
    for bit, net in ((2, "AVSS"), (0, "AVDD")):
        rail = pin(f"trim{bit}_inverter", net, "Metal1")
        x = rail.left + 0.2 if net == "AVSS" else rail.right - 0.2
        top.path([(x, rail.center().y), (avss_x if net == "AVSS" else avdd_x, rail.center().y)], "Metal1", "Metal3")
    rail, other = pin("reset_inverter", "AVSS", "Metal1"), pin("integrator_n", "AVSS", "Metal1")
    top.box("Metal1", other.right - 0.2, rail.bottom, rail.left + 0.2, rail.top)
    rail = pin("reset_inverter", "AVDD", "Metal1")
    top.path([(rail.left + 0.2, rail.center().y), (avdd_x, rail.center().y)], "Metal1", "Metal3")

    for name, x in (("sink_row", 0.25), ("hold_switches", 4.5), ("cascode_row", 0.2), ("steering_n", -0.2)):
        rail = pin(name, "AVSS", "Metal1")
        top.via(x_of(rail, x), rail.center().y, "Metal1", "Metal5")
    rail = pin("phi1_inverter", "AVSS", "Metal1")
    top.via(rail.right - 0.2, rail.center().y, "Metal1", "Metal5")
    for name, x in (("source_row", -0.3), ("park_p", 0.2), ("steering_pp", -0.2)):
        rail = pin(name, "AVDD", "Metal1")
        top.via(x_of(rail, x), rail.center().y, "Metal1", "Metal5")
    rail = pin("phi1_inverter", "AVDD", "Metal1")
    bus = pin("steering_n", "AVDD")
    top.path([(188.0, 63.5), (188.0, rail.center().y), (rail.right - 0.2, rail.center().y)], "Metal5", "Metal1")
    top.path([mid(bus), (188.0, bus.center().y)], "Metal2", "Metal3")
    rail, other = pin("phi2_inverter", "AVSS", "Metal1"), pin("steering_p", "AVSS", "Metal1")
    top.box("Metal1", rail.right - 0.2, other.bottom, other.left + 0.2, other.top)
    top.path([(148.0, 71.2), (148.0, other.center().y)], "Metal5", "Metal1")
    rail = pin("phi2_inverter", "AVDD", "Metal1")
    top.via(rail.left + 0.2, rail.center().y, "Metal1", "Metal5")
    rail = pin("pd_inverter", "AVSS", "Metal1")
    top.path([(rail.left + 0.2, rail.center().y), (rail.left + 0.2, 71.2)], "Metal1", "Metal5")
    rail = pin("pd_inverter", "AVDD", "Metal1")
    top.path([(rail.left + 0.2, rail.center().y), (rail.left + 0.2, 64.2)], "Metal1", "Metal5")
    top.label("AVDD", "Metal5", 150.0, 30.0)
    top.label("AVSS", "Metal5", 180.0, 120.0)

    # inner nets that benches probe, named as the schematic's hierarchy names them
    for block, net, name in (("sink_row", "gn", "xisrc/gn"), ("source_row", "gp", "xisrc/gp"),
                             ("sink_row", "sn", "xisrc/sn"), ("source_row", "sp", "xisrc/sp"),
                             ("integrator_p", "pgate", "xint/pgate")):
        top.label(name, "Metal2", *mid(pin(block, net)))
    return top, at


if __name__ == "__main__":
    target = sys.argv[1] if len(sys.argv) > 1 else "build/gds/dapcdc_core.gds"
    top, _ = build()
    os.makedirs(os.path.dirname(target) or ".", exist_ok=True)
    top.cell.write(target)
