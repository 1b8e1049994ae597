Comparator chatter near its trip point
======================================

The first run of the comparator bench with the PMOS tee switch (see Comparator
auto-zero leaking at the fast corner) took 215 s of CPU at the fast corner.
CMP toggled about every 60 ns whenever VINT was within a few millivolts of the
trip point: at the end of each reset, all through the slow ramps, and once or
twice after a decision at the loop's slope of 50 mV/us. The old comparator did
the same. A scratch probe at fast (comparator alone, ideal 0.25 uA bias, VINT
ramped 20 mV either side of the stored level at 2 mV/us, schematic) counted 58
CMP edges with the old comparator and 64 to 80 with the tee, where 2 were
expected.

Both stages' PMOS loads hung on the IB_CMP diode. When o2 swung, the second
stage's 4 um wide load coupled through its gate-drain capacitance into that
line, which is a high-impedance node at 0.25 uA, and the first stage's load
current moved with it. o1 moved the wrong way, the second stage swung back,
and the two stages made a relaxation oscillator around the trip point. In the
loop the phase latch takes the first edge and blanks the rest, so no count was
wrong. But the extra edges cost the bench most of its time, and a comparator
that oscillates at its trip point has no single delay to give the model.

The second stage's load now has its own gate line, fed through a 62 nA NMOS
mirror, so its kicks stay on its own gate. With a separate ideal bias on
that load the same probe counted 2 edges, and so does the final circuit at
fast. The bench now takes 25 to 30 s at each corner. The new line costs
about 0.18 uA at tt, and because its two mirrors run high the load is 3u wide
for 0.5 uA.
