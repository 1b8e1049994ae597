dapcdc_core layout
==================

layout/dapcdc_core.py draws the core (dapcdc_isrc and dapcdc_integrator) from
the kit's PCells, one at a time, and writes build/gds/dapcdc_core.gds
(``make layout``). ``make layout-png`` redraws doc/dapcdc_core_layout.png from
it. The four MIM arrays set the outline, 207.8 um by 152.8 um, and every
transistor, resistor and inverter sits under a bottom plate.

.. image:: ../dapcdc_core_layout.png

Floorplan
---------

C_int fills the upper left, with C_c below it. The right column holds the
two hold capacitors, Chold_p below and Chold_n above, with a 6 um gap between
them. The matched rows face each other across that gap: the sink row is
mirrored so that its gate lines are at its lower edge, and the source row has
its gate lines at its upper edge. gn and gp each leave their plate on a
TopMetal1 tab into the gap and reach the main device's gate within 8 um. The
hold switches sit at the right end of the sink row, 38 um away on Metal4 in
the gap, where only gp, pd_b and the replica node rp run near gn. PHI1 and
PHI2 reach the steering rows from the right and bottom edges, and SMP reaches
the hold switches from above the sink row, so none of them crosses the gap.

=============  =============================================  ==========================
Block          Devices, left to right                         Place
=============  =============================================  ==========================
sink row       D R C R C M C R C R D, nmos 2u/4u fingers      under Chold_n, gates down
cascode row    D H C H C C H C H D, nmos 2u/1u (H XMshift,    under Chold_n
               C XMcas)
source row     D R R M R R D, pmos 2u/1u, own n-well          under Chold_p, gates up
sink_res       D, R C R C M C R C R, D; each unit two 69 um   under C_int
               rppd stripes in series
source_res     D, R R M R R, D; each unit four 98.5 um        under C_int
               stripes in series
trim DAC       four pmos rows of 1u-long fingers, each bit    under C_int
               switch beside its own slice
integrator     XMP, XMD and XSW2 in one n-well row, XMN and   beside C_c
               XSW1 below
=============  =============================================  ==========================

R marks the replica, C the copy, M the main device and D a dummy. Dummies
have every terminal on their row's rail, so LVS drops them. The rppd stripes
are 0.5 um wide at a pitch of 0.86 um, where the implant and EXTBlock of
neighbours abut, and the dummy stripes have both ends on AVSS. The DAC is
drawn in plain rows, not in common-centroid order.

The capacitors are MIM arrays, because MIM.g allows at most 5625 um2 a
device. Each array splits the schematic's width and keeps its length (C_int
four units of 28.85 um by 115.4 um, Chold_n two of 40.8 um by 81.6 um), so
that LVS merges the units back into the schematic's one device. The units are
1.2 um apart, their top plates joined on TopMetal1 and their bottom plates one
Metal5 sheet.

Wiring
------

Inside a row, each source and drain strip goes down on Metal1 to a Metal2 bus
of its net, and the gates go up to Metal2 lines through their own contacts.
Under the buses a 1 um ptap1 or ntap1 strip is the row's rail. A gate line
whose net also has a bus (a diode, or a dummy) drops to it on Metal3. Between
blocks, vertical runs are on Metal3 and horizontal runs on Metal4. Metal5 and
TopMetal1 carry only the capacitors and their tabs.

Chold_n's bottom plate is AVSS and Chold_p's is AVDD, so the blocks under them
take their supply through a via stack straight up into the plate. The blocks
under C_int take theirs from two Metal3 trunks on the left edge, which Metal4
joins to the two plates.

Every port is labelled on metal in the top cell: AVDD and AVSS on their plates,
the others at the outline on Metal3 or Metal4. The inner nets that benches
probe are labelled by the schematic's hierarchical names (xisrc/gn, xisrc/gp,
xisrc/sn, xisrc/sp and xint/pgate). signoff's flat netlist then calls them
xisrc_gn and so on, as it does for the matched schematic, also when the
layout does not match.

Results
-------

All from the extracted layout, on this tree.

=================================  ============  ====================================================
Figure                             Value         Run
=================================  ============  ====================================================
DRC errors                         0             ``signoff run signoff/dapcdc_core.toml`` (drc)
LVS                                match         the same run (lvs)
area (dapcdc_core.area_um2)        31,744 um2    the same run
droop at fast (droop_pct)          see README    the same run, droop bench on the extracted core
=================================  ============  ====================================================

The whole ``signoff run signoff/dapcdc_core.toml`` takes about 35 s of CPU
time on this machine, most of it in the droop bench and 9 s in DRC.

The extracted netlist holds each MIM unit as a cap_cmim device with its drawn
width and length, so the model gives it 1.5 fF/um2 and 40 aF/um of edge
(C_int 20.02 pF, Chold_n 10.01 pF, Chold_p 6.00 pF, C_c 1.50 pF at typical).
Magic adds no second copy of the MIM to the plates. What it does add on the
sensitive nets is listed below (``signoff extract`` before the DAC reference change, all coupling to other
nets, in fF).

=========  ======  ===============================================================
Net        Total   Largest parts
=========  ======  ===============================================================
gn         29.0    AVSS 22.6, SENSE 2.2, gp 1.9, rp 0.8, rn 0.5, pd_b 0.2
gp         20.8    AVSS 9.7, AVDD 6.6, gn 1.9, rp 0.9, SENSE 0.8, pd_b 0.7
SENSE      54.7    VINT 26.8, AVSS 19.6, pgate 3.4, gn 2.2, AVDD 1.6, gp 0.8
VINT       274.9   AVSS 150.6, SENSE 26.8, AVDD 19.4, SMP 13.6, rtop 12.7, DAC gate 7.5
=========  ======  ===============================================================

The extracted droop is lower than the schematic's mostly because gn drifts
less over the sink's hold: 133 uV against 190 uV in scratch runs of the same
two decks with gn and rn saved. rn floats up by 0.7 V during the hold and
lifts gn through the 0.54 fF between their wires (about 40 uV), so part of the
difference is that coupling and not a better hold.

None of gn, gp and SENSE couples to PHI1, PHI2 or SMP by more than 0.05 fF.
IOUT, which the level above joins to SENSE, sees 0.15 fF from PHI1, 0.12 fF
from phi1b and 0.23 fF from phi2b, a charge that is the same at every edge.
gn and gp see SENSE through the edges of the neighbouring TopMetal1 plates.
VINT's bottom plate lies over the DAC and SMP wiring, which move only while
the integrator is in reset. The rppd model adds 70 Ohm at each stripe's heads,
so the extracted sink and source units are about 0.2% above the schematic's
one-piece resistors, replica and main alike.

Failures met while drawing
--------------------------

Separate pmos PCells in a row, 0.5 um apart, each drew their own pSD, which
left 0.14 um gaps against pSD.b (0.31 um). Each pmos row now gets one pSD and
one n-well over all of its devices.

rppd stripes at a pitch of 0.9 um left 0.04 um notches in pSD and EXTBlock
(pSD.b, EXT.b). At 0.86 um, the stripe width plus twice Rppd.b, they abut.

Two via stacks shorted nets that LVS then reported as merged ports. A rail's
stack up to Chold_n had its Metal3 pad on gp's riser (gp shorted to AVSS),
and the AVDD feed of the PHI1 inverter had its pad on PHI1's riser. Both
stacks moved, and the same kind of check (``signoff extract``) found no
other.

Later changes
-------------

The DAC reference's switch and park devices (XMref_sw, XMref_off) were taken
out of the schematic and the layout when the reference was kept on while
holding (isrc-reference-recovery.rst), so the DAC's gate line is now IB_ISRC.
The wire-load estimates of dapcdc_isrc and dapcdc_integrator, ideal
capacitors that LVS refused, are gone, since the extraction gives the real
wiring. The droop row of this configuration stands in signoff/pending with a
'tool:' reason, because signoff counts a row as met on the schematic while the
dapcdc_bias that feeds the core has no layout, and the specification draws only
the core; its item droop/schematic holds the extracted core to the limit.
