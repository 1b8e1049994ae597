Linearity of the model at N = 64
================================

``make linearity`` converts C_x from 0.2 to 2.0 pF in ten steps at N = 64
through the model and dapcdc_seq, with the model's parameters from the block
simulations at tt and its noise turned off. The error of each value and the
INL about the best-fit line are recorded here, and the datasheet's INL plot
shows them beside the transistors at N = 4.

=========  ==========
C_x (pF)   error (fF)
=========  ==========
0.20       -0.64
0.40       +1.93
0.60       -1.93
0.80       +0.64
1.00        0.00
1.20       +0.64
1.40       -1.29
1.60       -1.93
1.80       +0.64
2.00        0.00
=========  ==========

INL 1.94 fF, worst error 1.93 fF (model, parameters from the extracted core
and the schematics at tt, ``make linearity`` on the tree that adds the
sequencer's parts). The row restated in records/dapcdc_records.toml holds it
to the specification's 4 fF and passes.

The model itself is linear in C_x, so what is left is the counter's
quantization, and it does not shrink with N as we expected. At N = 64 each
phase is sixteen parts of four periods, and each part starts on a clock edge
and is counted from it. With the noise off, the sixteen parts of a phase are
identical and every one of them rounds the same way, so every count in the
record is a multiple of 16 and the quantization step of M C_ref stays at
3.2 fF, as at N = 4, instead of 0.2 fF.

In the converter the noise at each crossing (about 7 ns rms at a crossing at
tt from the model's v_cross, against a clock period of 31 ns) and the frozen
current errors move each part's end by a fraction of a clock, which dithers
the rounding. The resolution row, which runs the model with that noise at the
slow corner, includes the effect: 1.41 fF rms at 1 pF and 1.61 fF at 2 pF
(model, ``signoff sim signoff/dapcdc.toml resolution --corner slow`` on 4bcb886).
How much of the mean error the dither removes was not simulated. A sequencer
that starts alternate parts half a clock apart, or counts on both clock
edges, would halve the step. Neither is built.
