"""Cx error from the reference noise that each resample of the held currents freezes.

A phase whose sample froze a relative period error e moves M C_ref by its
weight times e; the weights of the offset, reference and sensor phases sum to
zero, so noise much slower than a conversion cancels. For a stationary error
with a one-sided density S(f), sampled at times t_i with weights w_i, the rms
of the sum is the root of the integral of S(f)^2 |sum w_i exp(j 2 pi f t_i)|^2.
"""

import sys
from pathlib import Path

import numpy as np

from dapcdc.measure import C_REF_F, MeasureError

C_OFF_F = 0.5e-12
PREP_S = 3e-6
SETTLE_S = 1e-6
SUB_PHASE_PERIODS = 4

# half period at the slow corner, from the accuracy bench's offset and
# reference phases there: 1.51 us a pF plus 0.57 us
HALF_PERIOD_S_PER_F = 1.51e6
HALF_PERIOD_OFFSET_S = 0.57e-6


def weights(c_x, c_off=C_OFF_F, c_ref=C_REF_F):
    """Weights of the offset, reference and sensor phases' relative period errors."""
    m = c_x / c_ref
    return np.array([-c_off * (1 - m), -m * (c_off + c_ref), c_off + c_x])


def frozen_error(freq, density, times, sample_weights):
    """rms of the weighted sum of samples of a stationary error, from its density."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if len(freq) < 2 or len(freq) != len(density) or np.any(np.diff(freq) <= 0):
        raise MeasureError("the noise spectrum needs two or more rising frequencies")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise MeasureError("the noise spectrum holds a value that is not a density")
    phase = np.exp(2j * np.pi * np.outer(freq, times))
    gain = np.abs(phase @ np.asarray(sample_weights, dtype=float)) ** 2
    return float(np.sqrt(np.trapezoid(density ** 2 * gain, freq)))


def half_period(c_sel):
    return HALF_PERIOD_S_PER_F * c_sel + HALF_PERIOD_OFFSET_S


def schedule(c_x, periods, parts, half=half_period, c_off=C_OFF_F, c_ref=C_REF_F):
    """Sample times and weights of a conversion split into parts interleaved phases;
    half gives the half period for a selected capacitance."""
    if periods % parts:
        raise MeasureError(f"{periods} periods do not split into {parts} parts")
    c_sel = (c_off, c_off + c_ref, c_off + c_x)
    times, sample_weights, now = [], [], 0.0
    for _ in range(parts):
        for c, w in zip(c_sel, weights(c_x, c_off, c_ref)):
            times.append(now)
            sample_weights.append(w / parts)
            now += SETTLE_S + PREP_S + 2 * (periods // parts) * half(c)
    return np.array(times), np.array(sample_weights)


def main(path="isrc_noise.dat", periods=64):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        print(f"frozen: {path}: {error}", file=sys.stderr)
        return 1
    if data.shape[1] != 2:
        print(f"frozen: {path}: {data.shape[1]} columns, 2 expected", file=sys.stderr)
        return 1
    freq, density = data[:, 0], data[:, 1]
    for parts in (1, periods // SUB_PHASE_PERIODS):
        for c_x_pf in (1, 2):
            c_x = c_x_pf * 1e-12
            sigma = frozen_error(freq, density, *schedule(c_x, periods, parts))
            print(f"frozen_{c_x_pf}pf_{parts}parts_ff = {sigma * 1e15:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:2]))
