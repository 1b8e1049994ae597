Comparator auto-zero leaking at the fast corner
===============================================

The accuracy row was met at the fast corner with little margin, 16.65 fF at
Cx = 1 pF against 20 fF, while tt and slow stayed near 2 fF. A scratch copy of
the conversion deck at fast (Cx = 1 pF, schematic) showed why. VINT, read 5 ns
before each phi1 edge, climbed from 355 to 413 mV through the reference phase,
about 1.4 mV/us, and both half periods shrank by 0.3% within the phase. The
comparator's trip point was walking away from the level it had stored.

Cause
-----

The auto-zero switch between cin and o1 was an NMOS of 0.3u/1u, which has a
low threshold in this kit, and the first stage stored only 0.18 V on cin at
the fast corner. cin follows VINT, so it swung between about 0 and 0.38 V.
While VINT was above the stored level, o1 sat near AVSS and the open switch
had V_GS = 0 with up to 0.35 V across it. The comparator alone at fast
(scratch probe, VINT held, ideal 0.25 uA bias, schematic) moved cin by -0.5
and -2.0 mV/us with VINT 50 and 150 mV above the stored level, and by +0.2 and
+1.0 mV/us with VINT below it.

A drift that is the same in both half periods cancels over a period. This one
depends on which side of the trip point VINT is on, so it does not. With the
trip point moving by d_r during a rising half period and by d_f during a
falling one, a period lasts (2 dV + d_r - d_f) C_int / I for a drive step dV.
The difference grows with the half period, so it bends M. Over a phase at
N = 256 the trip point left the comparator bench's 50 mV window (below).

Fix
---

The switch is now a PMOS tee. The PMOS on cin has its gate at AVDD while open,
at least 0.37 V above either of its ends at every corner, and its far end
(guard) is held at AVSS, so o1's rail-to-rail swing never reaches it. The tee's
second switch, from guard to o1, is a transmission gate, so only one PMOS sits
in the auto-zero loop. A PMOS passes the stored level only if that level is
well above its threshold, so the first stage's NMOS is now 0.3u/0.13u. The
short device has the higher threshold, and the stored level is 0.35, 0.45 and
0.55 V at fast, tt and slow. The second stage uses the same NMOS, so it flips
where the first stage was auto-zeroed.

A first try kept the tee but used a 0.15u/4u NMOS in the first stage (stored
level 0.39 V at fast). That moved the leak into the input gate. Its thin oxide
passed 11 pA at the stored level and 79 pA with VINT 0.2 V up (scratch probe,
fast), and the trip point still drifted by about 0.065 mV/us. The short device
has 15 times less gate area.

What is left at fast is 2 to 3 pA from the PMOS drain on cin to its n-well and
up to 2 pA through the input NMOS's drain overlap when o1 is high. Both pull
cin up, so the trip point falls by about 6 mV/ms, and nearly as fast on either
side (cin moves 0.004 to 0.010 mV/us with VINT from 150 mV above to 150 mV
below the stored level, same probe).

Results
-------

Every figure is from the schematic. The comparator bench is
benches/comparator.sp, run as a plain deck with each corner's models. Its
pattern holds VINT 0.2 V off the stored level and ramps it back through the
trip point for 1.5 ms, as long as a reference phase at N = 256.

=======================  ================  ===================  =====================
Comparator bench         Corner            Before               After
=======================  ================  ===================  =====================
trip_offset_mv           tt / slow / fast  -1.9 / -3.6 / +4.7   -0.07 / -0.20 / +0.47
trip_drift_mv            tt / slow / fast  +36.4 / +0.14 / out  -0.36 / -0.02 / -9.28
delay_up_ns              tt / slow / fast  chattered            45 / 57 / 38
delay_down_ns            tt / slow / fast  chattered            46 / 53 / 38
icmp_ua                  tt                0.89                 1.10
=======================  ================  ===================  =====================

With the old comparator the trip point at fast left the bench's 50 mV window
("out"), and its offsets are rough because it chattered (see Comparator
chatter near its trip point). icmp_ua is the comparator's supply averaged over
the loop periods, IB_CMP included. The 0.2 uA more puts the analog supply at
about 13.4 uA at tt, an estimate, since the whole converter was not rerun.
In power-down (PD and RST high, scratch deck, fast) the comparator draws 45 nA,
32 nA more than before, mostly the second stage's load leaking through its
new bias line.

The conversions are a scratch copy of the conversion deck (N = 4, M from phi1
edge times) with the other blocks as they were before this change. No extra or
missing phi1 edge was seen in any of them.

==========  =======  ==============  ==============
Corner      Cx (pF)  Before (fF)     After (fF)
==========  =======  ==============  ==============
fast        0.5      not run         2.86
fast        1.0      16.65           2.70
fast        1.5      not run         1.60
tt          1.0      not run         1.38
slow        1.0      not run         1.68
==========  =======  ==============  ==============

At fast and Cx = 1 pF, VINT at the decisions of the reference phase went from
354.5 and 365.1 mV to 416.3 and 413.1 mV before the change, and from 359.0 and
354.7 mV to 358.8 and 354.4 mV after it. The pairs differ by the comparator
delay times the slope, with opposite signs on the rising and falling
decisions. The half periods still shrink by about 0.08% within the reference
phase at fast, which the comparator no longer explains.

The fast-N, slow-P corner at 85 C, which the sign-off does not run, is the
hardest for the PMOS switch. There the bench gave trip_offset_mv = +0.22 and
trip_drift_mv = -4.91, and a scratch probe with a 2 us reset instead of 3 us
left 0.7 mV more offset. That probe held VINT still through the reset, so it
could not show what a conversion does: the drive fell at the start of the
reset and pushed cin up, and the auto-zero's PMOS brought it back down too
slowly at fs and cold, so the auto-zero did not settle with margin there
("Part end before reset"). The comparator bench now feeds VINT from the
integrator, and the part's end comes 1 us before the reset.
