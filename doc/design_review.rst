Design review
=============

The plan was reviewed before any circuit existed, by reviewers who had only the
specification and the plan and worked concrete cases by hand (R1 to R9). A
second reading of the plan added two cases (S1, S2). After the first cut
landed, its netlists, benches and results were read as at a design review
(C1 to C10), and the changed plan for the drawn core and the model was read
again (D1 to D4). Once every row was met with the core drawn, the landed
design was read again, with probe conversions on copies of CI's decks (E1 to
E7). Each finding is kept here with the run or test that covers it. An open
item is on the pending list, signoff/pending.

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
     - Both are in the budget. The sampled reference is settled by C5. The model draws both, each from .noise of the blocks at the corner: one current error a part (common and per side) and one error of the loop term a reset release.
     - resolution at slow (model, 1.61 fF at 2 pF, signoff sim on 4bcb886)
   * - R9
     - A chattering loop or a lost edge reads as a valid count.
     - moderate
     - dapcdc_seq raises ERR with zero counts when a part times out (2^14 clocks) or ends faster than the shortest real period (C9).
     - logic bench: a stuck and a chattering loop
   * - S1
     - A START after a long idle wait converts with hold capacitors that leaked for milliseconds, and the 3 us resample is too short to recover.
     - serious
     - dapcdc_seq keeps the hold switches closed and the replicas on while idle and in power-down, so the held gates are refreshed until a phase starts.
     - logic bench: the hold switches and the reset are checked at every idle clock, and a conversion after 20,000 idle clocks must give the first conversion's counts
   * - S2
     - Reference noise frozen at each resample is not averaged by N.
     - serious
     - Settled by C5 and D2.
     - resolution at slow (model)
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
     - Hold capacitance and degeneration cannot reach 1 fF within the area and the wake-up, and a filtered DAC gate line needs megohms that leak. The sequence is changed instead: each phase at N = 8 or more is split into parts of four periods, interleaved offset, reference and sensor, each with a fresh sample. With the same spectrum that gives 0.29 fF at 1 pF and 1.0 fF at 2 pF at N = 64 (at the 1 fF line, not under it; parts of two periods give 0.52 fF), for a conversion 10% longer. The hold capacitors stay as drawn. dapcdc_seq runs the parts, and the model draws one error a part. The parts' quantization is coherent with the noise off (model-linearity.rst).
     - make reference-noise (recorded in doc/notes/reference-noise.rst); resolution at slow, from the model with its noise at 1 and 2 pF (1.41 and 1.61 fF, signoff sim on 4bcb886); logic bench at N = 2 to 256; make parts (N = 8 on transistors through the sequencer, the model's counts)
   * - C6
     - No bench showed the sources' compliance (R4).
     - moderate
     - benches/margins.sp prints each main source's current change for IOUT 50 mV either side of V_X.
     - margins at every corner (README)
   * - C7
     - One conversion cost 281 to 1,400 s of CPU, and CI ran 34 of them, 20 ngspice processes at once on 8 cores.
     - moderate
     - A bench control ends each run on the loop's own N-th period, so no window is sized for the slow corner; the inl bench shares one offset and one reference phase among its six values; the accuracy bench runs a whole conversion a value, because a shared phase sees another sensor load (up to 7.5 fF of gain error); no 1 ns step limit; the sequencer's clock in the event domain; the trim DAC in 1.5 um fingers (46 extracted devices, not 142); trap integration in the conversion decks (gear on a retry) and the convert bench (bench-solver-cost.rst). Not met: CI took 7,042 s of CPU, 6.36 times one run of the landed deck timed beside it (1,107 s), before the model, flow and sensor-case benches, and takes 7,966 s (133 CPU-minutes, 8.22 times a reference run of 969 s) with them, against five times and about 100 CPU-minutes (pending, ci_cpu). trtol = 7 with trap stopped three of seven decks, so it was not kept. With every block drawn, the comparator's residue under mismatch and three slow-corner decks rerun after a stall on drx, CI took 17,080 s, 13.1 times a reference run of 1,300 s beside it (CI on 60b9646), further from the aim; the accuracy bench's three conversions now share one wake-up, and a leaner phase block was tried and saved 2.3% of the iterations (bench-solver-cost.rst).
     - README (CPU time of one conversion and of CI, as a ratio)
   * - C8
     - The replica and copy resistors were m=4 instances, which share one mismatch draw.
     - minor
     - Four instances each, as drawn.
     - trim_mismatch; make mismatch (doc/notes/mismatch.rst)
   * - C9
     - The short-phase floor of 32 N clocks sat close to a working converter's offset phase at fast and 85 C with a high trim code.
     - moderate
     - The floor is derived in dapcdc_seq from the lowest supply, C_off, C_ref and C_int at their low ends, the largest current (code 15 at fast and 85 C, plus 5%) and the largest g_m: 28 clocks a period. A first derivation from the drive term alone (18 clocks) let a loop chattering at the blanking time pass (sequencer-short-floor.rst). START passes a two-flop synchroniser.
     - logic bench: a conversion at the derived extreme (32 clocks a period) without ERR, a chattering loop (16 clocks a period) with ERR
   * - D1
     - The planned model left out the integrator term and counted the loop delay once, about half the half period at fast.
     - serious
     - model/dapcdc_pm.sv uses AVDD C_sel / I + 2 (C_in + C_int) / g_m + 2 t_d, with every parameter from block simulations at the corner, one frozen current error a part and one frozen loop-term error a reset release. Its first version missed by 2.8 to 3.5% because a part's first half period carries half the loop term; the model now has that term (model-first-period.rst).
     - model_agreement at every corner (0.274% tt, 0.095% slow, 0.39% fast; model against extracted core, model bench in CI on 071a44d)
   * - D3
     - The model's transistor side, extraction, DRC, LVS and the flow would take CI past its time.
     - moderate
     - The model bench's transistor side is one offset and one reference phase at N = 4 after the wake-up, not a whole conversion: 245 to 455 s of CPU a corner for the whole bench. The flow runs on two cores (about 420 s). CI's CPU time is still over its aim (C7).
     - README (CPU time of CI and of each new bench)
   * - D4
     - The extracted core is flat, so benches that held the isrc or the integrator, or reached a net by hierarchy, would run the schematic or stop.
     - moderate
     - dapcdc_core is a listed leaf with its layout in signoff/dapcdc.toml, and every bench holds it. gn, gp, sn, sp and pgate are labelled in the layout. The droop deck's device probes moved to a schematic-only diagnostic (make droop-leakage).
     - each bench's cells.spice holds the extracted core; dapcdc_core configuration (DRC, LVS, droop)
   * - E1
     - The first period after each reset was short wherever the comparator's auto-zero settles downward slowly. A part ended with the drive high and RST rising on RUN's falling clock, so the drive fell into a closing auto-zero and cin was left high through the PMOS of its tee. One conversion at 1 pF, N = 4, extracted core: 11.9 fF at fs 27 C, 20.8 fF at fs 1.08 V -20 C, 33.6 fF at fs 1.2 V -20 C, 50.1 fF at fs 1.32 V -20 C, and 32.9 fF at slow with 3 sigma offsets on XMn1 and XMaz1.
     - serious
     - Each part ends in two steps: RUN, the selects and so the drive fall at the part's last phi1 rise, and RST and SMP rise exactly 32 clocks later, timed by dapcdc_seq's settle state; DONE rises when the last settle ends. The bench control of the conversion decks ends its runs the same way. The crossed-corner and comparator-leakage notes are corrected (part-end-before-reset.rst). At fs and sf, -20 and 85 C, 1.08 and 1.32 V the conversion at 1 pF is at most 0.25 fF off (make mixed on c38cad1, extracted core, other blocks schematics); under mismatch see the mismatch records.
     - every conversion bench prints each phase's first-period shortfall and its spread (accuracy, inl, convert, the model's transistor loop); comparator_residue under mismatch at every corner; logic bench (RST and SMP 32 clocks after RUN falls, SMP one clock before RST falls); make mixed and make mismatch (crossed-corners.rst, mismatch.rst)
   * - E2
     - The convert deck stopped when DONE passed 0.5 V and its measurement looked for DONE at half the supply, so a run at 1.15 V whose last DONE sample was 0.5097 V failed with valid counts.
     - moderate
     - One level, half of DVDD, which the deck both stops at and prints, and the measurement reads.
     - tests/test_posts.py (DONE just past the level is found; a record that ends below it fails; a log without the level fails)
   * - E3
     - The convert bench had no solver retry; its trap run with a 20 ns step stopped with "timestep too small" on drx at ff 1.08 V -20 C and at slow with comparator offsets.
     - moderate
     - convert is a command bench on the conversion decks' solver ladder: the deck's trap run, then gear with trtol 1 and a 10 ns step, then trap with a 10 ns step, the rung that finished in both cases.
     - tests/test_posts.py (the ladder ends on the rung that finishes, and fails when every rung stalls); convert at every corner
   * - E4
     - dapcdc_core's droop row stood pending as a tool fault, but signoff holds a row on the schematic while a listed block of its bench has no layout, and dapcdc_bias had none.
     - serious
     - dapcdc_bias is drawn (bias-layout.rst) and has its layout in both configurations, and the pending row is gone.
     - signoff run of signoff/dapcdc_core.toml (droop on the extracted core and bias)
   * - E5
     - The model has no drive-side parasitic. With 40 pF at each sensor terminal the transistors and the model differ by about 9 fF at N = 8, so the sensor cases through the model do not judge drive-side parasitics.
     - moderate
     - Open. The drive-side term comes with the switched-current drive mode, whose sensor cases run with 40 pF through the model and the transistors.
     - pending (drive_side_model)
   * - E6
     - benches/comparator.sp drove VINT from an ideal source held at V_X through the reset, so the reset disturbance of E1 could not appear there.
     - moderate
     - The bench feeds the comparator from the core's integrator and current sources, with C_off and C_ref on a drive buffer. A part ends with the drive high, the drive falls, and the reset follows 1 us later as in a conversion; cin - o1 is read at the next run edge. Its drift part re-centres VINT with the integrator's own reset line and steps VINT across the trip point for 1.5 ms while the comparator stays free.
     - comparator_residue (10 samples at tt, slow and fast) and comparator_drift (each corner)
   * - E7
     - Model crossing noise moved one crossing alone; a part kept only its last crossing's error, and resolution read 0.89 fF (CI on 60b9646).
     - moderate
     - A late crossing's overshoot starts the next half period.
     - model_crossing_carry; resolution at slow
