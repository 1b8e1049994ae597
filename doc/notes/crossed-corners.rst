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

One figure stands out. At fs the conversion at 1 pF is 11.9 fF from its
value, where every other corner gives under 1 fF. The phase times show why.
The first period of every phase is about 0.26 us shorter than the steady ones,
because the loop starts from the reset level, except the sensor phase at fs,
whose first period is 0.39 us short (4.305 us against a steady 4.693). The
steady periods agree with sf. The first
half period starts from the reset with the drive on DRX, which carries 10 pF
of the sensor's parasitic against 2 pF on DRREF, through buf_8 with its slow
PMOS. The cause was not traced further in this work. It is inside the
specification's limit with 40% margin, and it is listed in the README's known
limits.
