Reference noise frozen at each resample
=======================================

Each phase starts by sampling the replicas' gate voltages onto the hold
capacitors, and the noise on those nodes at the moment SMP falls stays in the
held currents for the whole phase. N does not average it. We estimated it from
.noise before the core was drawn, because the hold capacitors were the first
remedy that came to mind.

benches/isrc_noise.sp holds dapcdc_bias and dapcdc_core in the sampling state
(SMP high, the integrator in reset on SENSE, code 8) at the slow corner, and
takes the noise of half the sum of the sink's and the source's relative
current errors. That is the relative error of a period. The sensitivities come
from an operating point with 1 mV on each main gate: 8.3 /V for the sink and
4.2 /V for the source at slow (schematic). The kit's resistors do make noise
(body thermal and 1/f appear in the run's contributions). The reference and
the DAC's own diode give most of the noise, and much of it is flicker noise
between 1 and 100 kHz, so the frozen errors of the three phases are partly
correlated.

python/dapcdc/frozen.py weighs the error of each phase by its share of
M C_ref. The weights of the offset, reference and sensor phases sum to zero, so
noise much slower than a conversion cancels, and the spectrum is integrated
against the conversion's own sample times at the slow corner's half periods.
``make reference-noise`` runs both.

=============================  ==============  ==============
Sequence at N = 64             Cx = 1 pF       Cx = 2 pF
=============================  ==============  ==============
one sample a phase             1.91 fF rms     3.51 fF rms
2 parts of 32 periods          1.39            2.40
4 parts of 16 periods          1.06            1.31
8 parts of 8 periods           0.73            1.20
16 parts of 4 periods          0.29            1.00
32 parts of 2 periods          0.14            0.52
=============================  ==============  ==============

All figures are from the schematic at the slow corner (``make reference-noise``
on this tree; the parts rows come from the same spectrum with frozen.py).

Hold capacitance cannot reach 1 fF: the variance falls only as the hold time
constant grows, so 1 fF at 2 pF needs hold capacitors near 60 pF, with no room
in the area and a wake-up past 20 us. A filtered DAC gate line needs a series
resistance of megohms on a line that carries the DAC's gate current. A 10 MOhm
trial in the noise deck moved the operating point to the DAC's off state.

The sequence is the remedy that fits. A phase at N = 8 or more is split into
parts of four periods, and the parts of the offset, reference and sensor phases
are interleaved, each after its own reset and resample. The counts add up over
the parts as they do over the periods. Sixteen parts at N = 64 bring the error
to 0.29 fF at 1 pF and 1.0 fF at 2 pF, for a conversion about 10% longer, and
interleaving also puts the flicker noise to the frozen errors' common part,
which cancels. At N = 4 a phase is one part, so the transistor benches do not
change. The hold capacitors stay as drawn. dapcdc_seq now runs the parts,
and the model draws one frozen error a part. The resolution row, which runs
the model with its noise from .noise of the blocks at the slow corner, gives
1.41 fF at 1 pF and 1.61 fF at 2 pF at N = 64 (model, ``signoff sim
signoff/dapcdc.toml resolution --corner slow`` on 4bcb886). Most of it is the
loop's crossing noise, which enters a part twice at every inner crossing: with
the frozen current and loop-term errors set to zero, the model gave 1.32 and
1.37 fF on that run's parameters and seeds (one run_model call outside the
project's commands). The
model draws the parts' errors independently, where the spectrum above keeps
some of them correlated, so the two estimates differ in that part.
