dapcdc_isrc: first sizing failures
==================================

The first cut of dapcdc_isrc went through five fixes before its droop and trim
benches passed. Each is listed here with the run that showed it. The scratch
runs were plain ngspice decks outside the tree, on the schematic, with an ideal
1 uA reference and SENSE held at 0.45 V.

Hold switch too resistive
-------------------------

With 0.3 um hold switches the sink's hold node settled with a time constant of
about 2.2 us at the slow corner, against the 1 us allowed. The NMOS switch
passes gn (about 0.48 V) with only 0.6 V of gate drive at 1.08 V and -20 C, so
its on-resistance was several times the replica's 1/g_m + R_S/4. Both hold
switches are now 2 um wide. The resample scratch run (slow corner, 100 us of
hold, then SMP high) now decays with about 0.5 us on gn and 0.6 us on gp.
Their charge injection is about 1 fC, the same in every sample.

NMOS trim DAC and NMOS copy
---------------------------

We tried moving the trim DAC into NMOS so that a PMOS copy could feed the sink
replica. The kit's sg13_lv_nmos runs at V_GS of 0.1 to 0.3 V at these currents,
and its output conductance made the DAC 16% high at tt and 27% high at the fast
corner (scratch op runs, DAC output at 0.45 V, diode at 0.1 to 0.22 V), which
is more than the trim range. The DAC stayed in PMOS. The NMOS copy of the sink
replica, which sinks the source replica's current, has the same weakness. Its
drain sits on the source replica's gate, 0.3 V at the slow corner and 0.7 V at
the fast one, while the replica's drain sits on its own gate. With L = 2 um the
copy was 7% high at the fast corner. L = 4 um and W/L = 0.5 bring it to about
+6% there (85 C) and -2% at the slow corner. The trim bench absorbs this (see
below), but it is the largest term in the fast corner's trimmed error.

Finger width
------------

A main sink drawn as one 4 um finger against a replica of 2 um fingers ran 7 to
9% above the replica at every corner (scratch op runs), from the narrow-width
threshold shift. Every matched pair now uses the same finger width (main sink
w=2u l=4u, replica and copy w=8u ng=4 l=4u).

Source steering switch
----------------------

A lone 0.3 um NMOS between the source's drain and SENSE dropped 0.2 V at the
slow corner, so the source left saturation. The SENSE switch of the source is
now a 1 um transmission gate, and both dump switches are 1 um NMOS.

Figures after the fixes
-----------------------

All from the schematic, through `signoff sim` of benches/droop.sp and
python/dapcdc/trim.py, with the ideal 1 uA reference and the first trim DAC
(2% steps). The trim bench now takes IB_ISRC from dapcdc_bias and the DAC
steps 3% (isrc-trim-range.rst), so the README's trim figures differ.

=========================================  ========  ======  ======
Figure (bench)                             tt        slow    fast
=========================================  ========  ======  ======
droop_pct (droop)                          0.022     0.0069  0.078
error_pct, 27 C (trim)                     0.92      0.85    2.99
error_pct, worst of 10 samples (trim)      2.33      1.69    4.35
untrimmed_pct, code 8 (trim)               -0.92     -4.47   5.66
temp_spread_pct, -20 to 85 C (trim)        1.18      1.69    0.72
=========================================  ========  ======  ======

The fast corner carries the largest trimmed error because the copy's output
conductance makes the source about 4% stronger than the sink there, and one
code serves both.
