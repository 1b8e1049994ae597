# dapcdc

dapcdc is a period-modulation capacitance-to-digital macro for a low-power
microcontroller on IHP SG13G2 (sg13_lv devices, 1.08 to 1.32 V, -20 to 85 C).
It reads a MEMS pressure sensor of about 1 pF against an external 2 pF
reference, powers down between readings and wakes in a fixed 16 us.

A relaxation loop drives the selected capacitor between AVSS and AVDD. Each
drive step puts AVDD C_sel on the integrator's virtual ground (SENSE), and a
held 1 uA current removes it again, so every half period lasts about
AVDD C_sel / I. The sequencer counts N periods of three phases with the 32 MHz
clock: offset (C_off), reference (C_off + C_ref) and sensor (C_off + C_x). The
result is M = (T_x - T_0)/(T_ref - T_0) = C_x/C_ref, in which AVDD, the current,
the comparator delay and every constant per-edge charge cancel.

```
                 +------------------- dapcdc_analog (AVDD, AVSS) ---------------------+
 PD ------------>| dapcdc_bias ---ib_isrc--> +-- dapcdc_core (drawn) ---------------+ |
 TRIM[3:0] ----->|  PMOS beta multiplier     | dapcdc_isrc: sink and source, x4     | |
                 |  on rppd, start-up        | replicas, trim DAC, hold switches,   | |
                 |                           | cap_cmim hold caps, PD, steering     | |
                 |                           |        IOUT ---+                     | |
                 |                           | dapcdc_integrator: inverter, C_int,  | |
                 |                           | reset switches   SENSE ------------- |-|<-- SENSE
                 |                           +--------------------------------------+ |
 DRX  <----------| dapcdc_capsel <--- phi1 --- dapcdc_phase <-- cmp -- dapcdc_comparator
 DRREF <---------|  C_off, TG network,          latch, blanking        auto-zeroed,  |
                 |  drivers                     one-shot               <-- vint       |
                 +-----------------------------------+---------------------------------+
                      pd rst smp run selref selx     |  phi
                 +-----------------------------------v---------------------------------+
 CLK 32 MHz ---->| dapcdc_seq (SystemVerilog): wake timer, phases, counters            |--> READY DONE ERR
 RST_N, START -->|                                                                     |--> COUNT_OFF/REF/X[19:0]
 NSEL[2:0] ----->|                                                                     |
                 +---------------------------------------------------------------------+
```

The blocks are hand-written SPICE subcircuits in spice/, one a file. The core
(dapcdc_isrc and dapcdc_integrator) is drawn by layout/dapcdc_core.py from the
kit's PCells, and every bench that holds it simulates its extracted netlist.
The sequencer is rtl/dapcdc_seq.sv. Benches are ngspice decks in benches/, and
the measurements in python/dapcdc.

![dapcdc_core layout](doc/dapcdc_core_layout.png)

The design departs from the plan in a few places, each explained in a note in
doc/notes:

| Block | Plan | As built | Note |
|---|---|---|---|
| dapcdc_bias | NMOS beta multiplier | PMOS pair, self-cascode NMOS mirrors | bias-mirror.rst |
| dapcdc_isrc | sink R_S 115 kOhm, source 300 kOhm, trim 0.84 to 1.14 | 70 kOhm and 200 kOhm, trim -26% to +23% in 3.2% steps | isrc-first-sizing.rst, isrc-trim-range.rst |
| dapcdc_isrc | NMOS copy feeds the source replica | copy cascoded at the replica's level | isrc-copy-cascode.rst |
| dapcdc_isrc | DAC reference cut while holding | reference kept on | isrc-reference-recovery.rst |
| dapcdc_isrc | no power-down | PD opens the series switches, replica nodes parked | isrc-power-down.rst, isrc-park-leakage.rst |
| dapcdc_isrc | trim DAC of 0.5 um fingers | 1.5 um fingers, 46 devices instead of 142 in the extraction | isrc-trim-range.rst, bench-solver-cost.rst |
| dapcdc_core | one SENSE net | IOUT and SENSE joined at the level above | design review C1 |
| dapcdc_integrator | C_int 14 pF | C_int 20 pF, short NMOS for V_X | accuracy-fast-corner.rst, integrator-virtual-ground.rst |
| dapcdc_comparator | open-loop copy of the integrator inverter | auto-zeroed through a PMOS tee, short input pair, long first output inverter | comparator-trip-point.rst, comparator-leakage.rst, comparator-chatter.rst, bench-solver-cost.rst |
| dapcdc_capsel | C_off 1 pF | C_off 0.5 pF | accuracy-fast-corner.rst |
| dapcdc_seq | replicas off while idle | hold switches closed while idle and in power-down | design review S1 |
| dapcdc_seq | one sample a phase | parts of four periods, interleaved, for N of 8 or more (not built yet) | reference-noise.rst |

## Results

Every figure below comes from the final run of .ci/run (`make check`, then
`signoff run` on both configurations) on a clean clone of commit abb7629, on
2026-12-20. In every bench the core (dapcdc_isrc and dapcdc_integrator) is its
extracted layout, and the other blocks (bias, comparator, phase logic, capsel)
are schematics; signoff labels such a figure "on the schematic", since not
every block of the bench is drawn. The corners are tt (1.2 V, 27 C), slow (ss,
1.08 V, -20 C, res and cap wcs) and fast (ff, 1.32 V, 85 C, res and cap bcs).
Both configurations end in SIGNOFF OPEN: every failure is a row of
signoff/pending.

| Row | Limit | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| accuracy, worst \|M C_ref - C_x\| of 0.5, 1.0, 1.5 pF, N = 4 | at most 20 fF | 0.51 | 0.85 | 0.44 | accuracy |
| inl, 0.2 to 2.0 pF (six values), N = 4, tt at 1.08 / 1.32 V | at most 4 fF (stretch 2) | 0.091 / 0.086 | | | inl |
| function_tt and function, whole converter with dapcdc_seq, 1 pF, from the counts | at most 20 fF | 0.00 | 0.00 | 2.00 | convert |
| supply_current, analog, over a conversion | at most 16 uA | 14.12 | (9.97) | (21.32) | convert |
| wake_time, PD release to READY | at most 20 us | 16.02 | 16.02 | 16.02 | wake |
| wake_iref and wake_ihold, at READY against final | at most 1% | 0.00 | 0.00 | 0.00 | wake |
| droop, held current over 150 us | at most 0.5% | | | 0.135 | droop (both configurations) |
| trim, after trim at 27 C | at most 5% | 1.48 | 1.77 | 1.66 | trim |
| trim_mismatch, 10 samples at tt | at most 5% | 1.94 (worst) | | | trim |
| trim_untrimmed, code 8 at 27 C | reported | -1.48 | -14.27 | +12.87 | trim |
| trim_temperature, -20 to 85 C spread | reported | 35.6 | 36.0 | 35.1 | trim |
| integrator_stability, worst phase margin | at least 60 deg | 93.5 | 92.9 | 94.3 | stability |
| reference_startup, after a supply ramp | at most 20 us | 0.66 | 0.54 | 0.59 | startup |
| integrator_startup, from either rail | at most 10 us | 4.90 | 7.42 | 3.33 | startup |
| pd_current, 20 us after PD, stretch | at most 0.5 uA | | | 0.41 | pd |
| comparator_drift, trip point over 1.5 ms (project row) | reported | -0.34 mV | -0.01 mV | -9.27 mV | comparator |
| source_margins, current change for SENSE 50 mV off V_X (project row) | reported | 0.89% | 0.44% | 0.98% | margins |
| dapcdc_core: DRC, LVS, area | 0 errors, match | 0, match, 31,744 um2 | | | dapcdc_core.toml |
| resolution, model_agreement, logic and flow rows | | | | | not built (pending) |

The convert bench judges M from the sequencer's 32 MHz counts, which at N = 4
quantize it to one count in 622 (tt), 764 (slow) and 501 (fast), 3.2, 2.6
and 4.0 fF of C_x. Its 0.00 therefore means that the counts gave exactly 0.5
(311 of 622 at tt); the deck benches (accuracy, inl) read the periods from
the comparator edge times instead. The
accuracy bench's nine values are 0.34, 0.44, 0.51 fF (tt), 0.58, 0.72,
0.85 fF (slow) and 0.35, 0.44, 0.43 fF (fast) at 0.5, 1.0 and 1.5 pF. The
stability bench also prints g_m (173, 156 and 194 uS) and V_X (0.43, 0.50
and 0.36 V). The supply currents at slow and fast are printed, not judged.

Runs outside CI, each recorded in a note with its tree: mismatch (worst trim
2.86% at slow and 2.87% at fast over 10 samples, one conversion at 1 pF 0.41
to 0.46 fF over 3 samples at tt and fast; mismatch.rst), the crossed corners
(every row met, the fs conversion 11.9 fF; crossed-corners.rst), the
reference noise (reference-noise.rst) and one conversion at N = 64 at fast
(0.38 fF, no extra or missing edge; long-conversion.rst).

### CPU time

| Run | CPU time (user + system) | Wall time |
|---|---|---|
| .ci/run, the run above, 8 cores (`/usr/bin/time -v bash .ci/run`) | 7,042 s (117 CPU-minutes) | 20 min 24 s |
| the landed conversion deck (benches/conversion.sp of commit 1b29f4b) at tt, Cx = 1 pF, timed beside it | 1,107 s | 19 min 44 s |
| one conversion at N = 4 now (the accuracy deck at tt, 1 pF, with trap), timed beside one other ngspice run | 226 s | 3 min 46 s |

CI's CPU time is 6.36 times that of one run of the landed deck, against the
aim of at most five times, and 117 CPU-minutes against about 100: this is
open (signoff/pending, ci_cpu). The run before it, on commit cd8c310 with the
same benches, took 6,513 s beside a reference run of 1,039 s (6.27 times), so
the host moves these figures by several percent. On a 2-core host of this
speed CI would take about an hour. The accuracy, inl and convert benches take about nine tenths
of it; their cost is set by the roughly 600 time points that the phase logic
takes at each comparator decision (bench-solver-cost.rst). Hosts differ up
to five times in ngspice speed, so compare these figures as ratios.

## Known limits

- CI's CPU time is over its aim (above, and signoff/pending, ci_cpu).
- The crossed corner fs (ff NMOS, ss PMOS) converts 1 pF 11.9 fF off, against
  under 1 fF elsewhere: the sensor phase's first period is short. The cause
  was not traced (crossed-corners.rst).
- Two of ten mismatch samples at the slow corner trim to the top code, and
  one is left at 2.8% (mismatch.rst).
- The reference noise frozen at each resample needs sub-phases in dapcdc_seq,
  which are not built (reference-noise.rst, pending reference_noise).
- The model, the rest of the sequencer, its flow and the datasheet are not
  built (signoff/pending).

## Pins

| Pin | Dir | Function |
|---|---|---|
| AVDD, AVSS | supply | analog supply, 1.08 to 1.32 V |
| DVDD, DVSS | supply | sequencer supply, same range |
| SENSE | analog | sense terminals of the sensor and C_ref, held at virtual ground |
| DRX, DRREF | analog out | drive terminals of the sensor and C_ref |
| PD | in | power-down, active high, asynchronous |
| TRIM[3:0] | in | integration current trim, static, code 8 nominal |
| CLK | in | 32 MHz reference clock |
| RST_N, START, NSEL[2:0] | in | reset, conversion request, N = 2^(NSEL+1) from 2 to 256 |
| READY, DONE, ERR | out | awake, counts valid, a phase timed out or ended too early |
| COUNT_OFF, COUNT_REF, COUNT_X [19:0] | out | clock counts of N periods in each phase |

## Running it

The project needs the `signoff` command of this machine, ngspice with its
d_cosim code model, Icarus Verilog, Python 3 with numpy and pytest, KLayout's
Python module (in $PYTHON_EXE) and the IHP SG13G2 kit under PDK_ROOT. Only a
last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means
that every failure is on the pending list, signoff/pending.

One conversion at typical through the sequencer (it builds the layout first),
which prints the three counts and M:

    make convert

Everything that CI runs (tests, the layout, then `signoff run` on each
configuration in signoff/, then the pending list):

    make check

.ci/run installs what is missing (Python packages into a venv under build/)
and calls `make check`.

Longer runs are make targets whose results are recorded in doc/notes:
`make crossed` (each block's short bench at the crossed corners,
crossed-corners.rst), `make mismatch` (trim with 10 samples at slow and fast,
one conversion with 3 at tt and fast, mismatch.rst), `make long-conversion`
(N = 64 at fast, long-conversion.rst), `make reference-noise` (the frozen
reference noise from .noise, reference-noise.rst) and `make droop-leakage`
(hold-node leakage by device, schematic). The first three run
records/dapcdc_records.toml, which CI never runs.

## Layout of the tree

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block, dapcdc_core and dapcdc_analog above them |
| layout/ | the klayout.db script of dapcdc_core and its picture |
| rtl/ | dapcdc_seq.sv |
| tb/ | the d_cosim wrapper of the sequencer, and the bench control of the conversion decks |
| benches/ | ngspice decks, one per row group |
| python/dapcdc/ | measurements and the command benches (accuracy, inl, trim, frozen noise) |
| tests/ | pytest tests; tests/faults holds the planted faults |
| signoff/ | the configurations, the locked limits and the pending list |
| records/ | the configuration of the runs outside CI |
| doc/ | the design review, the notes on each design failure, the layout picture |
