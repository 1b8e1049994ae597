Design review
=============

The plan was reviewed before any circuit existed, by reviewers who had only the
specification and the plan and worked concrete cases by hand (R1 to R9). A
second reading of the plan added two cases (S1, S2). After the first cut
landed, its netlists, benches and results were read as at a design review
(C1 to C10), and the changed plan for the drawn core and the model was read
again (D1 to D4). Each finding is kept here with the run or test that covers
it. An open item is on the pending list, signoff/pending. D1, D3 and C9 concern
the model and the sequencer, which are not built yet, and are on that list.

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
     - Replicas four times the main device with a quarter of its R_S, on only while sampling. Each phase resamples for 3 us. The DAC reference now stays on while holding, because its recovery left 0.07% after a 27 us hold (isrc-reference-recovery.rst).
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
     - margins at every corner (see C6), stability prints vx_v
   * - R5
     - The droop budget ignored the gate tunnelling of the held devices.
     - serious
     - The sourcing device has L = 1 um. No park device sits on a hold node (isrc-park-leakage.rst).
     - droop at the fast corner on the extracted core, in both configurations; make droop-leakage prints the leakage by device (schematic)
   * - R6
     - The inl bench as one process runs too long for CI.
     - moderate
     - Superseded by C7: each conversion bench is one single-thread ngspice run.
     - README (CPU time of CI and of one conversion)
   * - R7
     - A kit inverter after the comparator sits at mid-rail in reset and draws crowbar current.
     - moderate
     - The second stage is current-limited to 0.5 uA, and its output is forced low in reset.
     - supply_current (convert at tt)
   * - R8
     - The noise budget missed the sampled reference and the reset sample.
     - moderate
     - Both are in the budget. The sampled reference is settled by C5. The model must draw both.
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
     - convert starts 1 us after READY. A run after a long idle wait is not built (open, idle_start).
   * - S2
     - Reference noise frozen at each resample is not averaged by N.
     - serious
     - Settled by C5 and D2.
     - resolution (open, the model is not built)
   * - C1
     - droop, stability and trim fed the current sources or the integrator from ideal currents and held SENSE at an ideal 0.45 V, so the figures missed the reference's spread and the real V_X of each corner.
     - serious
     - Every bench takes its bias from dapcdc_bias, and holds dapcdc_core with its own integrator in reset on SENSE. The held current is read by a 0 V source between IOUT and SENSE, which dapcdc_core keeps apart for that reason (the level above joins them).
     - droop, trim, stability, margins and startup at their corners
   * - C2
     - dapcdc_isrc had no power-down, and pd_current was read 200 us after PD while the held gates still discharged.
     - serious
     - PD input: the main sources' series switches open, and the replica nodes are parked, so the held gates follow through the hold switches (isrc-power-down.rst). pd_current is read 20 us after PD rises.
     - pd at fast; wake at every corner
   * - C3
     - The comparator's auto-zeroed node drifted about a hundred times faster than planned at the fast corner, through the off auto-zero switch, and accuracy there was 16.7 fF against 20 fF.
     - serious
     - The auto-zero switch is a PMOS tee whose far end is held at AVSS, so the open switch sees no voltage across it, and the input NMOS is short, which raises the stored level for the PMOS to pass (comparator-leakage.rst). The second stage got its own bias line after the two stages chattered near the trip point (comparator-chatter.rst), and its first output inverter long devices (bench-solver-cost.rst).
     - accuracy and convert at every corner; the comparator bench prints trip_drift_mv
   * - C10
     - The same drift would move the trip point by about 0.8 V over a reference phase at N = 64, which no bench ran.
     - serious
     - A comparator bench prints the trip point's drift over 1.5 ms at every corner. One conversion at N = 64 at fast is a make target (make long-conversion), run once and recorded.
     - comparator bench in CI; the recorded N = 64 run (doc/notes/long-conversion.rst)
   * - C4
     - The source ran about 4% above the sink at fast because the NMOS copy's drain sat on the source replica's gate, so the trimmed current was 3.75% from 1 uA.
     - moderate
     - The copy has a cascode whose gate is one V_GS above rn, so its drain sits at the replica's level (isrc-copy-cascode.rst). Under mismatch the worst of 10 samples is 2.86% at slow and 2.87% at fast (make mismatch, extracted core, DAC in 1.5 um fingers), so the 3.5% aim is met at both; with the earlier 0.5 um DAC fingers slow read 4.55%.
     - trim at every corner; make mismatch (10 samples at slow and fast, doc/notes/mismatch.rst)
   * - C5, D2
     - The reference noise frozen at each resample decides the hold capacitors. From .noise in the sampling state at the slow corner (schematic, benches/isrc_noise.sp), one draw a phase at N = 64 gives 1.9 fF at Cx = 1 pF and 3.5 fF at 2 pF. Most of it comes from the reference and the DAC's own diode, much of it flicker noise between 1 and 100 kHz.
     - serious
     - Hold capacitance and degeneration cannot reach 1 fF within the area and the wake-up, and a filtered DAC gate line needs megohms that leak. The sequence is changed instead: each phase at N = 8 or more is split into sub-phases of four periods, interleaved offset, reference and sensor, each with a fresh sample. With the same spectrum that gives 0.29 fF at 1 pF and 1.0 fF at 2 pF at N = 64 (at the 1 fF line, not under it; parts of two periods give 0.52 fF), for a conversion 10% longer. The hold capacitors stay as drawn. The sub-phases are part of the sequencer's completion, and the model must draw one error a sub-phase (reference_noise stays open).
     - make reference-noise (recorded in doc/notes/reference-noise.rst); resolution, open
   * - C6
     - No bench showed the sources' compliance (R4).
     - moderate
     - benches/margins.sp prints each main source's current change for IOUT 50 mV either side of V_X.
     - margins at every corner (README)
   * - C7
     - One conversion cost 281 to 1,400 s of CPU, and CI ran 34 of them, 20 ngspice processes at once on 8 cores.
     - moderate
     - A bench control ends each run on the loop's own N-th period, so no window is sized for the slow corner; the inl bench shares one offset and one reference phase among its six values; the accuracy bench runs a whole conversion a value, because a shared phase sees another sensor load (up to 7.5 fF of gain error); no 1 ns step limit; the sequencer's clock in the event domain; the trim DAC in 1.5 um fingers (46 extracted devices, not 142); trap integration in the conversion decks (gear on a retry) and the convert bench (bench-solver-cost.rst). Not met: CI takes 7,042 s of CPU, 6.36 times one run of the landed deck timed beside it (1,107 s), against five times, and 117 CPU-minutes against about 100 (pending, ci_cpu). trtol = 7 with trap stopped three of seven decks, so it was not kept.
     - README (CPU time of one conversion and of CI, as a ratio)
   * - C8
     - The replica and copy resistors were m=4 instances, which share one mismatch draw.
     - minor
     - Four instances each, as drawn.
     - trim_mismatch; make mismatch (doc/notes/mismatch.rst)
   * - D4
     - The extracted core is flat, so benches that held the isrc or the integrator, or reached a net by hierarchy, would run the schematic or stop.
     - moderate
     - dapcdc_core is a listed leaf with its layout in signoff/dapcdc.toml, and every bench holds it. gn, gp, sn, sp and pgate are labelled in the layout. The droop deck's device probes moved to a schematic-only diagnostic (make droop-leakage).
     - each bench's cells.spice holds the extracted core; dapcdc_core configuration (DRC, LVS, droop)
