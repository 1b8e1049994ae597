One conversion at N = 64, fast corner
=====================================

The first cut's comparator drifted fast enough at the fast corner to move its
trip point by about 0.8 V over a reference phase at N = 64 (design review C10),
and no bench ran a phase that long. After the comparator was mended (C3,
comparator-leakage.rst), ``make long-conversion`` ran one conversion at
Cx = 1 pF, N = 64, at the fast corner, outside CI (records/dapcdc_records.toml,
bench long, the deck benches/conversion.sp under its bench control).

Run: the tree of commit 54556f1 (gear integration, the trim DAC in 0.5 um
fingers), extracted core, other blocks schematic, 2026-12-20.

==========================  ============  =========================
Figure                      Value         Note
==========================  ============  =========================
offset phase, 64 periods    109.876 us
reference phase             362.951 us
sensor phase                236.462 us
M                           0.500191
\|M C_ref - C_x\|           0.382 fF      limit 20 fF
phi1 edges extra, missing   0, 0          every phase
wall time                   7,285 s       beside CI and other runs
==========================  ============  =========================

The error is that of the N = 4 conversions at fast (0.44 fF on this corner in
CI's accuracy bench), so the loop holds over a reference phase of 363 us; the
comparator bench's trip point drift at fast is -9.3 mV over 1.5 ms (CI). The
run was not repeated after the DAC's fingers were widened and the decks moved
to trapezoidal integration (bench-solver-cost.rst), which moved M by 0.02 fF
at N = 4. N = 256 (about 1.5 ms a reference phase) was not run; the
comparator bench covers that length for the trip point alone.
