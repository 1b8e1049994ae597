#!/usr/bin/env python3
"""Layout of dapcdc_bias from the kit's PCells."""

import os
import sys

import klayout.db as db

from drawing import (NWELL_OVER_ACTIV, PAD, TAP_WIDTH, Block, Finger, dummy, inverters, ly, mos_row, pcell,
                     resistor_array, shapes_on, standard_cell, um)


class Levels(list):
    """Bus nets of a row with their levels; nets whose buses do not overlap share one."""

    def __init__(self, levels):
        super().__init__(sorted(levels, key=levels.get))
        self.levels = levels

    def index(self, net):
        return self.levels[net]


def packed_row(name, kind, fingers, gap=0.5):
    """mos_row with its buses packed onto as few levels as their spans allow."""
    rail = "AVSS" if kind == "nmos" else "AVDD"
    nets = list(dict.fromkeys(net for f in fingers for net in (f.s, f.d) if net != rail))
    trial = mos_row(name + "_trial", kind, fingers, nets, gap)
    spans = {net: box for net, layer, box in trial.pins if layer == "Metal2" and box.center().y < 0}
    ly.delete_cell(trial.cell.cell_index())
    ends, levels = [], {}
    for net in sorted(spans, key=lambda n: spans[n].left):
        free = [k for k, end in enumerate(ends) if end + 0.3 <= spans[net].left]
        if not free:
            ends.append(None)
            free = [len(ends) - 1]
        ends[free[0]] = spans[net].right
        levels[net] = free[0]
    return mos_row(name, kind, fingers, Levels(levels), gap)


def tie_top(block, strap):
    """A second ntap above the gate lines of a row, strapped to its rail on Metal3.

    The pair's 20 um fingers reach further than LU.a allows from the rail's tap alone.
    """
    outline = block.cell.dbbox()
    rail = block.pin("AVDD", "Metal1")
    bottom = outline.top + 0.3
    block.insert(pcell("ntap1", w=um(rail.width()), l=um(TAP_WIDTH)), rail.left, bottom)
    block.box("NWell", outline.left, 0, outline.right, bottom + TAP_WIDTH + NWELL_OVER_ACTIV)
    y = bottom + TAP_WIDTH / 2
    block.wire("Metal3", [(strap, rail.center().y), (strap, y)])
    for end in (rail.center().y, y):
        block.via(strap, end, "Metal1", "Metal3")


def place(top, child, x, y, rotation=0, mirror=False):
    """Block.place with a rotation in quarter turns."""
    trans = db.DTrans(rotation, mirror, x, y)
    top.cell.insert(db.DCellInstArray(child.cell.cell_index(), trans))
    placed = Block.__new__(Block)
    placed.cell = child.cell
    placed.pins = [(net, name, shape.transformed(trans)) for net, name, shape in child.pins]
    placed.origin = (x, y)
    return placed


def blocks():
    made = {}

    # core pair: K units on their own degen well either side of the diode. Inside the
    # K blocks the rail is degen, which mos_row calls AVDD.
    k = Finger(40, 2, "AVDD", "d2", "vbp", ng=2)
    k_dummy = Finger(40, 2, "AVDD", "AVDD", "AVDD", ng=2)
    made["pair_left"] = packed_row("pair_left", "pmos", [k_dummy, k, k, k, k])
    made["pair_diode"] = packed_row("pair_diode", "pmos", [Finger(40, 2, "AVDD", "vbp", "vbp", ng=2)])
    made["pair_right"] = packed_row("pair_right", "pmos", [k, k, k, k, k_dummy])
    unit = pcell("pmos", w=um(40), l=um(2), ng="2")
    strips = [box.center().x for box in shapes_on(unit, "Metal1")]
    pitch = shapes_on(unit, "Activ")[0].width() + 0.5
    tie_top(made["pair_left"], strips[1])
    tie_top(made["pair_diode"], strips[0])
    tie_top(made["pair_right"], 4 * pitch + strips[1])

    # mirror bottoms, chains centred on the diode: P XMO_phase_b, C XMO_cmp_b,
    # N XMO_int_b, L XMN_left_b, D XMN_diode_b, I XMO_isrc_b
    def bottom(source, drain):
        return Finger(2, 8, source, drain, "vbn")

    made["bottoms"] = packed_row("bottoms", "nmos", [dummy(2, 8, "AVSS"),
        bottom("AVSS", "xphase0"), bottom("xphase0", "xphase1"),
        bottom("AVSS", "xcmp0"), bottom("xcmp0", "xcmp1"),
        bottom("AVSS", "xint0"), bottom("AVSS", "xleft"), bottom("AVSS", "xdiode"),
        bottom("AVSS", "xisrc"), bottom("xint0", "xint"),
        bottom("xcmp1", "xcmp2"), bottom("xcmp2", "xcmp"),
        bottom("xphase1", "xphase2"), bottom("xphase2", "xphase"), dummy(2, 8, "AVSS")])

    # mirror tops, diode in the middle
    def top(source, drain):
        return Finger(16, 1, source, drain, "vbn")

    made["tops"] = packed_row("tops", "nmos", [dummy(16, 1, "AVSS"),
        top("xphase", "IB_PHASE"), top("xcmp", "IB_CMP"), top("xleft", "dleft"),
        top("xdiode", "vbn"), top("xisrc", "IB_ISRC"), top("xint", "IB_INT"), dummy(16, 1, "AVSS")])

    # reference resistor XR_ref0-3 between dummy stripes
    made["reference"] = resistor_array("reference", [None, ("AVDD", "degen"), None], 4, 35,
                                       Levels({"AVDD": 0, "degen": 0}))

    # start-up pull-up XMU_pull0-4 in three rows, snaking so that each joint is at a row end
    def pull(source, drain):
        return Finger(0.15, 20, source, drain, "vbn")

    made["pull_a"] = packed_row("pull_a", "pmos", [pull("AVDD", "pull1"), pull("pull1", "pull2")])
    made["pull_b"] = packed_row("pull_b", "pmos", [pull("pull4", "pull3"), pull("pull3", "pull2")])
    made["pull_c"] = packed_row("pull_c", "pmos", [pull("pull4", "start")])

    # switches and clamps: XMC_vbn, XMS_right, XMU_sense_en, XMU_sense, XMU_kick_en,
    # XMU_kick; XMS_left, XMC_vbp
    made["switches_n"] = packed_row("switches_n", "nmos", [
        Finger(0.5, 0.13, "AVSS", "vbn", "PD"),
        Finger(1, 0.13, "vbn", "d2", "pd_b"),
        Finger(0.5, 0.13, "AVSS", "sense_src", "pd_b"),
        Finger(0.15, 8, "sense_src", "start", "vbn"),
        Finger(0.5, 0.13, "AVSS", "kick", "pd_b"),
        Finger(0.15, 0.13, "kick", "vbp", "start"),
    ], gap=1.0)
    made["switches_p"] = packed_row("switches_p", "pmos", [
        Finger(1, 0.5, "vbp", "dleft", "PD"),
        Finger(0.5, 0.5, "AVDD", "vbp", "pd_b"),
    ], gap=1.0)
    made["pd_inverter"] = inverters("pd_inverter", [("PD", "pd_b")])
    return made


def build():
    made = blocks()
    top = Block("dapcdc_bias")
    at = {}

    def put(name, x, y, rotation=0, mirror=False):
        at[name] = place(top, made[name], x, y, rotation, mirror)

    def pin(name, net, layer="Metal2"):
        return at[name].pin(net, layer)

    def mid(box):
        return box.center().x, box.center().y

    def y_of(name, net, layer="Metal2"):
        return pin(name, net, layer).center().y

    # bottoms along the lower edge, the pair and the tops above them
    put("bottoms", 0.53, 4.12)
    band = 10.0
    put("pair_left", 0.0, band)
    put("pair_diode", 32.0, band)
    put("pair_right", 41.76, band)
    put("tops", 71.45, band)

    # start-up, switches and the resistor on the right
    column = 92.0
    put("reference", column + 3.2, 30.5, rotation=3)
    for index, name in enumerate(("pull_a", "pull_b", "pull_c")):
        put(name, column, 23.7 - 3.6 * index)
    put("switches_n", column + 0.57, 11.2)
    put("switches_p", column + 20.3, 9.79, mirror=True)
    put("pd_inverter", column + 25.0, 8.205)
    upper, lower = at["pull_a"].pin("AVDD", "Metal1"), at["pull_c"].pin("AVDD", "Metal1")
    # one well over the three rows, so that their taps need no NBL.b space
    top.box("NWell", upper.left - 0.3, lower.center().y - 0.8, upper.right + 0.3, upper.center().y + 1.955)

    right_edge = pin("bottoms", "AVSS", "Metal1").right - 0.4

    # core pair
    left, right = pin("pair_left", "vbp"), pin("pair_right", "vbp")
    top.box("Metal2", left.left, left.bottom, right.right, right.top)
    vbp_y = left.center().y
    d2_y = y_of("pair_left", "d2")
    x = pin("switches_n", "d2").center().x
    top.path([(pin("pair_left", "d2").right - 0.3, d2_y), (x, d2_y), (x, y_of("switches_n", "d2"))],
             "Metal2", "Metal2")
    top.via(pin("pair_right", "d2").center().x, d2_y, "Metal2", "Metal4")
    degen_y = y_of("pair_left", "AVDD", "Metal1")
    degen_x = 90.0              # between the tops and the start-up column
    top.path([(pin("pair_left", "AVDD", "Metal1").right - 0.6, degen_y), (degen_x, degen_y),
              (degen_x, y_of("reference", "degen")), (pin("reference", "degen").center().x, y_of("reference", "degen"))],
             "Metal1", "Metal2")
    top.via(pin("pair_right", "AVDD", "Metal1").center().x, degen_y, "Metal1", "Metal4")

    # mirror: bottoms to tops, straight where they line up
    tracks = {"xleft": 2.3, "xdiode": 3.0, "xint": 4.4, "xcmp": 5.1, "xphase": 5.8}
    for net in ("xleft", "xdiode", "xisrc", "xint", "xcmp", "xphase"):
        low, high = mid(pin("bottoms", net)), mid(pin("tops", net))
        if abs(low[0] - high[0]) < 0.01:
            top.path([low, high], "Metal2", "Metal2")
        else:
            top.path([low, (low[0], tracks[net]), (high[0], tracks[net]), high], "Metal2", "Metal2")
    bus = pin("tops", "vbn")
    top.path([(bus.right - PAD / 2, bus.center().y), (bus.right - PAD / 2, y_of("bottoms", "vbn"))],
             "Metal2", "Metal2")

    # outputs to the upper edge
    edge = 32.0
    for net in ("IB_PHASE", "IB_CMP", "IB_ISRC", "IB_INT"):
        x, y = mid(pin("tops", net))
        top.path([(x, y), (x, edge)], "Metal2", "Metal3")
        top.label(net, "Metal3", x, edge)

    # vbn down the start-up column to the bottoms' gate line
    vbn_x = pin("pull_c", "vbn").center().x
    top.path([(vbn_x, y_of("pull_a", "vbn")), (vbn_x, y_of("bottoms", "vbn"))], "Metal2", "Metal2")
    for name in ("pull_b", "pull_c"):
        top.via(vbn_x, y_of(name, "vbn"), "Metal2", "Metal3")
    top.via(vbn_x, [box for net, _, box in at["switches_n"].pins if net == "vbn"][-1].center().y, "Metal2", "Metal3")

    # pull-up chain
    for net, upper, lower in (("pull2", "pull_a", "pull_b"), ("pull4", "pull_b", "pull_c")):
        top.path([mid(pin(upper, net)), mid(pin(lower, net))], "Metal2", "Metal2")

    # vbp to the switches and the kick device
    # The resistor's dummy stripes carry Metal3 along their length, so whatever
    # crosses the resistor does it on Metal4.
    vbp_x, below = 115.4, pin("reference", "AVSS", "Metal1").bottom - 0.5
    top.path([(right.right - 0.3, vbp_y), (vbp_x, vbp_y)], "Metal2", "Metal4")
    top.wire("Metal4", [(vbp_x, vbp_y), (vbp_x, below)])
    top.path([(vbp_x, below), (vbp_x, y_of("switches_p", "vbp"))], "Metal4", "Metal2")
    kick, clamp = pin("switches_n", "vbp"), pin("switches_p", "vbp")
    top.wire("Metal2", [mid(kick), (112.1, kick.center().y), (112.1, clamp.center().y),
                        (clamp.left + 0.2, clamp.center().y)])

    # channel above the switches
    pd_y, dleft_y, start_y, pd_b_y = 13.1, 13.8, 14.5, 15.2
    x, y = mid(pin("tops", "dleft"))
    bus = pin("switches_p", "dleft")
    top.path([(x, y), (x, dleft_y), (bus.center().x, dleft_y), mid(bus)], "Metal2", "Metal2")
    bus = pin("pull_c", "start")
    line = [box for net, _, box in at["switches_n"].pins if net == "start"][-1]
    top.path([mid(bus), (bus.center().x, start_y), (line.center().x, start_y), mid(line)], "Metal2", "Metal2")

    # power-down
    a, y = pin("pd_inverter", "PD", "Metal1"), pin("pd_inverter", "pd_b", "Metal1")
    line = pin("switches_n", "PD")
    top.path([mid(a), (a.center().x, pd_y), (line.center().x, pd_y), mid(line)], "Metal1", "Metal2")
    line = pin("switches_p", "PD")
    top.path([(line.left + 0.1, pd_y), (line.left + 0.1, line.center().y)], "Metal4", "Metal2")
    top.path([(a.center().x, pd_y), (right_edge, pd_y)], "Metal4", "Metal4")
    top.label("PD", "Metal4", right_edge, pd_y)
    line = pin("switches_p", "pd_b")
    top.via(y.center().x, y.bottom + 0.15, "Metal1", "Metal2")
    top.wire("Metal2", [(y.center().x, y.bottom + 0.15), (y.center().x, line.center().y), mid(line)])
    lines = [box for net, _, box in at["switches_n"].pins if net == "pd_b"]
    # pd_b leaves on Metal2 to the right, clear of PD's riser on A
    jog = y.center().x + 0.7
    top.via(y.center().x, y.top - 0.3, "Metal1", "Metal2")
    top.wire("Metal2", [(y.center().x, y.top - 0.3), (jog, y.top - 0.3)])
    top.path([(jog, y.top - 0.3), (jog, pd_b_y), (lines[0].center().x, pd_b_y), mid(lines[0])], "Metal2", "Metal2")
    top.path([(lines[1].center().x, pd_b_y), mid(lines[1])], "Metal4", "Metal2")

    # supplies
    avdd_y = 7.2
    rail = pin("pair_diode", "AVDD", "Metal1")
    top.path([(rail.center().x, rail.center().y), (rail.center().x, avdd_y), (112.0, avdd_y),
              (112.0, y_of("pull_c", "AVDD", "Metal1"))], "Metal1", "Metal1")
    top.via(112.0, y_of("switches_p", "AVDD", "Metal1"), "Metal1", "Metal3")
    top.path([(112.0, avdd_y), (right_edge, avdd_y)], "Metal4", "Metal4")
    top.label("AVDD", "Metal4", right_edge, avdd_y)
    top.path([(106.0, y_of("pull_a", "AVDD", "Metal1")), (106.0, y_of("pull_c", "AVDD", "Metal1"))],
             "Metal1", "Metal1")
    top.via(106.0, y_of("pull_b", "AVDD", "Metal1"), "Metal1", "Metal3")
    bus = pin("reference", "AVDD")
    top.via(97.0, y_of("pull_a", "AVDD", "Metal1"), "Metal1", "Metal4")
    top.wire("Metal4", [(97.0, y_of("pull_a", "AVDD", "Metal1")), (97.0, bus.center().y), mid(bus)])
    top.via(*mid(bus), "Metal2", "Metal4")
    rail, other = pin("switches_p", "AVDD", "Metal1"), pin("pd_inverter", "AVDD", "Metal1")
    top.box("Metal1", rail.center().x, other.bottom, other.center().x, other.top)
    well = shapes_on(standard_cell("sg13g2_inv_1")[0], "NWell")[0].moved(*at["pd_inverter"].origin)
    top.box("NWell", rail.right - 0.5, well.bottom, well.left + 0.1, well.top)

    avss_y = y_of("bottoms", "AVSS", "Metal1")
    for name, x in (("tops", 71.3), ("switches_n", 99.0)):
        top.path([(x, y_of(name, "AVSS", "Metal1")), (x, avss_y)], "Metal1", "Metal1")
    rail = pin("pd_inverter", "AVSS", "Metal1")
    top.box("Metal1", rail.right - 0.2, rail.bottom, rail.right + 0.6, rail.top)
    top.path([(rail.right + 0.35, rail.center().y), (rail.right + 0.35, avss_y)], "Metal1", "Metal1")
    rail, other = pin("switches_n", "AVSS", "Metal1"), pin("reference", "AVSS", "Metal1")
    # from the via stack of the lower dummy stripe
    top.path([(other.center().x, other.bottom + 0.75), (other.center().x, start_y), (94.0, start_y),
              (94.0, rail.center().y)], "Metal1", "Metal1")
    top.label("AVSS", "Metal1", 1.0, avss_y)

    # inner nets that benches probe
    top.label("degen", "Metal1", 10.0, degen_y)
    top.label("vbp", "Metal2", 20.0, vbp_y)
    top.label("d2", "Metal2", 15.0, d2_y)
    top.label("vbn", "Metal2", *mid(pin("pull_c", "vbn")))
    top.label("dleft", "Metal2", *mid(pin("tops", "dleft")))
    top.label("start", "Metal2", *mid(pin("pull_c", "start")))
    return top, at


if __name__ == "__main__":
    target = sys.argv[1] if len(sys.argv) > 1 else "build/gds/dapcdc_bias.gds"
    top, _ = build()
    os.makedirs(os.path.dirname(target) or ".", exist_ok=True)
    top.cell.write(target)
