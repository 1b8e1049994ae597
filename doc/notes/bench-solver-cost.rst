CPU time of the conversion benches
==================================

One conversion of the first cut's deck (offset, reference and sensor phases at
N = 4 after a 20 us wake, a 1 ns step limit) took 930 s of CPU at tt on this
machine, and CI ran 34 of them. The benches now run far fewer and cheaper
simulations. Each finding below was seen in scratch runs of the conversion
deck on the schematic unless it says otherwise.

Where the time went
-------------------

Every comparator decision makes the phase logic switch: about 25 nodes of kit
cells (the latch, the blanking XOR, the non-overlap NORs and delay cells, the
buffers) within 6 ns, and the solver follows them with 250 to 350 steps of 1 to
10 ps. That is most of the steps of a phase without a step limit, so the cost of
a conversion is set by the number of decisions, 10 a phase at N = 4. The ramps
between decisions cost little.

What a step costs is set by the devices that the solver evaluates at every
Newton iteration. In one conversion at tt (CI's accuracy deck at Cx = 1 pF,
extracted core, other blocks schematic, rerun with ``rusage all``) 452 of the 517 s of the transient went to loading the
matrix, for 108,283 iterations at 31,397 time points (9,341 rejected), and
about 600 time points fell within 300 ns of each phi1 edge. The extracted
core then held 226 of the 434 transistors, 142 of them the DAC's 0.5 um
fingers, which the extraction keeps as separate devices. With 1.5 um fingers
(46 devices, isrc-trim-range.rst) the same deck took 315 s of CPU against 465
to 515 s for the old core run beside it, with the same number of time points.
Three solver settings were tried on the same deck with the old extracted core
(one run each, side by side): chgtol = 1e-13 halved the time but broke the loop (two
periods in a phase of four); abstol = 1e-12 appended to the option line left
the iteration count as it was; trtol = 7 took 19% fewer iterations and moved M
by 0.008 fF, but in a whole CI run it had stopped the accuracy decks at tt and
slow (below). The trapezoidal rule, with the new extracted core, took 23% fewer
iterations than gear at tt (83,577 against 108,480; 226 s against 315 s of
CPU) and moved M by 0.021 fF at tt, 0.010 fF at slow and 0.018 fF at fast
(Cx = 1 pF), so the conversion decks now integrate with it and fall back to
gear on a retry. It had aborted on DRX in the first cut with reltol = 1e-4
(phase-latch-solver.rst); with reltol = 1e-5 it ran clean at all three
corners. The convert bench took it too: the same counts at tt, slow and fast
(signoff sim, the three corners side by side, 300 to 320 s of CPU each), and
CI's CPU time fell from 7,440 s to 6,513 s. trtol = 7 on top of trap stopped
with "timestep too small" in three of the seven decks started (fast 1 pF,
slow 0.5 pF, inl at 1.32 V; accuracy and inl through signoff sim, extracted
core), and each stop costs a retry, so trtol stays at
3. The other benches keep gear.

The 1 ns step limit of the first cut was there because the run stopped with
"timestep too small" at the slow corner. The stop is at the comparator's first
output inverter: o2 rises at 0.1 V/ns from its 0.5 uA load into a
minimum-length kit inverter, and the solver stops there at -20 C whatever the
option (gmin, itl4, trtol, bypass and maxord were tried). An inverter of
0.5 um devices passes the same point, and with it the limit is not needed.
Against a run with the 1 ns limit, a run without it (trtol 3) moved M by 0.03
to 0.05 fF at 0.5, 1.0 and 1.5 pF (tt). A bench clock that kept running during
the loop's runs put a solver breakpoint at each of its edges, and with trtol 7
the offset phase's periods then alternated by 0.3 us (24 fF at tt). The bench
clock now stops while the loop runs, and trtol 7 then agrees with trtol 3
within 0.02 fF at tt, slow and fast (one conversion at 1 pF each), for a fifth
less CPU time. In a whole CI run at trtol 7, though, the accuracy decks at tt
and slow did not finish, so trtol stays at 3. A run that still stops with
"timestep too small" is run once more with trtol 1 and a 10 ns step limit, and
its log says so (python/dapcdc/runs.py). reltol = 1e-4 and 3e-5 stopped the run
at the slow corner, so reltol stays at 1e-5.

XSPICE code models make ngspice lower trtol to 1, which more than doubled the
steps; the option xtrtol sets it back (to 3 here). A transient whose step is not given
takes TSTEP as its largest step, so "tran 5n 60u" had been limited to 5 ns.

The 32 MHz clock of the sequencer was an analog pulse source, and its edges
cost about 2,000 steps a microsecond. It now comes from a d_osc model in the
event domain and feeds the co-simulated sequencer alone. Four microseconds of
wake then took 13 s of CPU instead of 76 s, and the whole wake bench at tt 37 s
instead of 1,167 s.

Co-simulation traps
-------------------

d_cosim cannot take back a step of the Verilog. When the solver rejects a step
after the co-simulation has run to its end, the run stops with a time reversal
in the Icarus shim. A delay in the Verilog (always #100) does this at once. A
co-simulator whose output changes within a long step does it too, because the
step is then cut to a point that the retried step may not reach. The outputs
of the sequencer and of the bench control therefore carry a delay (20 ns and
100 ns), and the time step is limited to the same value, so an output change
never cuts a step. Icarus also stopped on an assertion in of_JOIN_DETACH when a
task used fork, join_any and disable fork, so the bench control waits on its
clock instead.

What the benches do now
-----------------------

The inl bench is one ngspice run, and so is the accuracy bench, whose three
conversions follow one wake-up (below). A bench control in
co-simulation (tb/dapcdc_bench_ctl.sv) wakes the macro and runs the phases,
and ends each run on the loop's own N-th period, so no window is sized for the
slowest corner. The sensor's value changes in a reset. The inl bench runs one
offset and one reference phase and then one sensor phase for each of its six
values (0.2 to 2.0 pF, 0.36 pF apart; eleven values cost five more phases at
each supply end, which CI cannot carry). The accuracy bench runs a whole
conversion for each of its three
values, because a shared offset and reference phase sees the first value's
sensor on SENSE, and the loop's term 2 (C_in + C_int) / g_m then differs
between the shared phases and each sensor phase. That put about 3.5 fF at
1.0 pF and 7.5 fF at 1.5 pF on M C_ref (tt), in proportion to each value's
distance from the first: a gain error, which the inl bench's best-fit line removes. The
convert and wake benches keep the sequencer and stop at DONE. The CPU time of
one conversion and of the whole of CI is in the README. The final CI run (commit abb7629) took
7,042 s of CPU, 6.36 times one run of the first cut's deck timed beside it
(1,107 s), against an aim of five times: the accuracy bench's nine whole
conversions, the inl bench's two decks of eight phases and the convert bench's
three conversions are about nine tenths of it. What is left to try is fewer
steps at each decision. A window of 200 ns around one decision at tt (trap,
every node saved) held 264 steps under 50 ps; the node that moved most in
each was spread over the phase logic (the latch's input and inner nodes, the
comparator's output, the capsel's drive, the kit buffers' inner gates), 20
steps at most on any one node, so no single edge sets the cost.

Every block drawn
-----------------

With the bias, comparator, phase logic and capsel drawn, each conversion
simulates their extracted netlists, and each adds devices and wiring. The
extraction writes every finger of a multi-finger device as a device of its
own: the capsel's two sg13g2_buf_8 pin drivers are 8 devices in the kit's
netlist and 44 extracted, and the bias's pair of nine 2-finger units becomes
18 devices and 4 dummies. The five extracted blocks hold 426 transistors,
where their schematics, kit cells included, hold 230 device instances with
several fingers each.

One conversion at tt, Cx = 1 pF (the single record, ``signoff sim`` on
scratch copies of records/dapcdc_records.toml, tree of commit 7522fe3, four
runs side by side on an idle machine of 8 cores), CPU time:

=========================================  =========  ========
Drawn (extracted)                          CPU (s)    Against
                                                      the core
=========================================  =========  ========
the core only, other blocks schematic      336        1.00
the core and dapcdc_capsel                 367        1.09
the core and dapcdc_bias                   369        1.10
every analog block                         419        1.25
=========================================  =========  ========

M moved by at most 0.02 fF between them (0.167 to 0.187 fF). The phase
logic's extraction is not what costs: over the first 50 us of the same deck
(wake-up, offset and most of the reference phase), the phase block drawn took
45,359 Newton iterations at 12,132 time points, and as a schematic 47,194 at
12,921, for 273 s and 284 s of CPU side by side. Nine tenths of the time is
spent loading the matrix, that is in evaluating the devices, so the time
follows the device count as much as the number of steps. Replacing the two
sg13g2_dlygate4sd1_1 of the non-overlap generator by sg13g2_buf_1 (a leaner
phase block) saved 2.3% of the iterations over the same 50 us, and
``.option bypass=1`` saved none, so neither was kept.

The accuracy bench now runs its three conversions in one deck, after one
wake-up, each with its own sensor value on SENSE in all three phases, as the
bench control's unshared mode already ran them. That saves two wake-ups and
two model loads a corner. Side by side at tt, the accuracy bench took 1,271 s
of CPU on commit 581cd97 (every block drawn, one deck) and 945 s on commit
a34672a (the core drawn, three decks), so the extraction still costs the
bench about a third more than before.

The comparator bench integrates with trap and a 5 us step limit: at tt its
drift run took 179 s of CPU against 225 s with gear and a 1 us limit, side by
side, with the residue 1.229 against 1.225 mV and the drift -0.23 against
-0.20 mV. Its residue runs (10 samples at each corner) take about 34 s each,
12 s of it the model load.
