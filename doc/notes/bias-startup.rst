dapcdc_bias: start-up detector threshold
========================================

The first start-up sense device (nmos 1u/2u on ``vbn``) never let ``start``
rise during the supply ramp. At tt the mirror diode already sits at 0.13 V
with only 6 nA in the loop, and there the sense device sinks more than the
20 nA pull-up, so the detector reported a running loop far too early. The loop
still started by itself through its own gain, but slowly. benches/startup.sp
gave ref_settle_us = 3.69 at tt (schematic).

We made the sense device 0.15u/8u, so that it beats the pull-up only above
about a fifth of the final current. At the operating point it still sinks 4.9
to 6.5 times the pull-up current, depending on the corner. During the ramp
``start`` now rises to 0.66 V and fires the kick, and benches/startup.sp
gives ref_settle_us = 0.66 at tt, 0.54 at slow and 0.59 at fast (schematic).

The kick device was first 0.15u/1u. At the fast corner it leaked 12 nA into
``vbp`` while the loop ran, about 0.9% of the diode current, because the lv
NMOS leaks more at longer L. At 0.15u/0.13u it leaks 0.9 nA (operating point,
fast 85 C, schematic).
