dapcdc_bias layout
==================

layout/dapcdc_bias.py draws the reference from the kit's PCells and writes
build/gds/dapcdc_bias.gds (``make layout``). The row of mirror bottoms sets the
width, and the PMOS pair sets the height, so the outline is 139.1 um by
32.2 um (4,473 um2). The pd_b inverter is the kit's own sg13g2_inv_1 layout.

.. image:: ../dapcdc_bias_layout.png

Floorplan
---------

The mirror bottoms run along the lower edge. Above them sit, from left to
right, the PMOS pair, the mirror tops, and a column with the reference
resistor, the start-up pull-up and the switches.

===========  ===============================================  ===========================
Block        Devices, left to right                           Place
===========  ===============================================  ===========================
bottoms      d P P C C N L D I N C C P P d, nmos 2u/8u         lower edge, 137.7 um long
pair         d K K K K, D, K K K K d, pmos 40u/2u ng=2         above the bottoms, left
tops         d P C L D I N d, nmos 16u/1u                     right of the pair
reference    d R R R R d, rppd 0.5u by 35u, turned on its     top of the right column
             side
pull-up      XMU_pull0 and 1, XMU_pull3 and 2, XMU_pull4,     under the resistor
             pmos 0.15u/20u in three rows under one n-well
switches     XMC_vbn, XMS_right, XMU_sense_en, XMU_sense,     under the pull-up
             XMU_kick_en, XMU_kick; then XMS_left, XMC_vbp
             (mirrored) and Xinv_pd
===========  ===============================================  ===========================

In the pair, K is one of XMP_k0..7, D is XMP_diode and d a dummy. In the
mirror rows P is an XMO_phase unit, C an XMO_cmp unit, N an XMO_int unit, L
XMN_left, D XMN_diode and I XMO_isrc, so every output's series bottoms are
centred on the diode, which is the eighth of the fifteen places (P at 2, 3, 13
and 14, C at 4, 5, 11 and 12, N at 6 and 10). All units of one kind have the same size and
orientation, source on the left. Dummies have every terminal on their row's
rail, and LVS drops them.

The K units have their bulk on degen, so the pair is three rows side by side:
four K units and a dummy in a degen well, the diode in its own AVDD well, and
four more K units and a dummy in a second degen well. Inside the K rows the
rail that mos_row calls AVDD is degen. The actives of neighbouring wells are
4.7 um apart, where the tap strips' nBuLay keeps NBL.c (3.2 um) and NBL.d
(2.2 um) from the other well, and the wells keep NW.b1. The spacing is the same
on both sides of the diode, so the row stays symmetric.

The resistor's four segments lie between two dummy stripes, whose ends both
go to AVSS as in the core. It is turned a quarter so that it fits in the
6 um above the pull-up rows.

Wiring
------

Inside a row, sources and drains go down to Metal2 buses and gates up to
Metal2 lines, as in the core. The bias rows pack their buses: nets whose buses
do not overlap share a level, so the bottoms need four levels for thirteen
nets and the tops one. Between blocks, vertical runs are on Metal3 and
horizontal runs on Metal4. The six nodes between bottoms and tops leave the
bottoms row on Metal3, cross it on Metal4 tracks at y = 2.3 to 5.8 um and rise
to the tops' buses; xisrc lines up and rises straight.

vbp joins the pair's three gate lines on Metal2 and reaches the switch rows
on Metal4 at the top edge. vbn runs down the start-up column on one Metal3
riser that takes the three pull-up gate lines, the switch row and the bottoms'
gate line, and a second riser joins the tops' diode to the bottoms. d2 and
degen run on Metal4 over the diode's bus and rail from one K half to the
other, and on to XMS_right and the resistor. PD, dleft, start and pd_b share
a Metal4 channel above the switches.

Each pair row has a second ntap strip above its gate lines, strapped to its
rail on Metal3, because the rail's strip alone leaves the far ends of the
20 um fingers more than 20 um away (LU.a).

Ports and labels
----------------

=========  ========  ==============================================
Net        Layer     Place
=========  ========  ==============================================
AVDD       Metal4    right edge, y = 7.2 um
AVSS       Metal1    the bottoms' tap strip along the lower edge
PD         Metal4    right edge, y = 13.1 um
IB_PHASE   Metal3    upper edge, above the tops
IB_CMP     Metal3    upper edge, above the tops
IB_ISRC    Metal3    upper edge, above the tops
IB_INT     Metal3    upper edge, above the tops
=========  ========  ==============================================

The inner nets that benches probe, degen, vbn, vbp, d2, dleft and start, are
labelled on their own metal, so the extracted netlist keeps their names
(benches/wake.sp reads xdut.xbias.degen, and the model's integrator deck sets
nodesets on all six).

Results
-------

Run on this tree with a scratch configuration of kind analog that lists
dapcdc_bias alone (``signoff run ... --only drc,lvs,pex``, then ``signoff
extract``):

===================================  ============  ==========================
Figure                               Value         Run
===================================  ============  ==========================
DRC errors                           0             drc
LVS                                  match         lvs
area (dapcdc_bias.area_um2)          4,472.9 um2   lvs
wiring (dapcdc_bias.wiring_fF)       317 fF        pex
===================================  ============  ==========================

The largest extracted couplings are degen to vbp (76 fF), vbn to AVSS
(53 fF) and d2 to degen (16 fF). The extraction holds no junction between the degen wells and the
substrate, for which the schematic's estimate had given degen 100 fF to AVSS.

The wire-load estimates (Cw_*) are gone from spice/dapcdc_bias.sp. Both
benches below ran with ``signoff sim ... --corner tt`` on a copy of the models
configuration with dapcdc_bias and dapcdc_core drawn, and again on an
unchanged copy, where dapcdc_bias is its schematic (now without the
estimates). The extracted runs' decks hold Magic's netlists of both blocks.

=====================  =========  =========
Figure (tt)            extracted  schematic
=====================  =========  =========
startup ref_settle_us  0.731      0.733
startup pd_settle_us   1.682      1.630
startup int_settle_us  4.900      4.903
startup final current  1.0038 uA  1.0038 uA
wake wake_us           16.078     16.078
wake iref (V across R) 71.47 mV   71.47 mV
wake iref_settle_pct   0          0
=====================  =========  =========

Failures met while drawing
--------------------------

LU.a flagged every pair unit: with the tap strip below the buses, the top of
a 20 um finger is 21 um from it. Each pair row now has a second tap strip
above its gate lines.

The kit's ntap1 draws nBuLay 0.24 um around its active, and the DRC deck
derives more inside every wide n-well. The first run broke NBL.c and NBL.d
between the pull-up rows, then still unconnected, and the pair's wells, first
spaced for NW.b1 alone (3.4 um between actives), were moved to 4.7 um before
the next run. The three pull-up rows now share one n-well, and the pmos switch
row was moved down 0.1 um to keep NBL.b (1.5 um) from it.

With the resistor turned, its dummy stripes' Metal3 (from the rail to the far
head) runs along the resistor, and two Metal3 risers that crossed it shorted
AVDD, AVSS and vbp together. vbp and the resistor's AVDD feed now cross the
resistor on Metal4.

Smaller ones: the switch row's and the inverter's n-wells left a 0.3 um gap
(NW.b) and are joined; PD and pd_b left the inverter on Metal3 0.2 um apart
(M3.b), so pd_b first jogs right on Metal2; and the resistor's AVSS strap
now starts on the dummy stripe's own via stack instead of 0.45 um beside it.

Test fault
----------

tests/faults/bias_pair_unit_missing.patch draws the outer K unit of the
pair's right half as a dummy. Applied with ``git apply`` to a copy of the
tree and drawn there, it passes DRC and fails LVS with ``XMP_k0 is
sg13_lv_pmos W=320 L=2 in the schematic and W=280 L=2 in the layout``.
