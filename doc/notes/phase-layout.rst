dapcdc_phase layout
===================

layout/dapcdc_phase.py draws the phase logic and writes
build/gds/dapcdc_phase.gds (``make layout``). Its fifteen kit cells are the
kit's own layouts, placed with drawing.py's standard_cell and abutted on their
rails in one row. The blanking one-shot's seven transistors and its MIM sit
above the left end of that row. The outline is 41.8 um by 13.8 um.

.. image:: ../dapcdc_phase_layout.png

Floorplan
---------

The row runs from the phase latch on the left to the output buffers on the
right, so that most nets go to a near neighbour:

=========  ===========================================================  ==============
Block      Contents, left to right                                      Place
=========  ===========================================================  ==============
cell row   Xd, Xg, Xsd, Xb, Xq, Xs, Xqn, Xtb, Xsb, Xn1, Xd1, Xo1, Xn2,  y = 0 to 3.78
           Xd2, Xo2 (40.8 um)
nmos row   XMbn, XMsn1, XMsn2                                           above Xd to Xb
pmos row   XMsp2, XMsp1, XMbp2, XMbp, in its own n-well                 above Xb to Xs
XCd        one cap_cmim, 8 um by 8 um, bottom plate on AVSS             over both rows
=========  ===========================================================  ==============

Both one-shot rows end at dly and s, so XMsn2 and XMsp2 sit next to each
other under the MIM, above the cells that use those nets (Xsd and Xb). The pmos row's tap strip lies just above the cells' VDD rail, and its
n-well merges with the cells' own. The nmos row's tap strip keeps 0.38 um
from that n-well. The right part of the outline above the row is empty: the
MIM's 9.2 um plate sets the height, and the row its width.

Wiring
------

Every cell pin used goes up to Metal2 through a Via1 placed inside the pin's
own Metal1 polygon, so the kit cells get no new Metal1. A vertical Metal2
stub then runs to the net's horizontal Metal3 track over the row. Tracks are
0.3 um wide on a 0.55 to 0.65 um pitch (y = 0.2 to 4.4 um), and nets that do
not overlap along the row share a track. In five cells (Xd, Xg, Xtb, Xn1,
Xn2) an input lies within a stub pitch of the output, so those two nets take
tracks on opposite sides of the inputs and their stubs never meet. A stub too
short for the Metal2 minimum area grows past its track, away from the pin.

The MIM's top plate leaves on a TopMetal1 tab below the MIM, whose Metal5 pad
drops straight onto the dly track at y = 3.8 um, which also takes the two
dly buses and Xsd's input. The s gate lines of both rows come down on Metal3
to the s track at y = 4.4 um, above the row, which reaches Xb, Xs and Xsb.
ibn joins the two rows on Metal4 under the MIM.

The pmos row's tap strip joins the cells' VDD rail on Metal1. The nmos row's
tap strip joins VSS through a Metal1 strip at the row's left end, and a via
stack from it holds the MIM's bottom plate on AVSS.

Ports and labels
----------------

=========  ========  ==============================================
Net        Layer     Place
=========  ========  ==============================================
AVDD       Metal1    the join between the pmos tap and VDD rail
AVSS       Metal1    the strip at the left end, on the VSS rail
CMP        Metal2    lower edge, below Xd's A input
RUN        Metal2    lower edge, below Xd's B input
PHI1       Metal2    lower edge, below Xo1's output
PHI2       Metal2    lower edge, below Xo2's output
IB_PHASE   Metal3    upper edge, right of the MIM
=========  ========  ==============================================

The inner nets blank, q, s, sd, dly, p1 and p2 are labelled on their Metal3
tracks, so the extracted netlist keeps their names (the model bench's delay
deck probes xphase.blank).

Results
-------

Run on this tree with a scratch configuration of kind analog that lists
dapcdc_phase alone (``signoff run ... --only drc,lvs,pex``, then
``signoff extract``):

=======================================  ==================================
Figure                                   Value
=======================================  ==================================
DRC errors                               0
LVS                                      match
area (dapcdc_phase.area_um2)             577.7 um2
wiring (dapcdc_phase.wiring_fF)          64.6 fF
transistors, schematic (kit cells flat)  91
transistors, extracted                   95
capacitors, extracted                    cap_cmim and 337 wiring capacitors
=======================================  ==================================

The four extra transistors are the two-finger output devices of the two
sg13g2_buf_2 cells, which Magic writes one finger at a time. Of the 337
wiring capacitors, 90 go to AVDD or AVSS and 178 are under 50 aF. Magic also
gives a few transistors in the latch cell the whole shared rail diffusion as
drain or source area (up to 3.3 um2), always on an AVDD or AVSS terminal, so
it only loads the supplies. The extracted wiring on the probed nets, against
the schematic's old estimates where it had one:

=======  =========  ========  ===========================================
Net      Extracted  Estimate  Largest parts (fF)
=======  =========  ========  ===========================================
dly      5.4 fF     2 fF      AVSS 2.6, s 0.9, AVDD 0.9, gate 0.3
s        6.5 fF     3 fF      AVSS 2.3, AVDD 1.7, dly 0.9
q        2.8 fF     2 fF      RUN 0.8, AVSS 0.6, AVDD 0.5
blank    2.9 fF               RUN 0.9, sd 0.5, AVSS 0.4
=======  =========  ========  ===========================================

The model bench at tt ran once on the extracted block and once on the
schematic with its old wire-load estimates (``signoff sim ... model --corner
tt``, two scratch copies of the models configuration). Both runs used the
committed schematics of the other blocks and the drawn core.

===============================  ==========  ==========
Figure                           Schematic   Extracted
===============================  ==========  ==========
t_d (comparator and phase)       47.58 ns    47.65 ns
t_d_rising                       40.61 ns    40.65 ns
t_d_falling                      54.55 ns    54.64 ns
t_blank                          209.8 ns    217.0 ns
period_off_transistor            2.16138 us  2.16162 us
period_ref_transistor            7.01832 us  7.01854 us
period_error_pct                 0.274       0.274
shortfall_spread_ns              0.93        0.94
transistor loop deck, wall time  241 s       241 s
whole bench, CPU time            333 s       323 s
===============================  ==========  ==========

The blanking time grows by 3.4%, about what the extra 3.4 fF on dly adds to
its 0.1 pF MIM. The loop delay moves by less than 0.1 ns and the transistor
loop's periods by 0.01%, so the model still agrees with the loop to 0.274%.
The extracted block did not slow the transistor loop down. The times come
from one run each on a shared machine with other simulations running, so only
a large difference would show.

Failures met while drawing
--------------------------

The minimum-area extension of the short Metal2 stubs was first computed off
the 5 nm grid (Metal2 off-grid errors). It is now rounded up to the grid.

Moving d off the track next to dly (it coupled 0.8 fF into the one-shot's
capacitor) put d's via right above the CMP stub, and the stub's minimum-area
extension, then grown on both ends, came within 0.21 um of it (M2.b). A short
stub now grows only past its track, away from the pin.

With the block extracted, the model bench's integrator deck stopped on an
unknown subcircuit sg13g2_nand2_1: the deck loads the comparator with a kit
NAND2, and only the phase schematic's kit cells had brought that definition
in. The scratch configuration lists sg13g2_nand2_1 and sg13g2_inv_1 in the
bench's cells to run it.
