Trim range too narrow at the slow corner
========================================

The first trim DAC spanned 0.83 to 1.15 of nominal in 2% steps. With the bias
block's real IB_ISRC in the trim bench, the slow corner read -13.1% at code 8
and trimmed to code 15, the top of the range. Under mismatch (10 samples,
python/dapcdc/trim.py through signoff sim at slow, schematic) two samples
ran out of range, with a worst error of 6.45% against 5%. The cause is the
reference itself, which is 10% low at the slow corner (rppd wcs) before the
sources' own losses.

The fast corner reads +13% at code 8 for the same reason (rppd bcs), so the
range must grow at both ends. The DAC now steps 3 fingers (3%) from a base of
72 fingers, which spans -25% to +22% of code 8 and keeps code 8 at 96 fingers,
where it was. A first try with a base of 76 moved code 8 up by 4% and put the
fast corner's mismatch samples at code 0 to 3, on the edge of the range. A 3%
step leaves at most 1.5% of quantization, well inside the 5% limit.

Later change: wider DAC fingers
-------------------------------

The DAC was drawn in 0.5 um fingers, and the extraction holds every finger as
a device of its own: 142 of the 434 transistors in a conversion bench. Each
Newton iteration evaluates every device, so the DAC alone cost about a fifth
of every conversion's CPU time (bench-solver-cost.rst). The fingers are now
1.5 um wide: the reference 8, the base 23 and the code fingers 1, 2, 4 and 8,
46 devices in all. A first try kept the base at 24 fingers (36 um), which
moved code 8 up by 4% and put the fast corner's mismatch samples at codes 2
to 5; one with the reference at 10 fingers of 1.25 um (12.5 um, the old
width) moved it down by 2% through the narrower fingers, and the slow
corner's samples reached code 15. With the base at 23 the trim bench
(``signoff sim signoff/dapcdc.toml trim --corner C``, extracted core) reads
-1.5%, -14.3% and +12.9% at code 8 at tt, slow and fast (before: -2.5%,
-14.9%, +11.5%), and the 10 mismatch samples at each of these corners trim to
codes 7 to 10, 12 to 15 and 3 to 6, with the worst error 1.9%, 2.9% and
2.9%.
