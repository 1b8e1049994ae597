Phase latch flipped inside the blanking
=======================================

The first whole-loop runs at tt (accuracy deck, Cx = 1 pF, schematic, with
method=gear and reltol=1e-4) showed pairs of phi1 rises about 70 ns apart in
the reference and sensor phases. The probes showed the phase latch
(sg13g2_dlhq_1) losing its state while its gate was low, in one time step of
about 0.1 ns after a step of 1.3 ns. The latch is static, so this was the
solver, not the circuit. A 10 ns limit on the time step made it worse, and
trapezoidal integration aborted with a time step too small on DRX.

With reltol=1e-5 and gear the same deck ran clean: no extra or missing edge in
the three phases, at about 1.5 times the CPU time. The [spice] options of the
configuration now carry reltol=1e-5, and every transient bench counts the phi1
edges of each phase, so a return of the fault shows as edges_extra.
