dapcdc_comparator layout
========================

layout/dapcdc_comparator.py draws the comparator from the kit's PCells and two
kit inverters, and writes build/gds/dapcdc_comparator.gds (``make layout``).
The coupling capacitor XCc sits at the top, and every transistor lies in two
bands below it. The outline is 23.1 um by 32.75 um (755.5 um2), of which the
capacitor's 19.2 um square of Metal5 takes 369 um2 and the device bands about
310 um2. The 3.5 um strip beside the capacitor is empty.

.. image:: ../dapcdc_comparator_layout.png

Floorplan
---------

The upper band runs along the capacitor's lower edge and holds the input
pair, the auto-zero tee and the NMOS bias mirror. cin leaves the top plate on
one TopMetal1 tab between the tee and the input pair, and runs 3.5 um on
Metal5 to XMaz1's drain bus and to XMn1's gate line, so that the net is short
and stays above the lower metals. o2 and RST do not come near it. The lower
band holds the PMOS bias and load rows, the output stage and both kit
inverters, so RST, rst_b, o2 and o2b switch mostly there.

===============  =======================================================  ========================
Block            Devices, left to right                                   Place
===============  =======================================================  ========================
input_n          D, XMn1, XMn2, D; nmos 0.3u/0.13u                         upper band, right
tee_p            XMaz2, XMaz1; pmos 0.3u/0.13u, own n-well                upper band, under the tab
tee_n            XMaz2n (0.15u/0.13u), XMg (0.15u/1u)                     upper band
mirror_n         XMbn, XMbm; nmos 0.5u/2u                                 upper band, left
mirror_p         XMb (2u/1u), XMbt (0.5u/1u), XMp1 (4u/1u)                lower band
load_p           XMbl (0.5u/1u), XMp2 (3u/1u), XMo1p (0.6u/0.5u)          lower band, same n-well
output_n         XMo1n (0.3u/0.5u), XMr (0.5u/0.13u)                      lower band, right
Xinv, Xo2        sg13g2_inv_1, the kit's own layout, mirrored             lower band, both ends
XCc              one cap_cmim, 18 um by 18 um, top plate on cin           top
===============  =======================================================  ========================

D marks a dummy with every terminal on AVSS, which LVS drops. XMn1 and XMn2
are drawn in one orientation, side by side between the dummies, so that the
second stage flips where the first stage was auto-zeroed. The two inverters
are mirrored so that their VDD rail lines up with the PMOS tap strips and
their n-well merges with the rows' well.

The schematic lists XCc as ``cin VINT``, because LVS takes a MIM's top plate
first. The model is symmetric, so the change is only in which plate the layout
puts on cin. The top plate has the smaller capacitance to the substrate, and
the bottom plate (VINT) shields it from below. With the cin wiring cut off, the
extracted top plate alone had 2.4 fF to AVSS, while the bottom plate has
4.6 fF.

Wiring
------

The rows follow drawing.py (buses on Metal2 below a row, gate lines on Metal2
above it), and between rows vertical runs are on Metal3 and horizontal runs on
Metal4, as in the core. o1 joins tee_n, tee_p and input_n on a Metal4 track
along the upper band, and rises from XMp1 on Metal3. RST reaches tee_n's gate
from above, on a Metal4 track at y = 12.6 um, and XMr along the lower edge, so
that no RST wire runs beside o1. bias_load leaves load_p downwards, passes
under the end of the o1 riser and rises at the far side of mirror_p. Routed
across or beside that riser, it had 0.45 to 0.7 fF to o1. Against some 60 fF
of gate on bias_load, each o1 edge would then have moved the load's gate by
about 10 mV.

No plate is a supply here. The PMOS tap strips and both inverters' VDD rails
meet on Metal1 in the lower band, and tee_p's tap reaches them on a Metal3
riser. In the upper band mirror_n's and tee_n's tap strips meet on Metal1,
and a Metal2 jumper across tee_p's tap strip joins input_n's strip to them. Metal1 at the
left edge and Metal3 risers at x = 17.3 um and 22.3 um bring the inverters'
VSS rails and output_n's strip to that band.

Ports and labels
----------------

=========  ========  ================================================
Net        Layer     Place
=========  ========  ================================================
AVDD       Metal1    lower band's tap strip, left end (x = 3.0 um)
AVSS       Metal1    upper band's tap strip, left end (x = 0.5 um)
VINT       Metal5    the capacitor's bottom plate
RST        Metal3    lower edge, x = 0.77 um
IB_CMP     Metal3    lower edge, x = 4.6 um
CMP        Metal3    lower edge, x = 17.91 um
=========  ========  ================================================

The inner nets cin, o1 and o2 are labelled on input_n's gate line and buses,
and guard and rst_b on tee_p's bus and gate line, so the extracted netlist
keeps their names (the model_integrator bench ties xcmp.cin to xcmp.o1, and
the comparator bench reads both).

The block's cells are named comparator_*, apart from the core's own c_c and
reset_inverter.

Results
-------

Run on this tree with a scratch configuration of kind analog that lists
dapcdc_comparator alone (``signoff run ... --only drc,lvs,pex``):

=================================  ============
Figure                             Value
=================================  ============
DRC errors                         0
LVS                                match
area (dapcdc_comparator.area_um2)  755.54 um2
wiring (wiring_fF)                 41.9 fF
=================================  ============

Extracted capacitance on the sensitive nets, all coupling, in fF:

=========  ======  ===============================================================
Net        Total   Largest parts
=========  ======  ===============================================================
cin        5.54    AVSS 3.08, VINT 1.87, AVDD 0.16, o1 0.13, guard 0.13, rst_b 0.10
o1         4.11    AVSS 1.57, guard 0.93, AVDD 0.76, bias_load 0.18, IB_CMP 0.18
o2         4.19    AVSS 2.15, AVDD 1.25, o2b 0.36, RST 0.18, bias_load 0.13
bias_load  4.79    AVDD 2.04, AVSS 0.77, bias_n 0.61, RST 0.53, IB_CMP 0.26, o1 0.18
=========  ======  ===============================================================

cin sees 0.03 fF from RST and 0.01 fF from o2. The 1.87 fF to VINT, mostly
the top plate's edge and tab over the bottom plate's rim, is in parallel with
XCc.

The comparator bench (benches/comparator.sp as committed in c38cad1), at tt
with ``signoff sim -j 1 --samples 0``, was run twice from copies of
signoff/dapcdc.toml: once with this layout added (comparator extracted), and
once unchanged (comparator schematic, without the removed wire-load
estimates). The core is extracted in both runs, and dapcdc_bias is a
schematic in both.

==================  =========  =========
Figure              Extracted  Schematic
==================  =========  =========
vx_v                0.42914 V  0.42914 V
residue_mv          1.22       1.52
first_trip_mv       1.74       1.32
trip_offset_mv      -0.62      -0.65
trip_drift_mv       -0.17      -0.37
icmp_ua             1.163      1.152
==================  =========  =========

Failures met while drawing
--------------------------

The tap strips' Metal1 is 0.94 um high and stops 0.21 um inside the strip's
ends, while mos_row reports the rail as 0.68 um high and 0.5 um beyond the
row. Metal1 bridges drawn to the reported ends left 0.11 um gaps (M1.b).
They now reach 0.3 um into both rails.

mirror_n's and tee_n's ptap strips, 0.24 um apart, left a pSD notch (pSD.b).
A pSD box now spans the gap. The output inverter's substrate tap lay at the
edge of load_p's n-well (NW.f, 0.24 um), so the inverter moved 0.3 um right,
with an n-well box that joins its well to the row's.

LVS first found RST merged with o1. The riser to tee_n's RST gate line and the
riser from tee_n's o1 bus were 0.29 um apart, so their Metal3 overlapped,
because XMaz2n's gate contact sits right beside its o1 strip. tee_n's o1 bus
now runs on to the left, and its riser stands at that end.
