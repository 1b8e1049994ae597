Held current after a long hold
==============================

The first cut cut the trim DAC's reference diode off IB_ISRC while holding
(XMref_sw, with XMref_off parking the diode at AVDD), to save its 1 uA. A
scratch deck of dapcdc_bias and dapcdc_isrc at tt (schematic, SENSE at 0.43 V,
code 8) sampled for 3 us, held the sink into SENSE for 27 us, then resampled
for 3 us as every phase does. The held current after that resample was
721 ppm above the value after a long sample, while the first 3 us sample from
the operating point was within 1.4 ppm.

The cause is the reference's output, not the hold. With its path cut, the
self-cascode output of dapcdc_bias collapses, and it needs several
microseconds to recover once SMP reconnects it. The error therefore depends on
how long the previous phase held, so each phase of a conversion ran at a
slightly different current.

The diode now stays on IB_ISRC, and the DAC's gates with it. The replicas are
still cut by their own source switches, so the DAC carries no current while
holding. The same deck gives 30 ppm after the 27 us hold. The cost is the
reference's 1 uA while awake, which is inside the supply budget.
