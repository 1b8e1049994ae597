Power-down parking on the hold nodes
====================================

The first power-down path of dapcdc_isrc parked the held gates directly: an
NMOS (0.3u/0.13u) from gn to AVSS and a PMOS of the same size from gp to AVDD,
both off while awake. benches/droop.sp at the fast corner (schematic) then
gave 2.5% droop on the sink and 7.5% on the source, against 0.5%. A probe of
the two devices read 0.26 nA and 1.0 nA of off-state leakage into the hold
nodes at 85 C, which is ten to thirty times the whole leakage budget.

The park devices now sit on the replica nodes rn and rp. The sequencer keeps
the hold switches closed in power-down, so gn follows rn to AVSS and gp
follows rp to within an NMOS threshold of AVDD, while no park device touches a
hold node during a hold. The same bench gives 0.19% on the sink and 0.03% on
the source. The main sources' series switches (XMsink_sw and XMsrc_sw) open in
power-down, so no current flows whatever the held gates do.
