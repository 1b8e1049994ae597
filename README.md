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
the comparator delay and every constant per-edge charge cancel. From N = 8 on,
each phase runs as interleaved parts of four periods, each after its own
resample of the held currents, which averages the reference noise that a
resample freezes.

```
                 +------------------- dapcdc_analog (AVDD, AVSS) ---------------------+
 PD ------------>| dapcdc_bias ---ib_isrc--> +-- dapcdc_core -----------------------+ |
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

The blocks are hand-written SPICE subcircuits in spice/, one a file. Every
analog block is drawn by its own klayout.db script in layout/ from the kit's
PCells and the kit's own standard-cell layouts, and every bench that holds a
block simulates its extracted netlist. The sequencer is rtl/dapcdc_seq.sv,
and model/dapcdc_pm.sv is a real-number model of the loop whose parameters
come from block simulations at each corner. Benches are ngspice decks in
benches/ and Icarus benches in tb/, and the measurements are in
python/dapcdc. doc/datasheet.rst describes the macro for its users.

Each part of a phase ends in two steps. At its last phi1 rise RUN falls, so
both phases go low and the drive returns to AVSS while the comparator is
still free, and 32 clocks later the integrator reset and the resample begin.
The comparator's auto-zero then closes on a settled VINT at every corner
(doc/notes/part-end-before-reset.rst).

| Block | Layout | Area (um2) | Note |
|---|---|---|---|
| dapcdc_core (isrc and integrator) | layout/dapcdc_core.py | 31,744 | core-layout.rst |
| dapcdc_bias | layout/dapcdc_bias.py | 4,473 | bias-layout.rst |
| dapcdc_comparator | layout/dapcdc_comparator.py | 756 | comparator-layout.rst |
| dapcdc_phase | layout/dapcdc_phase.py | 578 | phase-layout.rst |
| dapcdc_capsel | layout/dapcdc_capsel.py | 796 | capsel-layout.rst |
| all five | | 38,347 (0.038 mm2, aim under 0.05) | |

The areas are signoff's figures (CELL.area_um2) from the final run below. The
blocks are not yet assembled into a drawn dapcdc_analog.

![dapcdc_core layout](doc/dapcdc_core_layout.png)

| dapcdc_bias | dapcdc_comparator | dapcdc_phase | dapcdc_capsel |
|---|---|---|---|
| ![](doc/dapcdc_bias_layout.png) | ![](doc/dapcdc_comparator_layout.png) | ![](doc/dapcdc_phase_layout.png) | ![](doc/dapcdc_capsel_layout.png) |

## Results

Every figure below comes from the last run of .ci/run on a clean clone of
commit cfc33d7, on 2026-12-21, 8 cores, with ../shared beside it and an empty
HOME. Both configurations ended in SIGNOFF PASS: every row was met, each of
the five planted faults failed its check, and the model missed no sensor
case. Every analog block is drawn, and every transistor bench simulates
the extracted netlists of all five. signoff still calls a row "on the
schematic" where the bench also holds kit cells of its own (the buffers on
the control pins, a gate that loads the comparator). The model's figures use
parameters from block simulations of those same netlists at the same corner.
The corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, -20 C, res and cap wcs)
and fast (ff, 1.32 V, 85 C, res and cap bcs).

| Row | Limit | tt | slow | fast | View, bench |
|---|---|---|---|---|---|
| accuracy, worst \|M C_ref - C_x\| of 0.5, 1.0, 1.5 pF, N = 4 | at most 20 fF | 0.223 | 0.180 | 0.366 | extracted, accuracy |
| inl, 0.2 to 2.0 pF (six values), N = 4, tt at 1.08 / 1.32 V | at most 4 fF (stretch 2) | 0.110 / 0.101 | | | extracted, inl |
| resolution, rms of M C_ref at N = 64, 1 and 2 pF, quantization included | at most 2 fF | | 1.61 | | model (noise from .noise), resolution |
| model_agreement, mean phi period of an offset and a reference phase | at most 2% | 0.242 | 0.070 | 0.357 | model against extracted, model |
| model_crossing_carry, a part's shift over that of one inner crossing moved by 10 mV in series with the comparator's input (project row) | 1.9 to 2.1 | 2.00 | | | model (default parameters), crossing |
| function_tt and function, whole converter with dapcdc_seq, 1 pF, from the counts | at most 20 fF | 1.61 | 1.31 | 0.00 | extracted and RTL, convert |
| supply_current, analog, over a conversion | at most 16 uA | 14.05 | | | extracted, convert |
| wake_time, PD release to READY | at most 20 us | 16.08 | 16.08 | 16.08 | extracted and RTL, wake |
| wake_iref and wake_ihold, at READY against final | at most 1% | 0.00 | 0.00 | 0.00 | extracted, wake |
| droop, held current over 150 us (both configurations) | at most 0.5% | | | 0.135 | extracted core and bias, droop |
| trim, after trim at 27 C | at most 5% | 1.49 | 1.77 | 1.68 | extracted, trim |
| trim_mismatch, 10 samples at tt | at most 5% | 2.19 (worst) | | | extracted, trim |
| trim_untrimmed, code 8 at 27 C | reported | -1.49 | -14.27 | +12.85 | extracted, trim |
| trim_temperature, -20 to 85 C spread | reported | 35.6 | 36.0 | 35.1 | extracted, trim |
| integrator_stability, worst phase margin | at least 60 deg | 93.5 | 92.9 | 94.3 | extracted, stability |
| reference_startup, after a supply ramp | at most 20 us | 0.73 | 0.62 | 0.67 | extracted, startup |
| integrator_startup, from either rail | at most 10 us | 4.90 | 7.42 | 3.33 | extracted, startup |
| pd_current, 20 us after PD, stretch | at most 0.5 uA | | | 0.41 | extracted, pd |
| logic_bench, failures of the sequencer bench around the model | 0 | 0 | | | RTL and model, logic |
| logic_reset, unknown outputs in the reset test | 0 | 0 | | | RTL, reset |
| flow_routed, flow_setup, flow_hold: violations, worst setup and hold slack at slow and fast, 5% derate | 0, at least 0 ns | 0, 1.71 ns, 0.117 ns | | | routed sequencer, flow |
| logic_current, sequencer at 32 MHz, stretch | reported | 450 uA | | | routed sequencer at typical Liberty, flow |
| comparator_residue, \|cin - o1\| at the run edge after a part's end, 10 samples (project row) | at most 5 mV | 1.06 to 1.41 | 0.007 to 0.47 | 1.67 to 2.69 | extracted, comparator |
| comparator_drift, trip point over 1.5 ms (project row) | reported | -0.23 mV | -0.17 mV | -6.97 mV | extracted, comparator |
| source_margins, current change for SENSE 50 mV off V_X (project row) | reported | 0.89% | 0.44% | 0.98% | extracted, margins |
| sensor_cases, cases of tests/cases missed through the model (project row) | reported | 0 | 0 | 0 | model, cases |
| DRC, LVS of every drawn block | 0 errors, match | 0, match | | | layout, dapcdc_core.toml |

The convert bench judges M from the sequencer's 32 MHz counts, which at N = 4
quantize it to one count in about 620 (tt), 760 (slow) and 500 (fast), 3.2,
2.6 and 4.0 fF of C_x, so its 1.61 fF at tt is half a count (282, 903 and
593). The deck benches (accuracy, inl) read the periods from the comparator
edge times. The first-period shortfall's spread across the three phases of a
conversion was 1.45, 2.58 and 1.88 ns in the accuracy bench (tt, slow,
fast), 0.92, 0.61 and 1.67 ns in the convert bench and 0.93, 0.62 and 1.69 ns
in the model's transistor loop; 2.6 ns at N = 4 is about 0.3 fF of M C_ref.
In the inl bench, whose sensor phases run 0.2 to 2.0 pF, the shortfall moves
with the selected capacitance (9.8 and 9.4 ns from the shared offset phase to
the 2 pF sensor phase), as a gain that the best-fit line removes.

Planted faults, each a patch that signoff applies to a copy: in dapcdc, a
reference resistor segment left out of the bias's layout (trim, 34% at slow
on a copy with ``signoff sim``), the hold switches opened in idle
(logic_bench) and the integrator copy's mirror units drawn half wide in the
bias's layout, which halves IB_INT and with it the integrator's g_m, a
parameter of the model (integrator_startup, 14.2 us at slow on a copy). In
the drawn-block configuration, a replica finger left out of the core's sink
row and a K unit left out of the bias's pair, both caught by LVS.

Runs outside CI, each recorded with its tree: the mixed processes fs and sf
at -20 and 85 C and at 1.08 and 1.32 V (`make mixed` on c38cad1, one
conversion at 1 pF 0.151 to 0.248 fF, residue at most 2.18 mV;
crossed-corners.rst), one conversion at 1 pF with 10 mismatch samples at slow
and at fs, 1.2 V, -20 C (0.086 and 0.173 fF worst; mismatch.rst), one
conversion at N = 8 through the sequencer on transistors (`make parts`, on
338ae2d, before this work), the model's linearity at N = 64
(model-linearity.rst), trim under mismatch at slow and fast (mismatch.rst),
the older crossed corners (crossed-corners.rst), the reference noise
(reference-noise.rst) and one conversion at N = 64 at fast
(long-conversion.rst). Against the 14 fF aim (30% margin on 20 fF), the worst
crossing is 0.25 fF and the worst sample 0.17 fF.

### CPU time

| Run | CPU time (user + system) | Wall time |
|---|---|---|
| .ci/run on cfc33d7, 8 cores (`/usr/bin/time -v bash .ci/run`), no reference run beside it | 9,622 s (160 CPU-minutes) | 32 min 13 s |
| .ci/run on 323d617, the same benches, no reference run beside it | 10,201 s (170 CPU-minutes) | 33 min 7 s |
| .ci/run on 60b9646, 8 cores (`/usr/bin/time -v bash .ci/run`) | 17,080 s (285 CPU-minutes) | 59 min 50 s |
| the landed conversion deck (benches/conversion.sp of commit 1b29f4b) at tt, Cx = 1 pF, timed beside it | 1,300 s | 24 min 40 s |
| .ci/run on 581cd97 (the same benches; its run stopped at the faults) | 16,275 s | 54 min 47 s |
| the landed conversion deck, timed beside that run | 1,238 s | 23 min 24 s |
| .ci/run on 071a44d, before this work (the core drawn), beside its own reference run of 969 s | 7,966 s | 21 min 51 s |

CI's CPU time on 60b9646 was 13.1 times that of one run of the landed deck
timed beside it, against the aim of at most five times and 8.22 times before
this work, and 285 CPU-minutes against about 100: this is open
(signoff/pending, ci_cpu), and it has moved further from the aim. The runs on
323d617 and cfc33d7 had no reference run beside them, so they give no ratio.
They ran the same decks, with the same three slow-corner retries, on a faster
host: the accuracy bench at tt took 836 and 792 s of its run folder's wall
time there against 1,512 s on 60b9646, so their 10,201 and 9,622 s are no cut
in CI's work, and 160 CPU-minutes is still over the aim. On 2 cores of that
host the run on cfc33d7 would take at least 80 minutes (its CPU time over
two), which is inside 120 only if both cores stay busy throughout; that was
not run. On a 2-core host of this
speed CI would take about 140 minutes, past the 120 minutes in which a run
must end. Three things added to it. Every analog block is extracted, which
makes a conversion about a quarter dearer (side by side: 336 s with the core
alone drawn, 419 s with every block; bench-solver-cost.rst). The comparator's
residue runs under mismatch at each corner, 30 runs of about 47 s. And three
of the slow corner's conversion decks (accuracy, convert and the model's
loop) stopped with "timestep too small" on drx under trap and were run again
with gear and a 10 ns step, which took the accuracy bench at slow to 3,109 s
of its run folder's wall time against 1,512 s at tt. Hosts differ up to five
times in ngspice speed, so compare these figures as ratios.

## Known limits

- CI's CPU time is over its aim, and further from it than before the blocks
  were drawn (above, and signoff/pending, ci_cpu).
- The blocks are drawn and checked one by one and not yet assembled into a
  drawn dapcdc_analog (signoff/pending, analog_assembly).
- The extraction gives no n-well capacitance, so the bias's degen node, whose
  K-side wells sit on it, has none in the benches (bias_well_capacitance).
- Benches that feed the macro through kit buffers (the control pins) or load
  it with a kit gate hold those cells as the kit's netlists, so signoff calls
  their rows "on the schematic" although every block of the macro is
  extracted.
- At N = 64 the parts' counts round alike without noise, so the model's INL
  there is 1.94 fF rather than the 0.2 fF that the count length suggests
  (model-linearity.rst). In CI the parts (N of 8 or more) run only through
  the model; one conversion at N = 8 on transistors (`make parts`) gave the
  model's counts.
- The model has no drive-side parasitic, so the sensor cases do not judge
  large drive-side loads (drive_side_model).
- Two of ten mismatch samples at the slow corner trim to the top code, and
  one is left at 2.8% (mismatch.rst).
- The sequencer draws several hundred uA at 32 MHz (the flow's estimate), and
  a loop that chatters slower than 28 clocks a period is not caught as too
  short (sequencer-short-floor.rst).

## Pins

| Pin | Dir | Function |
|---|---|---|
| AVDD, AVSS | supply | analog supply, 1.08 to 1.32 V |
| DVDD, DVSS | supply | sequencer supply, the same supply as AVDD and AVSS |
| SENSE | analog | sense terminals of the sensor and C_ref, held at virtual ground |
| DRX, DRREF | analog out | drive terminals of the sensor and C_ref |
| PD | in | power-down, active high, asynchronous |
| TRIM[3:0] | in | integration current trim, static, code 8 nominal |
| CLK | in | 32 MHz reference clock |
| RST_N, START, NSEL[2:0] | in | reset; conversion request on a rising edge (synchronised); N = 2^(NSEL+1) from 2 to 256 |
| READY, DONE, ERR | out | awake; conversion ended; counts not valid (from reset to the first START, or a conversion ended by a time-out, a too short part, PD or RST_N) |
| COUNT_OFF, COUNT_REF, COUNT_X [19:0] | out | clock counts of N periods in each phase |

## Running it

The project needs the `signoff` command of this machine, ngspice with its
d_cosim code model, Icarus Verilog, OpenROAD with OpenROAD-flow-scripts in
FLOW_HOME (/opt/orfs/flow) and Yosys, Python 3, KLayout's Python module (in
$PYTHON_EXE) and the IHP SG13G2 kit under PDK_ROOT. .ci/run checks for them,
installs make and Python's venv from Debian's packages where they are missing,
and puts the Python packages of requirements.txt (numpy, pytest) into a venv
under build/. Only a last line of SIGNOFF PASS from `signoff run` is signed
off. SIGNOFF OPEN means that every failure is on the pending list,
signoff/pending.

One conversion at typical through the sequencer, which sets up what it needs,
builds the layout and prints the three counts and M:

    bash .ci/run convert

Everything that CI runs (set-up, tests, the layout, then `signoff run` on
each configuration in signoff/, the pending list and the missed sensor
cases), which is `make check` after the set-up:

    bash .ci/run

Longer runs are make targets whose results are recorded in doc/notes:
`make parts` (one conversion at N = 8 through the sequencer, tt),
`make linearity` (the model at N = 64 over 0.2 to 2.0 pF, model-linearity.rst),
`make crossed` (each block's short bench at the crossed corners, then
`make mixed`, the conversion and the comparator bench at fs and sf at both
ends of temperature and supply, crossed-corners.rst), `make mismatch` (trim
with 10 samples at slow and fast, one conversion with 10 at slow and at fs
-20 C, mismatch.rst), `make long-conversion`
(N = 64 at fast, long-conversion.rst), `make reference-noise` (the frozen
reference noise from .noise, reference-noise.rst) and `make droop-leakage`
(hold-node leakage by device, schematic). These run
records/dapcdc_records.toml, which CI never runs. `make flow` runs the
sequencer's flow into build/flow, `make plots` makes the datasheet's plots
(matplotlib, requirements-doc.txt) and `make datasheet SIGNOFF_TREE=DIR`
its results table from the sign-off run in DIR.

## Design changes

Each departure from the first design is explained in a note in doc/notes:

| Block | First design | As built | Note |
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
| dapcdc_seq | one sample a phase | parts of four periods, interleaved, for N of 8 or more | reference-noise.rst |
| dapcdc_seq | short-phase floor of 32 clocks a period | derived floor of 28 clocks a period | sequencer-short-floor.rst |
| dapcdc_seq | RST and SMP rise as RUN falls | RUN and the drive fall first, RST and SMP 32 clocks later | part-end-before-reset.rst |
| dapcdc_comparator | VINT on the MIM's top plate | cin on the top plate, which has less capacitance to the substrate | comparator-layout.rst |

## Layout of the tree

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block, dapcdc_core and dapcdc_analog above them |
| layout/ | one klayout.db script a drawn block, the drawing module they share (drawing.py) and the picture script |
| rtl/ | dapcdc_seq.sv |
| model/ | dapcdc_pm.sv, the real-number model of the loop |
| flow/ | the OpenROAD flow script of dapcdc_seq, its configuration and constraints |
| tb/ | the sequencer's logic bench and reset test, the model's bench, the d_cosim wrapper and the bench control of the conversion decks |
| benches/ | ngspice decks, one per row group |
| python/dapcdc/ | measurements and the command benches (accuracy, inl, convert, trim, model, resolution, cases), the datasheet's table and plots |
| tests/ | pytest tests; tests/faults holds the planted faults and tests/cases the sensor cases |
| signoff/ | the configurations, the locked limits and the pending list |
| records/ | the configuration of the runs outside CI |
| doc/ | the datasheet, the design review, the notes on each design failure, the plots |
