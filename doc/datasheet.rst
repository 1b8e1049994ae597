dapcdc datasheet
================

dapcdc is a capacitance-to-digital converter macro on IHP SG13G2 (sg13_lv
devices). It reads a MEMS pressure sensor of about 1 pF against an external
2 pF reference capacitor and returns three clock counts, from which the
sensor's capacitance follows by one division. It runs from 1.08 to 1.32 V over
-20 to 85 C, is powered down between readings and wakes in 16 us.

Operation
---------

The converter is a relaxation loop. In each half period the drive terminal of
the selected capacitor steps between AVSS and AVDD, which puts a charge of
AVDD C_sel on SENSE, the virtual ground of an integrator. A held current of
about 1 uA takes that charge away again, and a comparator on the integrator's
output turns the drive round once it is gone. A half period therefore lasts
about AVDD C_sel / I. The sequencer counts N periods of the loop with the
32 MHz clock in each of three phases:

* offset, with the on-chip C_off (0.5 pF) alone,
* reference, with C_off and the external C_ref,
* sensor, with C_off and the sensor C_x.

The ratio M = (T_x - T_0) / (T_ref - T_0) of the phase times equals
C_x / C_ref. AVDD, the current, the comparator delay and every charge that is
the same at each edge cancel in it, so none of them needs calibrating.

The sensor and C_ref are connected alike. Their sense terminals go to SENSE,
and their drive terminals to DRX and DRREF. A capacitor that is not selected
keeps its drive terminal at AVSS, so SENSE sees the same load in all three
phases.

::

           C_x (sensor)            C_ref (2 pF)
   DRX ------||------+------||------ DRREF
                     |
                   SENSE

Block diagram
-------------

::

                analog macro (AVDD, AVSS)                             sequencer (DVDD, DVSS)
               +----------------------------------------------+      +---------------------+
   TRIM[3:0] ->| dapcdc_bias --> dapcdc_isrc: sink and source |<-pd--| wake timer          |<- PD
               |  reference       held on cap_cmim, trimmed   |<-smp-| part control        |<- CLK (32 MHz)
               |                        |                     |<-rst-| clock counters      |<- RST_N
   SENSE <---->|--+---------------------+                     |<-run-|                     |<- START
               |  dapcdc_integrator --> dapcdc_comparator     |<-sel-|                     |<- NSEL[2:0]
               |                              |               |      |                     |-> READY, DONE, ERR
   DRX <-------|  dapcdc_capsel <-- phi1 -- dapcdc_phase      |-phi->|                     |-> COUNT_OFF[19:0]
   DRREF <-----|  (drivers, C_off)            (blanking)      |      |                     |-> COUNT_REF[19:0]
               |                                              |      |                     |-> COUNT_X[19:0]
               +----------------------------------------------+      +---------------------+

dapcdc_bias makes the reference currents. dapcdc_isrc samples the sink and
source currents onto hold capacitors and steers them onto SENSE in their half
periods. dapcdc_integrator holds SENSE at its virtual ground V_X (0.36 to
0.50 V over the corners), and dapcdc_comparator, auto-zeroed at each reset,
watches its output. dapcdc_phase blanks the comparator for about 250 ns after
every drive step and makes phi1, which dapcdc_capsel buffers onto the selected
drive pin. The current sources, their hold capacitors and the integrator form
dapcdc_core. Every analog block is drawn, and the benches simulate their
extracted layouts.

Pins
----

==================  ==========  ===============================================================
Pin                 Direction   Function
==================  ==========  ===============================================================
AVDD, AVSS          supply      analog supply, 1.08 to 1.32 V
DVDD, DVSS          supply      sequencer supply, the same supply as AVDD and AVSS
SENSE               analog      sense terminals of the sensor and of C_ref, held at V_X
DRX                 analog out  drive terminal of the sensor, AVSS or AVDD
DRREF               analog out  drive terminal of C_ref, AVSS or AVDD
PD                  in          power-down, active high, asynchronous
TRIM[3:0]           in          integration current trim, static, code 8 nominal
CLK                 in          32 MHz clock
RST_N               in          reset, active low
START               in          a rising edge starts a conversion
NSEL[2:0]           in          periods per phase, N = 2^(NSEL+1), from 2 to 256
READY               out         the wake-up has ended
DONE                out         the conversion has ended
ERR                 out         the counts are not valid: from reset to the first START, and with
                                DONE when a conversion was ended early (the counts then read zero)
COUNT_OFF[19:0]     out         clocks of the offset phase
COUNT_REF[19:0]     out         clocks of the reference phase
COUNT_X[19:0]       out         clocks of the sensor phase
==================  ==========  ===============================================================

TRIM is read by the analog macro, so its levels are AVDD and AVSS. The other
logic pins belong to the sequencer on DVDD.

DVDD must be connected to AVDD, and DVSS to AVSS. The sequencer's sample
signal drives the source's NMOS hold switch at the DVDD level, so with DVDD
below AVDD the held source current may not sample after a wake-up.

Wake-up and conversion timing
-----------------------------

PD low starts the wake-up. For 512 clocks (16 us) the sequencer holds the
integrator and the comparator in reset and the hold switches closed, while the
reference starts and the held currents settle, and then it raises READY. PD high
powers the macro down at once. The hold switches stay closed while the macro is
idle and in power-down, so the held currents are refreshed until a conversion
starts.

A rising edge on START, once READY is high, starts a conversion. START passes
a two-flop synchroniser, and edges that arrive while a conversion runs are
ignored. Each phase is run as parts of at most four periods, and every part
goes through the same steps:

==============================================  ==========================================
Step                                            Duration
==============================================  ==========================================
integrator reset, held currents resampled       96 clocks (3 us)
hold switches open                              one clock before the reset is released
count                                           from the run edge to the part's last
                                                period, the n-th rise of phi1 after
                                                it (n at most four)
settle: both phases low, drive at AVSS,         32 clocks (1 us) from the end of the
comparator free                                 count, before the next reset
==============================================  ==========================================

The settle lets VINT return to its reset level before the comparator's
auto-zero closes. Without it the drive fell into a closing auto-zero, and
where that auto-zero settles downward slowly (the fs process, cold, or a high
threshold on its PMOS) the next part's first period came out short, up to
50 fF of error at 1 pF (see the note "Part end before reset").

At N = 2 and N = 4 each phase is a single part, and a conversion is offset,
reference, sensor. From N = 8 on, the parts of the three phases are
interleaved (offset, reference, sensor, offset, reference, ...), N/4 of each,
and the counts of a phase's parts add up, so COUNT_X still holds the clocks of
N sensor periods. Each resample freezes the reference's noise into the held
currents for as long as they are held, and N does not average it. Parts of
four periods do. At the slow corner with C_x = 2 pF and N = 64 that noise is
3.5 fF rms with one resample a phase and about 1.0 fF with parts of four
periods (schematic, from .noise, ``make reference-noise``; see the note
"Reference noise frozen at each resample").

DONE rises at the end of the settle that follows the sensor phase's last
part, so a START on DONE always finds the sequencer idle. At tt with C_x = 1 pF and
N = 4 the counts are 282, 903 and 593, and DONE rises 67.7 us after START
(convert bench, every block extracted, in the results run below). At N = 64 each phase has 16 parts, and each part adds its
32 clocks of settle and 96 clocks of reset and resample. Through the model at tt a conversion at 1 pF
counts 4,480, 14,432 and 9,456 clocks (``make linearity`` on 6629894, model
with its parameters from the block simulations at tt). With 48 parts, each
adding 128 clocks of settle, reset and resample, a conversion takes about
34,600 clocks, or 1.08 ms, a figure worked out from those counts and not run.

ERR rises with DONE, and every count reads zero, when the conversion is ended
early:

* a part does not finish within 2^14 clocks, because the loop has stopped
  (an open drive, a shorted sensor or a stuck comparator),
* a part ends faster than 28 clocks a period, the shortest period the loop can
  have (lowest supply, largest trim current and g_m, smallest C_off), because
  the loop chatters,
* PD is asserted during the conversion. The analog blocks power down at once,
  and ERR and DONE are set on the next clock edges, or at the latest when the
  macro wakes again if CLK was stopped.

RST_N clears the counts and DONE and sets ERR, whether or not a conversion was
running, so counts read after a reset are never taken for a result. RST_N
acts at once, without a clock edge. The counts of a finished
conversion survive PD and are cleared by the next START or RST_N.

Computing C_x
-------------

C_x follows from the three counts and the external reference:

    C_x = C_ref (COUNT_X - COUNT_OFF) / (COUNT_REF - COUNT_OFF),   C_ref = 2 pF

With the counts above, C_x = 2 pF x (593 - 282) / (903 - 282) = 2 pF x 311 / 621
= 1.002 pF. One count of COUNT_X is worth C_ref / (COUNT_REF - COUNT_OFF), which
is 3.2 fF at N = 4 and about 0.2 fF at N = 64 at tt. Note that the sixteen
parts of a phase at N = 64 round alike when nothing moves their ends, so with
the noise off the model's step stays at 3.2 fF (note "Linearity of the model
at N = 64"), and only the loop's own noise dithers it. C_ref's tolerance is the
converter's gain error, while C_off, the sense-side parasitics and the clock
frequency cancel.

The difference COUNT_REF - COUNT_OFF also gives the integration current. A
period lasts AVDD C (1/I_sink + 1/I_source), so the harmonic mean of the two
currents is I = 2 N AVDD C_ref f_CLK / (COUNT_REF - COUNT_OFF). The 621 counts
above give 0.99 uA at 1.2 V, and the trim bench reads 1.5% under 1 uA at code 8
at tt.

Trim
----

TRIM[3:0] sets the integration current in steps of about 3.2% from -26% to
+23% of code 8. The current sets the loop's period, and so the conversion time
and the counts' resolution, but not M. The trim bench chooses the code that
brings the worse of the sink and the source nearest to 1 uA at 27 C. That is
code 8 at tt, 13 at slow and 4 at fast.

Results
-------

The corners are tt (tt, 1.2 V, 27 C), slow (ss, 1.08 V, -20 C, resistors and
capacitors wcs) and fast (ff, 1.32 V, 85 C, resistors and capacitors bcs). The
benches connect the sensor and C_ref as the sketch under Operation shows, with
10 pF from each sensor terminal to ground, 2 pF from each C_ref terminal to
ground and the trim at code 8, and convert at N = 4. Every transistor bench
simulates the extracted layouts of all five analog blocks. signoff still
labels a row "on the schematic" where its bench also holds kit cells of its
own, the buffers that drive the control pins or a gate that loads the
comparator. The results run is .ci/run on a clean clone of cfc33d7, in which
dapcdc and dapcdc_core both ended in SIGNOFF PASS. The table is generated by
``make datasheet`` from signoff's values of that run, and values are given to
three digits.

.. include:: datasheet_results.rst

A few further results come from runs outside CI, each recorded in a note:

==========================================  ===================  ==============================================
Result                                      Value                View and run
==========================================  ===================  ==============================================
one conversion at N = 8, 1 pF, tt, through  0.00 fF, counts      extracted core, other blocks schematic, and
the sequencer (two parts a phase)           560, 1,804, 1,182    the sequencer, ``make parts`` on 338ae2d; the
                                                                 model at tt counts the same
INL at N = 64, 0.2 to 2.0 pF, tt, no noise  1.94 fF              model, ``make linearity`` on 6629894 (note
                                                                 "Linearity of the model at N = 64")
one conversion at N = 64, 1 pF, fast        0.38 fF              extracted core, ``make long-conversion`` on
                                                                 54556f1 (note "One conversion at N = 64,
                                                                 fast corner")
trim under mismatch, worst of 10 samples    2.86% slow,          extracted core, ``make mismatch`` on 1484bea
                                            2.87% fast           (note "Mismatch")
one conversion at 1 pF under mismatch,      0.032 to 0.086 fF    extracted core, other blocks schematic,
10 samples at slow and at fs, 1.2 V, -20 C  slow, 0.009 to       ``make mismatch`` on c38cad1 (note
                                            0.173 fF fs          "Mismatch")
one conversion at 1 pF, crossed corners     under 1 fF           extracted core, ``make crossed`` on 3f17136
                                                                 (note "Crossed corners")
one conversion at 1 pF, fs and sf at -20    0.151 to 0.248 fF    extracted core, other blocks schematic,
and 85 C, 1.08 and 1.32 V, and fs 27 C      (0.168 fF at fs      ``make mixed`` on c38cad1 (notes "Crossed
                                            27 C)                corners" and "Part end before reset")
==========================================  ===================  ==============================================

.. figure:: dapcdc_conversion.png

   One conversion at tt, C_x = 1 pF, N = 4, from power-up. READY rises at
   17 us, START comes at 18 us, and the offset, reference and sensor phases
   follow, each after its reset and resample. ERR reads high from reset until
   the first START in the sequencer of this run. Extracted core, other blocks
   schematic, from ``make plots`` (``signoff sim records/dapcdc_records.toml
   waves --corner tt``, whose tree is printed at the foot of the figure).

.. figure:: dapcdc_inl.png

   INL against C_x. The transistors at N = 4, tt, at both supply ends
   (extracted core, other blocks schematic, ``signoff sim signoff/dapcdc.toml
   inl --corner tt --at vdd=1.08,1.32``), and the model at N = 64 with its
   noise off and its parameters from the block simulations at tt (``make
   linearity``). The model's steps are the parts' coherent rounding.

.. figure:: dapcdc_trim.png

   Held integration current against the trim code at 27 C at the three
   corners, sink and source. Extracted core with dapcdc_bias as a schematic,
   from ``make plots`` (``signoff sim records/dapcdc_records.toml trim --corner
   tt,slow,fast --samples 0``).

Current budget
--------------

==================================================  ===========  ==============================================
Condition                                           AVDD         View and run
==================================================  ===========  ==============================================
converting, tt, 1 pF, N = 4 (limit 16 uA at tt)     14.1 uA      convert bench, every block extracted,
                                                                 results run
converting, slow                                    9.94 uA      the same bench and run, printed, not judged
converting, fast                                    21.1 uA      the same bench and run, printed, not judged
power-down, fast, 20 us after PD                    0.41 uA      pd bench, results run
idle, READY high between conversions                not run
DVDD, sequencer at 32 MHz, tt                       450 uA       routed sequencer at the typical Liberty,
                                                                 every input toggling in 0.1 of the clocks
                                                                 (flow bench, results run)
==================================================  ===========  ==============================================

The sequencer's figure is an estimate without a simulation behind it, and it
is dominated by the clock tree and the registers' clock pins, which toggle
whether or not a conversion runs. CLK may be stopped while the macro is idle
(READY high, no conversion running) and in power-down, and the sequencer
then draws leakage only. Note that after PD falls the wake-up needs CLK, and
that ERR for a conversion cut by PD is set on the first clock edges after it.

Of the 14.1 uA at tt, block runs on the schematics give 2.02 uA to
dapcdc_bias, 3.99 uA to the integrator's inverter and 1.10 uA to the
comparator (notes "dapcdc_bias design", "Integrator design" and "Comparator
auto-zero leaking at the fast corner"). The rest goes to the current sources
with their replicas and trim DAC, and to charging the drive pins and C_off.
At the fast corner the reference is PTAT and 34% higher at 85 C, and the
shorter periods switch the drive pins more often.

Area
----

============================  ==========================  =============================================
Block                         Area                        View and run
============================  ==========================  =============================================
dapcdc_core                   207.8 um x 152.8 um,        layout, ``signoff run signoff/dapcdc_core.toml``
                              31,744 um2                  in the results run (DRC clean, LVS match)
dapcdc_bias                   4,473 um2                   the same
dapcdc_comparator             756 um2                     the same
dapcdc_phase                  578 um2                     the same
dapcdc_capsel                 796 um2                     the same
analog blocks together        38,347 um2                  the sum; the blocks are not yet assembled
dapcdc_seq                    16,738 um2 of cells,        routed sequencer, flow bench in the results run
                              37,476 um2 of core at 40%
                              utilisation
============================  ==========================  =============================================

Four MIM arrays (C_int, its coupling capacitor and the two hold capacitors)
set the core's outline, and every transistor and resistor of the core sits
under them.

.. figure:: dapcdc_core_layout.png

   dapcdc_core as drawn, layout view, from ``make layout-png`` on 1484bea.

Known limits
------------

* Resolution (1.61 fF at the slow corner, against 2 fF, in the results run)
  comes from the model, whose noise is an estimate from .noise of the blocks. ngspice has no periodic noise
  analysis, so the noise of the clocked loop is not simulated as such.
* Only N = 4 is run on transistors in CI. One conversion at N = 64 at fast
  was run once, on a tree before the sequencer's parts, and one at N = 8 with
  two parts a phase at tt, whose counts equal the model's. Longer runs of
  parts have been made only through the model.
* At N = 64 the parts' counts round alike without noise, so the model's INL
  there is 1.9 fF, not the 0.2 fF that the count length suggests.
* The model assumes that every drive step settles. The drive-side parasitic
  of a sensor case has no term in it, so large drive-side loads are not
  judged by the sensor cases.
* At the slow corner the trim range is nearly used up. Two of ten mismatch
  samples trim to code 15, and one is left 2.8% from 1 uA.
* The analog current at the fast corner is 21.1 uA during a conversion. The
  16 uA limit is set at tt only.
* A loop that chatters at more than 28 clocks a period, which a long blanking
  time at the slow corner could give, is not caught as too short.
* The sequencer draws about 450 uA at 32 MHz by the flow's estimate, mostly in
  its clock tree. It has no clock gating of its own.
* The idle current has not been simulated. The analog blocks are drawn one
  by one and not yet assembled into a drawn dapcdc_analog, so the macro's
  whole area and its top-level wiring are not known.
