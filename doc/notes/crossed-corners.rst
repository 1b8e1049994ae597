Crossed corners
===============

The specification's corners put slow transistors with cold, low supply and
slow passives, and fast transistors with hot, high supply and fast passives.
Each block's shortest bench also ran once at the crossings that the ranges
allow: slow and cold at the high supply, fast and hot at the low supply, slow
transistors with fast passives and the reverse, and the two mixed processes at
1.2 V and 27 C. ``make crossed`` runs them from records/dapcdc_records.toml,
which restates the specification's limits for these corners. The core is the
extracted layout, the other blocks schematics. The runs were made on the tree
of commit 3f17136, before the trim DAC's fingers were widened
(isrc-trim-range.rst), so the trim figures below are for the 0.5 um DAC; they
were not repeated.

=======================  ==========  ==========  ==========  ==========  ======  ======
Figure (limit)           ss, 1.32 V  ff, 1.08 V  ss, res     ff, res     sf      fs
                         -20 C       85 C        and cap     and cap
                                                 bcs         wcs
=======================  ==========  ==========  ==========  ==========  ======  ======
trim, % (5)              0.99        0.93        1.43        1.04        0.83    0.54
droop, % (0.5)           0.067       0.132       0.122       0.078       0.026   0.012
margins, % (reported)    0.94        0.99        0.35        1.02        0.85    0.94
phase margin, deg (60)   92.8        94.4        93.3        93.9        93.4    93.6
reference start, us (20) 0.77        0.58        0.15        0.71        0.68    0.57
integrator start, us     6.96        3.38        5.71        4.34        5.07    4.72
(10)
comparator drift, mV     -0.05       -6.00       -0.01       -7.81       -0.53   -0.32
(reported)
one conversion at        0.61        0.46        0.34        0.53        0.42    11.93
1 pF, fF (20)
=======================  ==========  ==========  ==========  ==========  ======  ======

Every row is met at every crossing. The trim bench searches at 27 C, as the
specification's trim rows do, so its figures differ from the others' corner
temperature.

One figure stood out. At fs the conversion at 1 pF was 11.9 fF from its
value, where every other corner gave under 1 fF: the first period of the
sensor phase was 0.39 us short against 0.26 us in the other phases. This note
first put that on DRX's slow edge. The cause was the end of each part, where
the drive fell into the comparator's closing auto-zero and the auto-zero's
PMOS then settled downward too slowly at fs. "Part end before reset" has the
cause and the fix.

Mixed processes at the ends of temperature and supply
-----------------------------------------------------

After that fix, the single conversion and the comparator bench ran once more
at fs and sf, each at -20 C and 85 C and at 1.08 V and 1.32 V (``make
mixed``, records/dapcdc_records.toml, on the tree of commit c38cad1; the
core is the extracted layout, the other blocks schematics). The conversion is
at Cx = 1 pF, N = 4, with M from the phi1 edge times. The spread is that of
the first-period shortfall across the three phases. The comparator bench ends
a part with the drive high, resets as dapcdc_seq does, and reads cin - o1 at
the following run edge (the residue), VINT at the first crossing after it
against the reset level, and
the trip point's drift over 1.5 ms.

===========  ==========  ==========  ==========  ===========  ===========
Corner       error, fF   spread, ns  cin - o1,   first        drift, mV
             (20)                    mV          crossing,
                                                 mV
===========  ==========  ==========  ==========  ===========  ===========
fs -20 C     0.151       0.83        0.23        1.51         -0.14
1.08 V
fs -20 C     0.166       0.62        -0.45       1.58         -0.24
1.32 V
fs 85 C      0.248       1.46        2.18        1.70         -2.99
1.08 V
fs 85 C      0.181       0.77        1.86        1.85         -4.44
1.32 V
sf -20 C     0.153       0.65        0.53        1.58         -0.14
1.08 V
sf -20 C     0.156       0.68        0.58        1.60         -0.40
1.32 V
sf 85 C      0.234       1.70        0.63        1.71         -3.14
1.08 V
sf 85 C      0.196       1.31        0.91        1.77         -4.64
1.32 V
===========  ==========  ==========  ==========  ===========  ===========

The worst conversion is 0.25 fF, against 20.8 fF and 50.1 fF at fs cold
before the fix. The first crossing sits 1.5 to 1.9 mV above the reset level
at every corner, which is the comparator's delay at the VINT slope, so the
residue no longer shows in it. The drift over 1.5 ms is largest hot, as the
comparator bench has shown at the fast corner.
