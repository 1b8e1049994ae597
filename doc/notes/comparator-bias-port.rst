Comparator and one-shot bias left unconnected
=============================================

In the first loop test (scratch deck, schematic comparator and phase logic
with an ideal integrator and ideal current sources, tt), the comparator output
never rose although the integrator output ramped far past the trip point. The PMOS bias diodes of dapcdc_comparator and
of the blanking one-shot in dapcdc_phase were drawn on inner nets (vbp, ibp)
instead of on the IB_CMP and IB_PHASE ports, so the bias currents from the
reference had nowhere to go. The diodes now sit on the ports, and the same
deck oscillates with a period of 2.47 us for C_off alone, against 2.4 us from
AVDD C / I.
