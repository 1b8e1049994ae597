Model periods: the first half period after reset
================================================

The real-number model (model/dapcdc_pm.sv) first gave every half period the
same length,

    t_half = AVDD C_sel / I_side + 2 (C_in + C_int) / g_m + 2 t_d

and the model bench (python/dapcdc/model.py) compares its mean phi period
with the transistors' in an offset and a reference phase at N = 4. The
parameters come from the bench's block decks at the same corner.

The bench then missed the specification's 2% at every corner, by 2.8% to 3.5%. The
later periods of each phase agree within 0.5%, and the miss comes from the
first one. A phase starts from reset, with SENSE at V_X and the comparator
just released. In the loop's steady state SENSE sits I/g_m off V_X at each
crossing, on the other side at every other crossing, and each decision lets
VINT overshoot for t_d before the current turns. The first half period has
only one of those two charges to remove and no overshoot to take back, so it
is shorter by about

    (C_in + C_int) / g_m + t_d

(strictly, the delay of the falling decision that would have started it, in
place of t_d). The model had no such term, so its mean period over four
periods was too long by a quarter of that.

All transistor figures below are from the model bench, ``signoff sim
signoff/dapcdc.toml model --corner CORNER``, with the core's extracted
layout and the other blocks' schematics (C_x = 1 pF, N = 4, middle trim
code). The model figures are from the same runs.

====================================  ==========  ==========  ==========
Figure                                tt          slow        fast
====================================  ==========  ==========  ==========
offset phase, first interval (us)     1.968       2.551       1.509
offset phase, later intervals (us)    2.226       2.859       1.713
reference phase, first interval (us)  6.826       8.520       5.426
reference phase, later intervals (us) 7.083       8.828       5.628
first interval short by (us)          0.257       0.308       0.203
(C_in + C_int)/g_m + t_d (model)      0.254       0.305       0.210
model period, offset (us)             2.231       2.861       1.721
model period, reference (us)          7.091       8.833       5.639
period_error_pct                      3.21        2.84        3.55
error against the later intervals     0.23        0.06        0.46
====================================  ==========  ==========  ==========

The shortfall is the same in every phase, so it cancels in M, and the model's
M and INL are not affected by it. Each of the model's phase times is too long
by the whole shortfall, which is about 8 counts of the 32 MHz clock at tt.

The fix is in the model: the first half period after each run edge carries
half the loop term, AVDD C_sel / I_sink + (C_in + C_int) / g_m + t_d. With it
the same bench gives period_error_pct of 0.274% at tt and 0.39% at fast
(``signoff sim signoff/dapcdc.toml model --corner tt`` and ``--corner fast``,
extracted core, other blocks as schematics, on the tree that adds the term).
The logic bench computes the counts it expects with the same half term.
