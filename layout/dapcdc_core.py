#!/usr/bin/env python3
"""Layout of dapcdc_core (dapcdc_isrc and dapcdc_integrator) from the kit's PCells."""

import os
import sys

import klayout.db as db

from drawing import Block, Finger, dummy, interleave, inverters, layer, mim_array, mos_row, resistor_array, um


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
