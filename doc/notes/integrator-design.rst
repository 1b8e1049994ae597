Integrator design
=================

The integrator is one complementary inverter with C_int (20 pF cap_cmim, top
plate on SENSE, bottom plate on VINT) from its input to its output. The NMOS
gate is SENSE itself. The PMOS gate (net ``pgate``) is coupled from SENSE
through a 1.5 pF cap_cmim, so both devices add their g_m and the output
recovers class AB after a drive step. While RST is high, one switch shorts
SENSE to VINT and the inverter settles at its own trip point V_X. A second
switch ties ``pgate`` to the PMOS diode on IB_INT (0.5 uA sunk by the bias
block), so the inverter current is 7.5 times the reference current and does
not depend on AVDD. When RST falls both switches open and ``pgate`` holds its
charge on the coupling capacitor.

Devices
-------

=========  ==============================  ==========================================
Device     Size                            Why
=========  ==============================  ==========================================
XMN        nmos 1.2u/0.18u                 V_X above 0.30 V at fast, g_m 63 uS there
XMP        pmos 37.5u/0.35u, 15 fingers    weak inversion, most of the g_m
XMD        pmos 5u/0.35u, 2 fingers        diode, 15:2 mirror, about 4 uA in XMP
XCC        cap_cmim 31.6u x 31.6u          1.5 pF, 95% coupling, start-up slew
XCINT      cap_cmim 115.4u x 115.4u        20 pF, see accuracy-fast-corner.rst
XSW1       nmos 2u/0.5u, gate RST          SENSE to VINT, 5 kOhm at V_X at slow
XSW2       pmos 1u/0.13u, gate rst_b       ``pgate`` to IB_INT
Xinv       sg13g2_inv_1                    makes rst_b
=========  ==============================  ==========================================

The nets to probe are ``pgate`` (the floating PMOS gate) and ``rst_b``. The
stability deck reaches ``pgate`` by its hierarchical name, so a drawn block
must keep that net labelled.

Results
-------

All figures are from the schematic. The first five rows come from
benches/stability.sp through ``signoff sim signoff/dapcdc.toml stability``
at each corner. The bench sinks an ideal 0.5 uA from IB_INT, so the current
is not PTAT there. The table was taken with C_int at 14 pF. With 20 pF the
same bench gives a worst phase margin of 93.5, 92.8 and 94.4 degrees at tt,
slow and fast.

=============================  ======  ======  ======
Figure                         tt      slow    fast
=============================  ======  ======  ======
phase margin, reset (deg)      118.9   115.5   119.0
phase margin, integrating      94.1    93.3    95.2
g_m, integrating (uS)          172.5   193.5   152.0
V_X (V)                        0.428   0.511   0.337
inverter current (uA)          3.99    3.85    4.09
start-up from AVSS (us)        4.92    6.07    4.18
start-up from AVDD (us)        2.33    3.06    2.40
wrong-side interval (ns)       56      56      57
settling to 1 mV (ns)          582     502     701
=============================  ======  ======  ======

The g_m row is the real part of the transconductance from SENSE to VINT at
100 kHz, so it counts the PMOS through its coupling capacitor. The sum of the
device g_m values at the reset point is 177, 199 and 157 uS (scratch
operating-point deck, each corner). With the PTAT current of the real bias
(0.42 uA at -20 C, 0.60 uA at 85 C) that sum is 173 uS at slow and 182 uS at
fast, and V_X is 0.503 V and 0.348 V (same deck, IB_INT changed).

The start-up rows are the time until SENSE is within 1 mV of V_X, with SENSE
and VINT held at a rail by ``.ic`` and RST high from the first time step
(scratch start-up deck, each corner). The last two rows come from a scratch
deck that integrates with 1 uA sunk from SENSE and then steps a 2 pF drive
capacitor by 1.6 V, which moves SENSE by 197 mV. The wrong-side interval is
the time until VINT is back at its level before the step. Settling is the time
until VINT is within 1 mV of its later ramp. With a drive step of AVDD the
jump is 133 to 163 mV and the figures are 61 to 63 ns and 462 to 666 ns.

Loop gain
---------

The loop closes inside the block, so the deck cannot cut it. We take the
return ratio of the composite transconductance from the two-port at SENSE and
VINT. The transconductance is the non-reciprocal part of the admittance
matrix, and det(Y) = det(Y_recip) (1 + T) holds exactly for it. As a check we
broke a scratch copy of the block, with the inverter gates on their own
node, by the large-inductor and large-capacitor method. The integrating loop
agreed within 0.1 degree and the reset loop within 3.4 degrees, with the
two-port the higher (tt, slow and fast, schematic).

Special cases
-------------

In power-down IB_INT carries no current and the diode pulls ``pgate`` up to
within 100 mV of AVDD, provided RST is high. The block then draws 0.55 nA at
tt and 21 nA at fast (scratch power-down deck, 20 us transient, schematic).
If RST were low in power-down, ``pgate`` would float.

During a long phase ``pgate`` droops because the PMOS gate tunnels to its
drain (about 50 pA at fast). At fast ``pgate`` falls 14 mV/ms and SENSE rises
17 mV/ms with no input (scratch hold deck, 200 us after reset, schematic).
The drift puts the same charge on SENSE in the sinking and in the sourcing
half period, so it lengthens one and shortens the other and cancels in the
period to first order. At tt and slow it is below 1 mV/ms.

The DC loop gain in reset is only 12 to 17 (1 kHz, scratch loop-gain deck,
schematic), because the short NMOS has a low output resistance. The static
error that this leaves on SENSE depends only on VINT, so it is the same at
every comparator crossing and does not change the charge per half period.
