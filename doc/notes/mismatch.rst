Mismatch
========

``make mismatch`` runs, outside CI, the trim bench with 10 mismatch samples at
the slow and the fast corner, and one conversion at Cx = 1 pF, N = 4, with 10
samples at the slow corner and at fs, 1.2 V, -20 C (records/dapcdc_records.toml,
the kit's mismatch models with signoff's fixed seeds). The trim figures below
are from the run on the tree of commit 1484bea (the trim DAC in 1.5 um
fingers), with the core extracted and the other blocks schematics. The
conversions at slow and fs were run after the part's end moved ahead of the
reset ("Part end before reset"), on the tree of commit c38cad1, with the same
views; the trim was not run again then.

Trim, worst of sinking and sourcing against 1 uA after the code search at
27 C (limit 5%, aim 3.5%):

======  =======  ===========================  ==========  =================
Corner  Nominal  Samples 1 to 10              Worst       Codes of samples
======  =======  ===========================  ==========  =================
slow    1.77%    2.77 2.26 2.38 0.55 1.20     2.86%       12 to 15
                 2.47 1.63 1.03 2.86 1.22
fast    1.66%    2.02 1.72 1.73 1.67 0.73     2.87%       3 to 6
                 0.51 1.12 0.77 1.52 2.87
======  =======  ===========================  ==========  =================

One conversion at 1 pF, \|M C_ref - C_x\| (limit 20 fF, aim 14 fF), on c38cad1:

==========  ========  ==================================  ========
Corner      Nominal   Samples 1 to 10                     Worst
==========  ========  ==================================  ========
slow        0.071 fF  0.058 0.077 0.073 0.032 0.077       0.086 fF
                      0.044 0.086 0.034 0.043 0.069
fs, 1.2 V,  0.161 fF  0.154 0.173 0.167 0.140 0.160       0.173 fF
-20 C                 0.145 0.009 0.171 0.158 0.168
==========  ========  ==================================  ========

Before the part's end moved, these corners gave 32.9 fF at slow with 3 sigma
offsets on the comparator's XMn1 and XMaz1 and 33.6 fF at fs, 1.2 V, -20 C
(nominal). The spread of the first-period shortfall across the three phases
was 0.55 to 1.01 ns at slow and 0.50 to 2.34 ns at fs; 2.34 ns at N = 4 is
about 0.24 fF of M C_ref.

An earlier run of 3 samples at tt and fast, on 1484bea, gave 0.41 to 0.46 fF
and 0.42 to 0.44 fF.

Every sample meets its row, and the trim's 3.5% aim (design review C4) is met
at both corners. Two of the ten slow samples (1 and 4) trim to code 15, the
top of the range, and sample 1 is left at 2.8%, more than half a step (1.6%):
the current at code 8 runs 14% low at the slow corner, and mismatch uses up
the rest of the +23% range. A sample further out would stay off by more; that
is a limit of the trim range at the slow corner, listed in the README.

The mismatch run on the tree before the DAC change (commit 3f17136, 0.5 um
DAC fingers) gave a worst trim of 4.55% at slow and 2.75% at fast, and 0.34 to
0.40 fF (tt) and 0.38 to 0.40 fF (fast) for the conversions. The seeds are the
same; the trim figures moved with the DAC's fingers, whose mismatch differs.

CI draws the trim bench's 10 mismatch samples at tt only (trim_mismatch).
