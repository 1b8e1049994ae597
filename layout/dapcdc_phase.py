#!/usr/bin/env python3
"""Layout of dapcdc_phase: kit cells in one row, the blanking one-shot and its MIM above it."""

import os
import sys

import klayout.db as db

from drawing import (MIM_IN_M5, PAD, STACK_PAD, TOPVIA_PAD_M5, VIA, WIDE_SPACE, Block, Finger, layer,
                     mim_array, mos_row, snap, snap_up, standard_cell)

# cells left to right: instance, kit cell and the net on each pin
ROW = [
    ("Xd", "sg13g2_nand2_1", {"Y": "d", "A": "CMP", "B": "RUN"}),
    ("Xg", "sg13g2_nand2_1", {"Y": "gate", "A": "blank", "B": "RUN"}),
    ("Xsd", "sg13g2_inv_1", {"Y": "sd", "A": "dly"}),
    ("Xb", "sg13g2_xor2_1", {"X": "blank", "A": "s", "B": "sd"}),
    ("Xq", "sg13g2_dlhq_1", {"Q": "q", "D": "d", "GATE": "gate"}),
    ("Xs", "sg13g2_and2_1", {"X": "s", "A": "q", "B": "RUN"}),
    ("Xqn", "sg13g2_inv_1", {"Y": "qn", "A": "q"}),
    ("Xtb", "sg13g2_nand2_1", {"Y": "tb", "A": "qn", "B": "RUN"}),
    ("Xsb", "sg13g2_inv_1", {"Y": "sb", "A": "s"}),
    ("Xn1", "sg13g2_nor2_1", {"Y": "p1", "A": "sb", "B": "p2d"}),
    ("Xd1", "sg13g2_dlygate4sd1_1", {"X": "p1d", "A": "p1"}),
    ("Xo1", "sg13g2_buf_2", {"X": "PHI1", "A": "p1"}),
    ("Xn2", "sg13g2_nor2_1", {"Y": "p2", "A": "tb", "B": "p1d"}),
    ("Xd2", "sg13g2_dlygate4sd1_1", {"X": "p2d", "A": "p2"}),
    ("Xo2", "sg13g2_buf_2", {"X": "PHI2", "A": "p2"}),
]

STUB = PAD                  # Metal2 from a cell pin to its track
TRACK = 0.3                 # Metal3 tracks over the row


def pin_polygons(cell, pins):
    """The Metal1 polygon of each pin, whose bounding box standard_cell gives."""
    found = {}
    metal = db.Region(cell.shapes(layer("Metal1")))
    for name, box in pins.items():
        for polygon in metal.each():
            if polygon.bbox().to_dtype(0.001) == box:
                found[name] = next(metal.merged().interacting(db.Region(polygon)).each())
    return found


def landing(polygon, x, y):
    """The point nearest (x, y) where a Via1 sits inside a pin with the kit's enclosure."""
    unit = 1000
    half = VIA / 2
    inside = db.Region()
    for along, across in ((0.05, 0.01), (0.01, 0.05)):
        inside += db.Region(polygon).sized(-round((half + along) * unit), -round((half + across) * unit), 2)
    best = None
    for box in inside.merged().decompose_trapezoids_to_region().each():
        box = box.bbox().to_dtype(0.001)
        px = min(max(x, box.left), box.right)
        py = min(max(y, box.bottom), box.top)
        distance = (px - x) ** 2 + (py - y) ** 2
        if best is None or distance < best[0]:
            best = distance, snap(px), snap(py)
    return best[1:]


def row():
    """The kit cells abutted from x = 0, with the polygon of every pin in place."""
    block = Block("phase_row")
    x = 0.0
    pins = []
    for instance, name, nets in ROW:
        cell, boundary, boxes = standard_cell(name)
        polygons = pin_polygons(cell, boxes)
        block.insert(cell, x, 0)
        for pin, net in nets.items():
            pins.append((net, f"{instance}.{pin}", polygons[pin].to_dtype(0.001).moved(x, 0)))
        x += boundary.width()
    return block, pins, x


# Metal3 track of each net over the row
# In Xd, Xg, Xtb, Xn1 and Xn2 an input lies within a stub pitch of the output,
# so the two nets take tracks on opposite sides of the inputs and their stubs
# never meet.
TRACKS = {
    "RUN": 0.2, "blank": 0.8, "q": 0.8, "p2d": 0.8, "sd": 1.4, "qn": 1.4, "sb": 1.4, "p1d": 1.4,
    "d": 2.05, "gate": 2.6, "tb": 2.6, "p2": 2.6, "p1": 3.2, "dly": 3.8, "s": 4.4,
}
PORTS = {"CMP": "Xd.A", "RUN": "Xd.B", "PHI1": "Xo1.X", "PHI2": "Xo2.X"}
LABELS = ["blank", "q", "s", "sd", "dly", "p1", "p2"]


def via1(block, x, y):
    block.box("Via1", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)


def stub(block, x, pin_y, track_y):
    """Metal2 of a via's width from a pin to its track. A short stub grows past the
    track, away from the pin, to the minimum area."""
    low, high = sorted((pin_y, track_y))
    extra = snap_up(max(0.0, STACK_PAD ** 2 / STUB - (high - low + STUB)))
    if track_y >= pin_y:
        high += extra
    else:
        low -= extra
    block.box("Metal2", x - STUB / 2, low - STUB / 2, x + STUB / 2, high + STUB / 2)


def track(block, xs, y):
    low, high = min(xs) - PAD / 2, max(xs) + PAD / 2
    extra = snap_up(max(0.0, (STACK_PAD ** 2 / TRACK - (high - low)) / 2))
    block.box("Metal3", low - extra, y - TRACK / 2, high + extra, y + TRACK / 2)
    return db.DBox(low - extra, y - TRACK / 2, high + extra, y + TRACK / 2)


def one_shot():
    """XMbn, XMsn1 and XMsn2; XMsp2, XMsp1, XMbp2 and XMbp, each row ending at dly."""
    nmos = mos_row("one_shot_n", "nmos", [
        Finger(0.5, 2, "AVSS", "ibn", "ibn"),
        Finger(1, 2, "AVSS", "sn", "ibn"),
        Finger(0.3, 0.13, "sn", "dly", "s"),
    ], ["ibn", "sn", "dly"])
    pmos = mos_row("one_shot_p", "pmos", [
        Finger(0.3, 0.13, "dly", "sp", "s"),
        Finger(1, 2, "sp", "AVDD", "IB_PHASE"),
        Finger(0.5, 2, "AVDD", "ibn", "IB_PHASE"),
        Finger(1, 2, "AVDD", "IB_PHASE", "IB_PHASE"),
    ], ["IB_PHASE", "ibn", "sp", "dly"])
    return nmos, pmos


def build():
    top = Block("dapcdc_phase")
    cells, pins, _ = row()
    top.insert(cells.cell, 0, 0)
    rails = standard_cell("sg13g2_inv_1")[2]
    vdd_top, vss_bottom = rails["VDD"].top, rails["VSS"].bottom

    # cell pins down or up to their tracks
    points = {}
    for net, name, polygon in pins:
        box = polygon.bbox()
        x, y = landing(polygon.to_itype(0.001), box.center().x, TRACKS.get(net, vss_bottom))
        points[name] = x, y
        if net in TRACKS:
            via1(top, x, y)
            stub(top, x, y, TRACKS[net])
            top.via(x, TRACKS[net], "Metal2", "Metal3")
    for net, name in PORTS.items():
        x, y = points[name]
        if net not in TRACKS:
            via1(top, x, y)
        top.box("Metal2", x - STUB / 2, vss_bottom, x + STUB / 2, y + STUB / 2)
        top.label(net, "Metal2", x, vss_bottom + 0.1)

    # one-shot rows over the row's left end
    # The pmos tap's n-well merges with the cells' own, and the nmos tap stays
    # 0.38 um clear of it.
    nmos, pmos = one_shot()
    nmos_rail_y, pmos_rail_y = 5.05, 4.7
    n = top.place(nmos, -0.2, nmos_rail_y - nmos.pin("AVSS", "Metal1").center().y)
    p = top.place(pmos, 8.9, pmos_rail_y - pmos.pin("AVDD", "Metal1").center().y)

    # MIM above both rows, its dly tab down to the dly track
    mim = mim_array("delay_cap", "dly", "AVSS", 8, 8, 1)
    cap = top.place(mim, 4.0, TRACKS["dly"] + MIM_IN_M5 + WIDE_SPACE + TOPVIA_PAD_M5 / 2)
    tab = top.tab(cap.pin("dly", "TopMetal1"), 8.0, -1)
    top.via(*tab, "Metal3", "Metal5")

    # dly and s from both rows
    xs = {net: [points[name][0] for pin_net, name, _ in pins if pin_net == net] for net in TRACKS}
    for block in (n, p):
        bus = block.pin("dly")
        x = bus.center().x
        top.box("Metal2", x - STUB / 2, TRACKS["dly"] - STUB / 2, x + STUB / 2, bus.center().y)
        top.via(x, TRACKS["dly"], "Metal2", "Metal3")
        xs["dly"].append(x)
        line = [shape for net, name, shape in block.pins if net == "s"][0]
        x = line.center().x
        top.via(x, line.center().y, "Metal2", "Metal3")
        top.wire("Metal3", [(x, line.center().y), (x, TRACKS["s"])])
        xs["s"].append(x)
    xs["dly"].append(tab[0])

    # ibn between the rows
    start, end = n.pin("ibn"), p.pin("ibn")
    top.path([(start.center().x, start.center().y), (end.center().x, start.center().y),
              (end.center().x, end.center().y)], "Metal2", "Metal2")

    # tracks
    drawn = {}
    for net, y in TRACKS.items():
        drawn[net] = track(top, xs[net], y)
    for net in LABELS:
        box = drawn[net]
        top.label(net, "Metal3", box.left + 0.2, box.center().y)

    # supplies: the pmos tap joins VDD on Metal1, the nmos tap joins VSS beside the row
    rail = p.pin("AVDD", "Metal1")
    top.box("Metal1", rail.left + 0.5, vdd_top - 0.2, rail.right - 0.5, rail.bottom + 0.1)
    top.label("AVDD", "Metal1", rail.center().x, vdd_top)
    rail = n.pin("AVSS", "Metal1")
    top.box("Metal1", rail.left, vss_bottom, rail.left + 0.35, rail.top)
    top.box("Metal1", rail.left, vss_bottom, 0.2, 0.2)
    top.label("AVSS", "Metal1", rail.left + 0.17, 0.0)
    top.via(4.5, rail.center().y, "Metal1", "Metal5")       # the MIM's bottom plate

    # IB_PHASE to the upper edge
    line = [shape for net, name, shape in p.pins if net == "IB_PHASE"][-1]
    x = line.right - 0.3
    top_edge = cap.pin("AVSS", "Metal5").top
    top.via(x, line.center().y, "Metal2", "Metal3")
    top.wire("Metal3", [(x, line.center().y), (x, top_edge - 0.15)])
    top.label("IB_PHASE", "Metal3", x, top_edge - 0.15)
    return top


if __name__ == "__main__":
    target = sys.argv[1] if len(sys.argv) > 1 else "build/gds/dapcdc_phase.gds"
    top = build()
    os.makedirs(os.path.dirname(target) or ".", exist_ok=True)
    top.cell.write(target)
