Design review
=============

The plan was reviewed before any circuit existed, by reviewers who had only the
specification and the plan and worked concrete cases by hand (R1 to R9). A
second reading of the plan added two cases (S1, S2). Each finding is kept here
with the run or test that covers it. An open item is on the pending list,
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - A drive step first pushes the integrator output back across the comparator threshold, so a plain comparator-driven phase chatters or loses half periods.
     - serious
     - dapcdc_phase blanks its latch for about 250 ns after every phase edge and after the run edge. Outside the blanking the latch follows the comparator. In reset both phases are low and the latch is set.
     - accuracy, inl and convert count the phi1 edges of every phase and print edges_extra and edges_missing (measurements tested in tests/test_measure.py)
   * - R2
     - The hold capacitors cannot settle through a degenerated diode replica within the wake-up time, so the three phases run at different currents.
     - serious
     - Replicas four times the main device with a quarter of its R_S, on only while sampling. Each phase resamples for 3 us.
     - wake at every corner (wake_time, wake_iref, wake_ihold), the slow corner with cap wcs
   * - R3
     - An NMOS-only inverter at 4 uA cannot reach 130 uS.
     - serious
     - Complementary inverter. The PMOS gate is coupled from SENSE and biased from the reference during reset.
     - stability prints gm_us beside phase_margin_deg at every corner
   * - R4
     - The sink's compliance margin at the fast corner is 16 mV with 150 kOhm.
     - moderate
     - Sink R_S is 70 kOhm. The integrator's NMOS is short, which keeps V_X above 0.30 V.
     - stability prints vx_v at every corner. The sources' own margins are not printed by a bench yet (open).
   * - R5
     - The droop budget ignored the gate tunnelling of the held devices.
     - serious
     - The sourcing device has L = 1 um, and the hold leakage is printed by source.
     - droop at the fast corner prints leak_gn_* and leak_gp_* (gate, switch, junction)
   * - R6
     - The inl bench as one process runs too long for CI.
     - moderate
     - inl is a command bench with one ngspice run a Cx, four at once. Faults aim at short rows.
     - README results table (CPU time of one conversion, CI wall time)
   * - R7
     - A kit inverter after the comparator sits at mid-rail in reset and draws crowbar current.
     - moderate
     - The second stage is current-limited to 0.5 uA, and its output is forced low in reset.
     - supply_current (convert at tt)
   * - R8
     - The noise budget missed the sampled reference and the reset sample.
     - moderate
     - Both are in the budget, and the model must draw them.
     - resolution (open, the model is not built)
   * - R9
     - A chattering loop or a lost edge reads as a valid count.
     - moderate
     - dapcdc_seq raises ERR when a phase ends in fewer than 32 N clocks or times out.
     - logic bench (open, not built)
   * - S1
     - A START after a long idle wait converts with hold capacitors that leaked for milliseconds, and the 3 us resample is too short to recover.
     - serious
     - dapcdc_seq keeps the hold switches closed and the replicas on while idle and in power-down, so the held gates are refreshed until a phase starts.
     - convert starts 1 us after READY. A run after a long idle wait is not built (open).
   * - S2
     - Reference noise frozen at each resample is not averaged by N and may exceed its 0.5 fF share (about 1.5 fF at 1 pF and 2.5 fF at 2 pF).
     - serious
     - Not fixed in the circuit yet. The model must draw this error once per phase and be judged at Cx = 2 pF.
     - resolution (open, the model is not built)
