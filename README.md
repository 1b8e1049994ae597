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
 PD ------------>| dapcdc_bias ---ib_isrc--> dapcdc_isrc (sink and source, x4         |
 TRIM[3:0] ----->|  PMOS beta multiplier      replicas, trim DAC, hold switches,       |
                 |  on rppd, start-up         cap_cmim hold caps, steering) ---+       |
                 |                                                             |       |
 DRX  <----------| dapcdc_capsel <--- phi1 --- dapcdc_phase                    v       |
 DRREF <---------|  C_off, TG network,          latch, blanking     dapcdc_integrator  |<-- SENSE
                 |  drivers                     one-shot ^          (inverter, C_int,  |
                 |                                       |           reset switches)   |
                 |             dapcdc_comparator --cmp---+<-- vint -----+              |
                 +-----------------------------------+---------------------------------+
                      pd rst smp run selref selx     |  phi
                 +-----------------------------------v---------------------------------+
 CLK 32 MHz ---->| dapcdc_seq (SystemVerilog): wake timer, phases, counters            |--> READY DONE ERR
 RST_N, START -->|                                                                     |--> COUNT_OFF/REF/X[19:0]
 NSEL[2:0] ----->|                                                                     |
                 +---------------------------------------------------------------------+
```

The blocks are hand-written SPICE subcircuits in spice/, one a file. The
sequencer is rtl/dapcdc_seq.sv. Benches are ngspice decks in benches/, and the
measurements in python/dapcdc.

The first cut departs from the plan in a few places, each explained in a note
in doc/notes:

| Block | Plan | As built | Note |
|---|---|---|---|
| dapcdc_bias | NMOS beta multiplier | PMOS pair, self-cascode NMOS mirrors | bias-mirror.rst |
| dapcdc_isrc | sink R_S 115 kOhm, source 300 kOhm, trim 0.84 to 1.14 | 70 kOhm and 200 kOhm, trim -25% to +22% in 3% steps | isrc-first-sizing.rst, isrc-trim-range.rst |
| dapcdc_integrator | C_int 14 pF | C_int 20 pF, short NMOS for V_X | accuracy-fast-corner.rst, integrator-virtual-ground.rst |
| dapcdc_comparator | open-loop copy of the integrator inverter | auto-zeroed input | comparator-trip-point.rst |
| dapcdc_capsel | C_off 1 pF | C_off 0.5 pF | accuracy-fast-corner.rst |
| dapcdc_seq | replicas off while idle | hold switches closed while idle and in power-down | design review S1 |

## Results

Every figure below is from the schematic (no block is drawn yet), measured by
`signoff sim signoff/dapcdc.toml BENCH --corner CORNER` on this tree. The
corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, -20 C, res and cap wcs) and
fast (ff, 1.32 V, 85 C, res and cap bcs).

| Row | Limit | tt | slow | fast | Bench | Status |
|---|---|---|---|---|---|---|
| accuracy, \|M C_ref - C_x\| at 0.5, 1.0, 1.5 pF, N = 4 | at most 20 fF | 1.93 | 2.30 | 16.65 | accuracy | met |
| inl, 0.2 to 2.0 pF, N = 4, tt at 1.08 / 1.32 V | at most 4 fF | 1.12 / 0.74 | | | inl | met (stretch 2 fF met too) |
| function_tt, whole converter with dapcdc_seq, 1 pF | at most 20 fF | 4.88 | | | convert | met |
| function, the same at every corner | at most 20 fF | 4.88 | 1.33 | 14.74 | convert | met |
| supply_current, analog, over a conversion | at most 16 uA | 13.23 | | | convert | met |
| wake_time, PD release to READY | at most 20 us | 16.0 | 16.0 | 16.0 | wake | met |
| wake_iref, reference at READY against final | at most 1% | 0.00 | 0.00 | 0.00 | wake | met |
| wake_ihold, held current at READY against final | at most 1% | 0.00 | 0.00 | 0.00 | wake | met |
| droop, held current over 150 us | at most 0.5% | | | 0.078 | droop | met |
| trim, after trim at 27 C | at most 5% | 0.86 | 0.87 | 3.75 | trim | met |
| trim_mismatch, 10 samples | at most 5% | 2.20 (worst) | | | trim | met |
| trim_untrimmed, code 8 at 27 C (reported) | none | 0.86 | -13.17 | 17.49 | trim | reported |
| trim_temperature, -20 to 85 C spread (reported) | none | 34.98 | 35.77 | 34.58 | trim | reported |
| integrator_stability, worst phase margin | at least 60 deg | 93.5 | 92.8 | 94.4 | stability | met |
| reference_startup, after a supply ramp | at most 20 us | 0.66 | 0.55 | 0.59 | startup | met |
| integrator_startup, from either rail | at most 10 us | 4.86 | 7.35 | 3.31 | startup | met |
| pd_current, stretch | at most 0.5 uA | | | 0.44 | pd | met |
| resolution, model_agreement | 2 fF, 2% | | | | | not built (pending) |
| logic_bench, logic_reset, flow rows, logic_current | | | | | | not built (pending) |

Every figure in the table is from the schematic, taken from the run of
.ci/run (`make check`, whole `signoff run`) on a clean clone of this tree on
2026-12-19. That run took 1,543 s (26 minutes) of wall time on 8 cores. The stability
bench also prints the integrator's g_m beside its phase margin (172, 193 and
152 uS) and the reset level V_X (0.43, 0.51 and 0.34 V). The trim bench's
mismatch samples are drawn at tt only. wake_iref and wake_ihold read 0.00
because the reference settles within 2 us of PD release (startup bench,
pd_settle_us) and the hold capacitors are sampled until READY, so both are
final to five digits at 16 us. The sign-off's last line is SIGNOFF OPEN,
because the rows and parts that are not built yet stand in signoff/pending.

One conversion at N = 4 took 281 s of CPU time in the deck-driven benches
(one ngspice run of benches/conversion.sp at tt, Cx = 1 pF, timed with
/usr/bin/time), which limit the time step to 1 ns. The convert bench, whose
32 MHz clock is in the analog solver, took 466 s at tt in an earlier run of
the first cut (same timing, before C_int and C_off changed). Both are more than
the 2 minutes the plan budgeted, so accuracy and inl run their conversions as
separate single-thread ngspice runs side by side.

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
d_cosim code model, Icarus Verilog, Python 3 with numpy and pytest, and the
IHP SG13G2 kit under PDK_ROOT. Only a last line of SIGNOFF PASS from
`signoff run` is signed off. SIGNOFF OPEN means that every failure is on the
pending list, signoff/pending.

One conversion at typical, which prints the three counts and M:

    make convert

Everything that CI runs (tests, then `signoff run` on each configuration in
signoff/, then the pending list):

    make check

.ci/run installs what is missing and calls `make check`.

## Layout of the tree

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block, dapcdc_core and dapcdc_analog above them |
| rtl/ | dapcdc_seq.sv |
| tb/ | the d_cosim wrapper of the sequencer |
| benches/ | ngspice decks, one per row group |
| python/dapcdc/ | measurements and the command benches (trim, inl) |
| tests/ | pytest tests; tests/faults holds the planted faults |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | the design review and the notes on each design failure |
