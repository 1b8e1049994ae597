Part end before reset
=====================

At the crossed corner fs (ff NMOS, ss PMOS), and at the slow corner once the
comparator's input and auto-zero devices carried a 3 sigma mismatch, the
first period after each reset came out short. One conversion at Cx = 1 pF,
N = 4 on the extracted core was 11.9 fF off at fs and 27 C, 20.8 fF at fs,
1.08 V and -20 C, 33.6 fF at fs, 1.2 V and -20 C, 50.1 fF at fs, 1.32 V and
-20 C, and 32.9 fF at the slow corner with offsets of -51.7 mV on XMn1 and
+16.4 mV on XMaz1 (design review E1).

Cause
-----

dapcdc_seq ended a part at the clock after its last phi1 rise by lowering RUN
and raising RST and SMP on the same edge. The drive was still high (phi1 had
just risen), so it fell into a comparator that was closing its auto-zero.
VINT dipped by about 100 mV and came back within 0.3 us, and cin followed it
up through the coupling capacitor. cin can come back down only through the
PMOS of the auto-zero tee, which at fs, cold, or with a high-threshold sample
conducts in weak inversion, at 7 to 10 mV/us. At the next run edge the trip
point was still 6 to 20 mV low, so the first half period ended early. The 96
clock reset was not long enough, and a 192 clock reset still left 3.7 fF at
slow with the offsets above.

The earlier notes got this wrong. "Crossed corners" put the fs error on DRX's
slow edge, and "Comparator auto-zero leaking at the fast corner" judged the
auto-zero to settle with margin from a probe that held VINT still through the
reset.

Fix
---

Each part now ends in two steps. At the part's last phi1 rise RUN and the
selects fall, so both phases go low, the drive returns to AVSS with the
comparator still free, and VINT returns to its reset level while both
sources steer to their dumps. Exactly 32 clocks later RST and SMP rise,
counted by a timer that runs from the part's end (the S_SETTLE state). The
count still ends at the last phi1 rise, so M does not change, and the settle
adds 1 us a part, 4.6% of a conversion at N = 64. DONE rises when the last
settle ends, so a START on DONE finds the sequencer idle. The bench control of
the conversion decks (tb/dapcdc_bench_ctl.sv) ends its runs the same way, with
the reset on the next bench clock, about 1 us later.

The comparator bench was changed with it (design review E6). It feeds the
comparator from the integrator, ends a part with the drive high as a
conversion does, and reads cin - o1 at the following run edge, under mismatch
at every corner in CI.

Results
-------

All from one conversion at Cx = 1 pF, N = 4, M from the phi1 edge times,
with the core extracted and the other blocks schematics, on the tree of
commit c38cad1 (records/dapcdc_records.toml).

=================================  ===========  ==========
Corner                             Before (fF)  After (fF)
=================================  ===========  ==========
fs, 1.2 V, 27 C                    11.9         0.168
fs, 1.08 V, -20 C                  20.8         0.151
fs, 1.2 V, -20 C                   33.6         0.161
fs, 1.32 V, -20 C                  50.1         0.166
slow, 10 mismatch samples          32.9 (3      0.032 to 0.086
                                   sigma)
fs, 1.2 V, -20 C, 10 samples       not run      0.009 to 0.173
fs and sf, -20 and 85 C, 1.08      not run      0.151 to 0.248
and 1.32 V
=================================  ===========  ==========

``make mixed`` and ``make mismatch`` made the runs above (crossed-corners.rst,
mismatch.rst), and the fs row at 27 C is the single conversion of ``make
crossed`` run alone. The comparator bench under
mismatch is part of CI (comparator_residue), and the README gives its worst
sample.
