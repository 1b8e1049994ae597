Comparator trip point off the integrator's reset level
======================================================

The first comparator was an open-loop copy of the integrator's inverter at an
eighth of its width and current. Its trip point (DC sweep of the comparator
alone with a 0.25 uA bias, schematic) was 18 mV below V_X at tt, 54 mV below at
the fast corner and 16 mV above at the slow corner, where V_X is 0.428, 0.337
and 0.511 V (stability bench). The drain of the copy sits near mid-rail while
the integrator's NMOS sits at V_X, and the copy is at the kit's minimum width,
so neither DIBL nor the narrow-width shift track.

In the offset phase the first drive step moves VINT down by only about 94 mV
at the fast corner, so VINT was still above the trip point when the blanking
ended, and the loop ended phi1 at once. The accuracy deck at the fast corner
showed two extra phi1 edges at the start of each offset phase and an error of
378 fF at Cx = 0.5 pF.

The comparator now has an auto-zeroed input. A 0.5 pF capacitor couples VINT
to the first stage, whose input is shorted to its output during reset, so the
capacitor stores the difference between V_X and the stage's own trip point.
The switch that makes that short, and the first stage behind it, were later
changed so that the stored difference does not leak away at the fast corner
(see Comparator auto-zero leaking at the fast corner).
