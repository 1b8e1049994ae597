dapcdc_bias design
==================

The reference is a beta multiplier built on a PMOS pair in weak inversion.
One PMOS unit (40u/2u, two fingers) is diode-connected, and eight more units
with 71 kOhm of rppd in their common source make the K = 8 side. The current is
n V_T ln 8 / R, about 72 mV over 71 kOhm at tt, so it is PTAT as the integrator
and the current sources expect. The K side sits in its own n-well tied to its
source node, because with the well on AVDD the 70 mV across the resistor
body-biases it and the drop shrinks to 60 mV. An NMOS 1:1 mirror closes the
loop, and its diode is also the gate reference of every output.

We put the pair on the PMOS side because the kit's lv NMOS has a poor output
conductance at microamp currents, even at L = 16 um (see bias-mirror.rst). Each
NMOS in the mirror and at the outputs is a self-cascode, a 2u/8u bottom device
in moderate inversion under a 16u/1u top device on the same gate. The half and
quarter outputs stack two or four bottom units in series instead of using
narrower devices.

Devices
-------

==================  ==========================================  ===============
Group               Devices                                     Current
==================  ==========================================  ===============
Core pair           XMP_diode, XMP_k0..7, pmos 40u/2u ng=2       1 uA each side
Resistor            XR_ref0..3, rppd 0.5u x 35u in series        71 kOhm at tt
Mirror, IB_ISRC     bottom nmos 2u/8u, top nmos 16u/1u           1 uA per unit
IB_INT              two bottoms in series, one top               0.5 uA
IB_CMP, IB_PHASE    four bottoms in series, one top              0.25 uA
Start-up pull-up    XMU_pull0..4, pmos 0.15u/20u in series       7 to 49 nA
Start-up sense      XMU_sense, nmos 0.15u/8u                     off when dead
Kick                XMU_kick, nmos 0.15u/0.13u                   under 1 nA running
==================  ==========================================  ===============

Start-up and power-down
-----------------------

The node ``start`` is pulled up by a long PMOS whose gate is on ``vbn`` and
pulled down by a small NMOS on the same gate. While the loop carries less than
about a fifth of its current, ``start`` goes high and the kick device pulls
``vbp`` down, which turns the whole loop on. Once it runs, ``start`` sits at 8
to 35 mV and the kick device is off. The only static start-up current is the
pull-up, 21 nA at tt.

PD high opens both core branches, clamps ``vbp`` to AVDD and ``vbn`` to AVSS,
and disables the sense and kick paths through ``pd_b`` (an sg13g2_inv_1). Note
that ``start`` is left high during power-down on purpose, so the kick fires as
soon as PD falls and the wake does not wait for the weak pull-up.

Results
-------

All figures are from the schematic. The currents are IB_ISRC into a PMOS diode
(4u/2u) at the corner supply, from an operating-point run of the block with
diode loads on every output (scratch ngspice deck with the corner models of
the locked limits, temperature swept).

=======  ========  ========  ========
Corner   -20 C     27 C      85 C
=======  ========  ========  ========
tt       0.844 uA  1.004 uA  1.203 uA
slow     0.759 uA  0.903 uA  1.083 uA
fast     0.948 uA  1.127 uA  1.350 uA
=======  ========  ========  ========

============================  ======================  ==============================================
Figure                        Value                   Run
============================  ======================  ==============================================
Block supply current          2.02 uA                 same operating point, tt 27 C
Power-down current            20.6 nA                 20 us transient with PD high, fast 85 C
ref_settle_us                 0.66, 0.54, 0.59 us     benches/startup.sp at tt, slow, fast
pd_settle_us                  1.66, 1.86, 1.54 us     benches/startup.sp at tt, slow, fast
IB_ISRC, drain 0.3 V to AVDD  +1.1%                   DC sweep of the output at tt, slow, fast
IB_ISRC, AVDD 1.08 to 1.32 V  +0.27%                  DC sweep of AVDD, output at 0.8 V, tt 27 C
IB_ISRC mismatch              2.2% (1 sigma)          20 seeds of mos_tt_mismatch, res_typ_mismatch
============================  ======================  ==============================================

ref_settle_us counts from the end of the 10 us supply ramp and pd_settle_us
from the PD falling edge, both to the last time IB_ISRC leaves a 1% band
around its value at 60 us. The power-down current is 12.2 nA into the block
and 8.5 nA leaking through the four outputs into their loads, of which 4.2 nA
is IB_ISRC. IB_INT, IB_CMP and IB_PHASE are 0.504 and 0.253 of IB_ISRC at tt.
