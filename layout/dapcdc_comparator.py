#!/usr/bin/env python3
"""Layout of dapcdc_comparator from the kit's PCells and standard cells."""

import os
import sys

from drawing import Block, Finger, dummy, inverters, mim_array, mos_row


def blocks():
    """Every block of the comparator, sized from the schematic.

    Cell names start with comparator_, so that they stay apart from the
    core's own c_c and reset_inverter when the blocks share one layout.
    """
    made = {}
    short = dummy(0.3, 0.13, "AVSS")

    # first and second stage: D XMn1 XMn2 D
    made["input_n"] = mos_row("comparator_input_n", "nmos", [
        short,
        Finger(0.3, 0.13, "AVSS", "o1", "cin"),
        Finger(0.3, 0.13, "AVSS", "o2", "o1"),
        short,
    ], ["o1", "o2"])

    # auto-zero tee: XMaz2 and XMaz1; XMaz2n and XMg
    made["tee_p"] = mos_row("comparator_tee_p", "pmos", [
        Finger(0.3, 0.13, "o1", "guard", "rst_b"),
        Finger(0.3, 0.13, "guard", "cin", "rst_b"),
    ], ["cin", "guard", "o1"])
    made["tee_n"] = mos_row("comparator_tee_n", "nmos", [
        Finger(0.15, 0.13, "o1", "guard", "RST"),
        Finger(0.15, 1, "guard", "AVSS", "rst_b"),
    ], ["guard", "o1"])

    # bias: XMb, XMbt and XMp1; XMbl, XMp2 and XMo1p; XMbn and XMbm
    made["mirror_p"] = mos_row("comparator_mirror_p", "pmos", [
        Finger(2, 1, "AVDD", "IB_CMP", "IB_CMP"),
        Finger(0.5, 1, "AVDD", "bias_n", "IB_CMP"),
        Finger(4, 1, "AVDD", "o1", "IB_CMP"),
    ], ["o1", "IB_CMP", "bias_n"])
    made["load_p"] = mos_row("comparator_load_p", "pmos", [
        Finger(0.5, 1, "AVDD", "bias_load", "bias_load"),
        Finger(3, 1, "AVDD", "o2", "bias_load"),
        Finger(0.6, 0.5, "AVDD", "o2b", "o2"),
    ], ["o2", "bias_load", "o2b"])
    made["mirror_n"] = mos_row("comparator_mirror_n", "nmos", [
        Finger(0.5, 2, "AVSS", "bias_n", "bias_n"),
        Finger(0.5, 2, "AVSS", "bias_load", "bias_n"),
    ], ["bias_n", "bias_load"])

    # output: XMo1n and XMr, then Xinv and Xo2
    made["output_n"] = mos_row("comparator_output_n", "nmos", [
        Finger(0.3, 0.5, "AVSS", "o2b", "o2"),
        Finger(0.5, 0.13, "AVSS", "o2", "RST"),
    ], ["o2b", "o2"])
    made["reset_inverter"] = inverters("comparator_reset_inverter", [("RST", "rst_b")])
    made["output_inverter"] = inverters("comparator_output_inverter", [("o2b", "CMP")])

    # coupling capacitor XCc, its top plate on cin
    made["c_c"] = mim_array("comparator_c_c", "cin", "VINT", 18, 18, 1)
    return made


def build():
    made = blocks()
    top = Block("dapcdc_comparator")
    at = {}

    def put(name, x, y, mirror=False):
        at[name] = top.place(made[name], x, y, mirror)

    # lower band: reset inverter, bias and load rows, output stage
    band_b = 3.695
    put("reset_inverter", 0.3, 4.58, mirror=True)
    put("mirror_p", 3.0, band_b)
    put("load_p", 10.3, band_b)
    put("output_inverter", 16.94, 4.58, mirror=True)
    put("output_n", 19.65, band_b)

    # upper band, along the capacitor: nmos mirror, the tee and the input pair
    band_a = 11.475
    put("mirror_n", 0.3, band_a)
    put("tee_n", 7.4, band_a)
    put("tee_p", 12.2, band_a + 0.975)
    put("input_n", 15.95, band_a)
    put("c_c", 0.6, 14.1)

    def pin(name, net, layer="Metal2"):
        return at[name].pin(net, layer)

    def mid(box):
        return box.center().x, box.center().y

    def y_of(name, net, layer="Metal2"):
        return pin(name, net, layer).center().y

    def line(name, net):
        """The gate line of a net, which a row lists after its bus."""
        return [box for pin_net, layer, box in at[name].pins if pin_net == net and layer == "Metal2"][-1]

    # cin: one tab off the top plate, then Metal5 over to the tee and the input gate
    gate, bus = pin("input_n", "cin"), pin("tee_p", "cin")
    tab = top.tab(pin("c_c", "cin", "TopMetal1"), 15.9, -1)
    top.wire("Metal5", [(bus.center().x, tab[1]), (gate.center().x, tab[1])])
    for end in (gate, bus):
        top.path([(end.center().x, tab[1]), mid(end)], "Metal5", "Metal2")

    # o1 and guard along the tee
    o1 = 10.5
    # tee_n's o1 bus runs on to the left, clear of the RST riser to its gate
    bus = pin("tee_n", "o1")
    top.box("Metal2", 6.95, bus.bottom, bus.right, bus.top)
    top.path([(7.1, bus.center().y), (7.1, o1), (18.1, o1), (18.1, y_of("input_n", "o1"))], "Metal2", "Metal2")
    top.via(pin("tee_p", "o1").center().x, o1, "Metal2", "Metal4")
    top.path([(9.1, y_of("mirror_p", "o1")), (9.1, o1)], "Metal2", "Metal4")
    top.path([(8.45, y_of("tee_n", "guard")), (8.45, 11.2), mid(pin("tee_p", "guard"))], "Metal2", "Metal2")

    # reset and its complement
    rst_b = pin("reset_inverter", "rst_b", "Metal1").right - 0.065
    top.path([(rst_b, 3.7), (rst_b, 13.15), (12.7, 13.15)], "Metal1", "Metal2")
    end = pin("tee_n", "rst_b")
    top.path([(end.center().x, 13.15), mid(end)], "Metal4", "Metal2")
    a = pin("reset_inverter", "RST", "Metal1")
    end = pin("output_n", "RST")
    top.path([mid(a), (a.center().x, 0.1), (end.center().x, 0.1), mid(end)], "Metal1", "Metal2")
    # RST reaches the tee from above, so that it runs beside no o1 wiring
    end = pin("tee_n", "RST")
    top.path([mid(a), (a.center().x, 12.6), (end.center().x, 12.6), mid(end)], "Metal1", "Metal2")
    top.label("RST", "Metal3", a.center().x, 0.2)

    # second stage and output
    gate = line("load_p", "o2")
    top.path([(19.25, y_of("input_n", "o2")), (19.25, gate.center().y), mid(gate)], "Metal2", "Metal2")
    end = line("output_n", "o2")
    top.path([(19.25, gate.center().y), (end.center().x, gate.center().y), mid(end)], "Metal4", "Metal2")
    top.path([(15.85, y_of("load_p", "o2b")), (15.85, 3.1), (20.8, 3.1)], "Metal2", "Metal2")
    top.via(pin("output_inverter", "o2b", "Metal1").center().x, 2.9, "Metal1", "Metal4")
    y = pin("output_inverter", "CMP", "Metal1")
    top.path([(y.center().x, 1.6), (y.center().x, 0.3)], "Metal1", "Metal3")
    top.label("CMP", "Metal3", y.center().x, 0.3)

    # bias lines
    top.path([(6.7, y_of("mirror_p", "bias_n")), (6.7, 8.4), (4.0, 8.4), (4.0, y_of("mirror_n", "bias_n"))],
             "Metal2", "Metal2")
    # bias_load passes under the o1 riser and rises at the far side of the
    # mirror, so o1's swing barely kicks the second stage's load
    bus = pin("load_p", "bias_load")
    top.path([(12.0, bus.center().y), (12.0, 1.6), (2.6, 1.6), (2.6, 9.0), (6.0, 9.0),
              (6.0, y_of("mirror_n", "bias_load"))], "Metal2", "Metal2")
    top.path([(4.6, y_of("mirror_p", "IB_CMP")), (4.6, 0.4)], "Metal2", "Metal3")
    top.label("IB_CMP", "Metal3", 4.6, 0.4)

    # supplies
    # A tap strip's Metal1 is 0.94 um high and stops 0.21 um inside the rail
    # that its row reports; bridges reach 0.3 um into both rails.
    def bridge(first, second, layer="Metal1"):
        a, b = sorted((first, second), key=lambda box: box.left)
        low, high = max(a.bottom, b.bottom), min(a.top, b.top)
        top.box(layer, a.right - 0.3, low, b.left + 0.3, high)

    def strip(rail):
        return rail.center().y - 0.47, rail.center().y + 0.47

    bridge(pin("reset_inverter", "AVDD", "Metal1"), pin("mirror_p", "AVDD", "Metal1"))
    bridge(pin("mirror_p", "AVDD", "Metal1"), pin("load_p", "AVDD", "Metal1"))
    bridge(pin("load_p", "AVDD", "Metal1"), pin("output_inverter", "AVDD", "Metal1"))
    top.box("NWell", 1.9, 0.41, 2.3, 2.83)
    top.box("NWell", 16.6, 0.41, 17.0, 2.83)
    top.path([(14.5, 9.75), (14.5, y_of("load_p", "AVDD", "Metal1"))], "Metal1", "Metal1")
    top.label("AVDD", "Metal1", 3.0, y_of("mirror_p", "AVDD", "Metal1"))

    left, right = pin("mirror_n", "AVSS", "Metal1"), pin("tee_n", "AVSS", "Metal1")
    bridge(left, right)
    low, high = strip(left)
    top.box("pSD", left.right - 0.5, low - 0.06, right.left + 0.5, high + 0.06)
    jumper = (10.6, 9.1), (15.8, 9.1)
    top.wire("Metal2", jumper)
    for x, y in jumper:
        top.via(x, y, "Metal1", "Metal2")
    rail = pin("reset_inverter", "AVSS", "Metal1")
    top.box("Metal1", -0.4, rail.bottom, rail.left + 0.3, rail.top)
    top.box("Metal1", -0.4, rail.bottom, -0.1, high)
    top.box("Metal1", -0.4, low, left.left + 0.4, high)
    rail = pin("output_inverter", "AVSS", "Metal1")
    top.path([(17.3, rail.center().y), (17.3, left.center().y)], "Metal1", "Metal1")
    rail, other = pin("output_n", "AVSS", "Metal1"), pin("input_n", "AVSS", "Metal1")
    top.box("Metal1", other.right - 0.4, other.bottom, 22.45, other.top)
    top.path([(22.3, rail.center().y), (22.3, other.center().y)], "Metal1", "Metal1")
    top.label("AVSS", "Metal1", 0.5, left.center().y)

    top.label("VINT", "Metal5", 9.6, 23.1)

    # inner nets that benches probe
    for block, net in (("input_n", "cin"), ("input_n", "o1"), ("input_n", "o2"), ("tee_p", "guard"),
                       ("tee_p", "rst_b")):
        top.label(net, "Metal2", *mid(pin(block, net)))
    return top, at


if __name__ == "__main__":
    target = sys.argv[1] if len(sys.argv) > 1 else "build/gds/dapcdc_comparator.gds"
    top, _ = build()
    os.makedirs(os.path.dirname(target) or ".", exist_ok=True)
    top.cell.write(target)
