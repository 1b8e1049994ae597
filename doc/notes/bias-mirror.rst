dapcdc_bias: NMOS pair and output mirrors
=========================================

The first cut was the usual NMOS beta multiplier (NMOS pair 4u/4u with K = 8,
PMOS 1:1 mirror) with plain 4u/4u NMOS outputs. In an operating-point run at
tt 27 C (scratch deck, schematic) the IB_ISRC copy went from 1.36 to 1.77 uA
as its drain moved from 0.3 to 1.2 V. A sweep of single lv NMOS devices at
1 uA showed that the device is the cause and not the sizing. Even at L = 16 um
the drain current rises by 25% from 0.2 to 1.2 V, while a PMOS of the same size
changes by under 2%. A self-cascode made of weak-inversion devices did not help
(4 to 10% over the same range at the fast corner).

We moved the weak-inversion pair to the PMOS side and built every NMOS mirror
from self-cascode units whose bottom device runs in moderate inversion (2u/8u
under 16u/1u). IB_ISRC now changes by 1.1% from 0.3 V to AVDD at tt, slow and
fast (DC sweep, schematic).

A second problem showed up in the scaled outputs. Narrower copies (1u/8u and
0.5u/8u bottoms) gave 0.475 and 0.241 of the unit current at tt, and 0.449
and 0.206 at slow, so the model does not scale these narrow devices with W.
Stacking two or four full-width bottoms in series gives 0.508 and 0.255, and
this moves by under 1% across the corners (DC operating point, schematic).
