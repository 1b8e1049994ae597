Short-phase floor of the sequencer
==================================

The sequencer ends a conversion with ERR when a phase ends faster than any
real loop could run it, because a loop that chatters otherwise reads as a
valid count. The first floor was 32 clocks a period. At the fast corner the
convert bench's offset phase runs at 54 clocks a period with trim code 8
(count 216 at N = 4; extracted core, other blocks schematic, CI on abb7629),
and code 15 raises the current by a fifth, so we estimate about 45 clocks a
period there. That floor sat closer to a working converter than we wanted,
and it had no derivation behind it.

The floor is now derived in rtl/dapcdc_seq.sv from the shortest period the
circuit can have. Each half period moves AVDD C_off and the loop term
2 (C_off + C_ref + C_int) / g_m, and the comparator delays only add to it. We
took the lowest supply (1.08 V), C_off at its low corner (0.447 pF), C_ref
at 1.8 pF, C_int at 18 pF, the largest current (code 15 at fast and 85 C,
1.62 uA from ``make mismatch``'s trim run at fast without mismatch, on
1484bea, extracted core, plus 5% for mismatch, 1.7 uA) and the largest g_m
(194 uS at fast from the stability bench, CI on abb7629, extracted core,
plus 30%, 250 uS). That gives 284 ns of drive and 161 ns of loop term a half
period, 28 clocks a period.

Our first derivation used the drive term alone and gave 18 clocks. The logic
bench's chattering loop, which flips every 250 ns as a loop does that trips
as soon as the blanking ends, then ran 16 clocks a period plus the
synchroniser's latency and passed as a valid phase. The loop term is as real a
part of every period as the drive, so it belongs in the floor, and with it the
chattering loop ends in ERR. At the slow corner the blanking runs longer, and
a loop that chatters there at more than 28 clocks a period would not be
caught. The figures of this paragraph come from the logic bench (RTL with
the model, ``signoff sim signoff/dapcdc.toml logic``). It also converts at the
derived extreme (1.08 V, 1.62 uA,
C_off 0.447 pF, g_m 250 uS, no SENSE parasitic), where the offset phase runs
32 clocks a period without ERR.
