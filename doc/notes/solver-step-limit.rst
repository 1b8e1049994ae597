Solver stall at the slow corner
===============================

The accuracy deck stopped with "timestep too small" at the slow corner (ss,
1.08 V, -20 C), each time at the first comparator decision of the offset
phase, 21.76 us into the run, once the comparator was auto-zeroed. ngspice
names DRX as the troubled node, but a scratch copy of the run with 1 pF in
place of DRX's 10 pF, or with buf_2 in place of buf_8, stopped at the same
instant. Tighter abstol, chgtol and gmin, itl4=50 and 100, KLU and a stronger
or slower comparator output stage all stopped within 3 us of it. The run went
through when the time step was limited to 1 ns (220 s for one conversion,
Cx = 0.5 pF, schematic), so the solver was stepping over the decision with
steps of several nanoseconds. benches/conversion.sp, which the accuracy and
inl benches run, now limits the step to 1 ns.
