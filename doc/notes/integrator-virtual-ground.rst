Integrator virtual ground below its floor
=========================================

The first sizing used a wide NMOS in weak inversion for the most g_m per
microampere. At 4 uA a 10u/1u NMOS sits at V_GS = 0.165 V and a 20u/1u one at
0.133 V at the fast corner, far below the 0.30 V that the sink needs for
compliance (scratch V_GS sweep, fast, schematic). A long NMOS does not help
because in this kit the threshold falls as the channel gets longer.

We used that effect the other way. A short NMOS of 1.2u/0.18u has the higher
threshold and still gives 63 uS, and V_X is 0.337 V at fast and 0.511 V at
slow (benches/stability.sp, fast and slow, schematic). The PMOS runs in weak
inversion and supplies most of the g_m, which is then 152 uS at fast.
