dapcdc_capsel layout
====================

layout/dapcdc_capsel.py draws the capacitor selection and writes
build/gds/dapcdc_capsel.gds (``make layout``). The five kit cells (two
select inverters, C_off's buf_2 and the two buf_8 pin drivers) sit in one
row along the lower edge, the transmission gates and grounding switches in
an nmos and a pmos row above its left half, and C_off (one 18.2 um cap_cmim)
over its right half. The outline is 31.8 um by 25.0 um, and LVS counts 796 um2.

.. image:: ../dapcdc_capsel_layout.png

Floorplan and wiring
--------------------

=========  ===========================================  ======================
Block      Contents, left to right                       Place
=========  ===========================================  ======================
cell row   Xisr, Xisx, Xdoff, Xdref, Xdx                 lower edge, 1.5 to
                                                         4 um apart
nmos row   XMtrn, XMgrn, XMtxn, XMgxn, 0.5u/0.13u        above Xisr to Xdoff
pmos row   XMtrp, XMtxp, 1u/0.13u, own n-well            above the nmos row
XCoff      one cap_cmim, 18.2 um, top plate on SENSE     over Xdref and Xdx
=========  ===========================================  ======================

The cells are spaced rather than abutted, so that every pin has a vertical
Metal3 trunk of its own. Their rails are joined on Metal1 across the gaps. Each
trunk reaches the row buses and gate lines on Metal4 stubs, and the script
refuses a trunk or a stub end within 0.6 um of another net's trunk. Where an
inverter's output lies 0.5 um from its input, the output first steps aside on
Metal2.

C_off's top plate is SENSE and carries the SENSE label, so nothing but the
plate's own edge sees SENSE. Its bottom plate is droff, reached from Xdoff's
output by a via stack inside the plate's Metal5. PHI1 stays on the left half,
under no plate. The pin drivers' outputs (DRREF, DRX) are labelled on the
kit's own output pins, where the level above will connect them.

Results
-------

From ``signoff run`` of a scratch configuration of kind analog that lists
dapcdc_capsel alone (``--only drc,lvs,pex``), then ``signoff extract``, on
this tree:

===================================  =============================================
Figure                               Value
===================================  =============================================
DRC errors                           0
LVS                                  match
area (dapcdc_capsel.area_um2)        796 um2
wiring (dapcdc_capsel.wiring_fF)     49.1 fF
SENSE                                2.4 fF to AVSS, 1.2 fF to droff, under
                                     0.05 fF to PHI1 or the selects
===================================  =============================================

The 1.2 fF from SENSE to droff adds to C_off, which cancels in M like C_off
itself. dref_in and dx_in see 2.6 and 0.5 fF of PHI1, which they follow in
their own phase and which only loads PHI1 in the others.

Failures met while drawing
--------------------------

The first wiring shorted selref_b to SELX: selref_b's stub ended on the nmos
row's gate line 0.27 um from SELX's trunk, and their Metal3 pads overlapped.
The trunk check then ran as each net was drawn and had not yet seen SELX's
trunk. It now runs once every trunk is placed. A via stack from Metal4 down
onto the Metal5 plate was first drawn upside down (no via), which LVS showed
as droff split from C_off.
