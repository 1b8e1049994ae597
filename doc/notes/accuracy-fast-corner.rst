Accuracy at the fast corner
===========================

The accuracy row (M C_ref within 20 fF of C_x for 0.5, 1.0 and 1.5 pF, N = 4)
was met at tt from the first whole-loop run, and missed at the fast corner
(ff, 1.32 V, 85 C, res and cap bcs). Each attempt below was run through
`signoff sim signoff/dapcdc.toml accuracy --corner fast`, on the schematic.
The bench was then a deck of three conversions, benches/accuracy.sp, which is
now benches/conversion.sp run once a Cx by python/dapcdc/accuracy.py.

Attempt 1: the first converter, with an open-loop comparator. Error 378 fF at
0.5 pF, with six extra phi1 edges, all at the start of the offset phases. The
comparator tripped 54 mV below V_X, and the first drive step of the offset
phase (94 mV) did not carry VINT below the trip point within the blanking.
The comparator was given an auto-zeroed input (comparator-trip-point.rst).

Attempt 2: auto-zeroed comparator. No extra or missing edge, but errors of
39, 66 and 61 fF. The half periods showed the cause. The source's half
periods gave M = 0.502 at 1 pF, while the sink's gave 0.57, and the sink's
half periods in the reference phase grew by 0.4% a period. In the reference
phase the step of 1.32 V times 3 pF on 12.6 pF (14 pF at cap bcs) is 0.31 V,
and V_X is only 0.34 V, so VINT reached 0.03 V. The inverter's NMOS then left
saturation, the loop gain of 12 to 17 collapsed, and SENSE moved with VINT,
which shifts charge between SENSE's 17 pF and C_int from period to period.

Attempt 3: C_int raised from 14 to 20 pF and C_off lowered from 1 to 0.5 pF,
so that the largest step is 0.18 V and VINT stays above 0.17 V. A scratch run
of the same deck at Cx = 1 pF (schematic, fast) gave stable half periods and
M = 0.508, an error of about 17 fF, against 66 fF before.
