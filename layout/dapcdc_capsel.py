#!/usr/bin/env python3
"""Layout of dapcdc_capsel from the kit's PCells and standard cells."""

import os
import sys

from drawing import METALS, Block, Finger, mim_array, mos_row, pin_points, standard_cell


def cell_row(top, x, y, cells):
    """Kit cells abutted from (x, y); each entry is (cell, {pin: net}). Returns the
    points of the nets, and the row's right edge."""
    points = {}
    for name, nets in cells:
        cell, boundary, _ = standard_cell(name)
        pins = pin_points(name)
        top.insert(cell, x, y)
        for pin, net in nets.items():
            points[net] = (x + pins[pin].x, y + pins[pin].y)
        x += boundary.width()
    return points, x


TRUNK_CLEARANCE = 0.6       # a via stack's Metal3 pad beside another net's trunk


def build():
    top = Block("dapcdc_capsel")
    trunks = {}

    def clear_of(net, x, low, high):
        for other, (other_x, other_low, other_high) in trunks.items():
            if other != net and abs(x - other_x) < TRUNK_CLEARANCE \
                    and low < other_high + 0.5 and high > other_low - 0.5:
                raise ValueError(f"{net}: {x}, {low} to {high} beside {other}'s trunk")

    wanted = []

    def connect(net, trunk_x, targets, start=None):
        """A Metal3 trunk at trunk_x, with a Metal4 stub at each target's height.

        targets lists (x, y, layer) points on the net's pins; start is such a point
        right under the trunk. Trunks are drawn once all are known, so every stub
        end is checked against every other trunk.
        """
        points = targets + ([start] if start else [])
        low, high = min(y for _, y, _ in points), max(y for _, y, _ in points)
        trunks[net] = (trunk_x, low, high)
        wanted.append((net, trunk_x, points))

    def draw():
        for net, (trunk_x, low, high) in trunks.items():
            clear_of(net, trunk_x, low, high)
        for net, trunk_x, points in wanted:
            low, high = trunks[net][1:]
            top.wire("Metal3", [(trunk_x, low), (trunk_x, high)])
            for x, y, layer in points:
                if abs(x - trunk_x) < 1e-6:
                    top.via(x, y, layer, "Metal3")
                    continue
                clear_of(net, x, y, y)
                top.wire("Metal4", [(trunk_x, y), (x, y)])
                top.via(trunk_x, y, "Metal3", "Metal4")
                top.via(x, y, *sorted((layer, "Metal4"), key=METALS.index))

    def on(block, net, x=None, layer="Metal2"):
        box = block.pin(net, layer)
        return (box.center().x if x is None else x), box.center().y, layer

    # drivers and select inverters, spaced so that each pin gets its own trunk
    left = 2.0
    cells = {}
    for name, x, nets in (("sg13g2_inv_1", 0.0, {"A": "SELREF", "Y": "selref_b"}),
                          ("sg13g2_inv_1", 3.0, {"A": "SELX", "Y": "selx_b"}),
                          ("sg13g2_buf_2", 6.0, {"A": "PHI1", "X": "droff"}),
                          ("sg13g2_buf_8", 10.0, {"A": "dref_in"}),
                          ("sg13g2_buf_8", 18.0, {"A": "dx_in"})):
        points, right = cell_row(top, left + x, 0.0, [(name, nets)])
        cells.update(points)
    # buf_8 outputs at the kit's own label, on the comb's spine
    cells["DRREF"] = (left + 10.0 + 5.76, 1.68)
    cells["DRX"] = (left + 18.0 + 5.76, 1.68)
    # rails joined across the gaps and out to the supply trunks
    rail = 0.22
    top.box("Metal1", 0.0, -rail, right, rail)
    top.box("Metal1", 0.0, 3.78 - rail, right, 3.78 + rail)

    # transmission gates and grounding switches: XMtrn XMgrn XMtxn XMgxn, XMtrp XMtxp
    nmos = top.place(mos_row("capsel_n", "nmos", [
        Finger(0.5, 0.13, "PHI1", "dref_in", "SELREF", level=0),
        Finger(0.5, 0.13, "AVSS", "dref_in", "selref_b", level=1),
        Finger(0.5, 0.13, "PHI1", "dx_in", "SELX", level=2),
        Finger(0.5, 0.13, "AVSS", "dx_in", "selx_b", level=3),
    ], ["PHI1", "dref_in", "dx_in"], gap=2.0), left, 9.0)
    pmos = top.place(mos_row("capsel_p", "pmos", [
        Finger(1.0, 0.13, "PHI1", "dref_in", "selref_b", level=0),
        Finger(1.0, 0.13, "PHI1", "dx_in", "selx_b", level=1),
    ], ["PHI1", "dref_in", "dx_in"], gap=2.0), left, 18.0)
    for block, net in ((nmos, "AVSS"), (pmos, "AVDD")):
        box = block.pin(net, "Metal1")
        top.box("Metal1", 0.0, box.bottom, box.right, box.top)

    # C_off over the right half, top plate on SENSE, bottom plate on the buf_2 output
    coff = top.place(mim_array("coff", "SENSE", "droff", 18.2, 18.2, 1), 13.0, 6.0)
    def cell_pin(net, y=None):
        x, y_pin = cells[net]
        return x, (y_pin if y is None else y), "Metal1"

    def jog(net, x, y):
        """From a cell pin sideways on Metal2 to a trunk at x."""
        start = cell_pin(net, y)
        top.via(start[0], y, "Metal1", "Metal2")
        top.wire("Metal2", [(start[0], y), (x, y)])
        return x, y, "Metal2"

    # supplies
    connect("AVSS", 0.4, [(0.4, nmos.pin("AVSS", "Metal1").center().y, "Metal1")], (0.4, 0.0, "Metal1"))
    connect("AVDD", 1.2, [(1.2, pmos.pin("AVDD", "Metal1").center().y, "Metal1")], (1.2, 3.78, "Metal1"))

    # selects and their complements
    connect("SELREF", 2.48, [on(nmos, "SELREF", 2.48)], cell_pin("SELREF"))
    connect("selref_b", 3.6, [on(nmos, "selref_b"), on(pmos, "selref_b")], jog("selref_b", 3.6, 2.9))
    connect("SELX", 6.0, [on(nmos, "SELX")], jog("SELX", 6.0, 1.68))
    connect("selx_b", 6.7, [on(nmos, "selx_b"), on(pmos, "selx_b")], jog("selx_b", 6.7, 2.9))

    # phase, driver inputs and C_off's drive
    connect("droff", 8.96, [(14.0, 5.9, "Metal5")], cell_pin("droff"))
    connect("PHI1", 9.92, [on(nmos, "PHI1", 4.4), on(pmos, "PHI1", 4.4)], cell_pin("PHI1"))
    connect("dref_in", 12.96, [on(nmos, "dref_in", 4.4), on(pmos, "dref_in")], cell_pin("dref_in"))
    connect("dx_in", 20.96, [on(nmos, "dx_in", 9.0), on(pmos, "dx_in")], cell_pin("dx_in"))

    draw()

    # ports
    for net, x, y in (("SELREF", 2.48, 3.0), ("SELX", 6.0, 3.0), ("PHI1", 9.92, 3.0)):
        top.label(net, "Metal3", x, y)
    for net in ("DRREF", "DRX"):
        top.label(net, "Metal1", *cells[net])
    top.label("AVSS", "Metal1", 0.3, 0.0)
    top.label("AVDD", "Metal1", 0.3, 3.78)
    plate = coff.pin("SENSE", "TopMetal1")
    top.label("SENSE", "TopMetal1", plate.center().x, plate.center().y)
    return top


if __name__ == "__main__":
    target = sys.argv[1] if len(sys.argv) > 1 else "build/gds/dapcdc_capsel.gds"
    top = build()
    os.makedirs(os.path.dirname(target) or ".", exist_ok=True)
    top.cell.write(target)
