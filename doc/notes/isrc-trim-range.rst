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
