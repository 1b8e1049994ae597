Integrator start-up too slow at the slow corner
===============================================

With a 0.5u/0.13u NMOS as the SENSE switch, SENSE was still 1.7 mV short of
V_X 12 us after a start from AVSS at the slow corner (scratch start-up deck,
slow, schematic). That switch has a gate-source voltage of only 0.57 V at V_X there
and conducts 4.2 uS, so C_int discharged slowly through it and VINT stayed
26 mV above SENSE. A 2u/0.5u NMOS conducts 195 uS at the same point because
the longer channel has the lower threshold in this kit.

The slew from AVSS was slow as well. While SENSE rises, its coupling
capacitor draws C dV/dt from the 0.5 uA diode node, which starves the PMOS
mirror. With 2 pF the start from AVSS took 7.15 us at slow. With 1.5 pF it
takes 6.07 us against the 10 us limit (same deck, with the new switch), at a
cost of under 1% of g_m.
