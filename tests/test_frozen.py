import numpy as np
import pytest

from dapcdc.frozen import frozen_error, schedule, weights
from dapcdc.measure import MeasureError


def test_weights_cancel_a_common_error():
    for c_x in (0.2e-12, 1e-12, 2e-12):
        w = weights(c_x)
        assert w.sum() == pytest.approx(0.0, abs=1e-24)
    # at Cx = C_ref the offset phase drops out and the other two weigh C_off + C_ref
    assert weights(2e-12) == pytest.approx([0.0, -2.5e-12, 2.5e-12])


def test_white_noise_on_one_sample():
    freq = np.linspace(1e3, 1e6, 2001)
    density = np.full_like(freq, 2e-7)
    # one sample of weight 1: the rms is the density times the root of the band
    assert frozen_error(freq, density, [0.0], [1.0]) == pytest.approx(2e-7 * np.sqrt(999e3))


def test_two_samples_of_opposite_weight():
    freq = np.linspace(10.0, 2e5, 400001)
    density = np.full_like(freq, 1e-6)
    delta = 1e-4
    # |1 - exp(j 2 pi f delta)|^2 = 2 - 2 cos(2 pi f delta)
    expected = 1e-12 * (2 * (freq[-1] - freq[0])
                        - (np.sin(2 * np.pi * freq[-1] * delta)
                           - np.sin(2 * np.pi * freq[0] * delta)) / (np.pi * delta))
    got = frozen_error(freq, density, [0.0, delta], [1.0, -1.0])
    assert got == pytest.approx(np.sqrt(expected), rel=1e-4)
    # the order of the samples does not matter, their spacing does
    assert frozen_error(freq, density, [delta, 0.0], [-1.0, 1.0]) == pytest.approx(got)


def test_sub_phases_split_the_weights_and_keep_the_order():
    times, w = schedule(1e-12, 64, 16)
    assert len(times) == 48 and np.all(np.diff(times) > 0)
    assert w.sum() == pytest.approx(0.0, abs=1e-24)
    assert w[:3] == pytest.approx(weights(1e-12) / 16)
    with pytest.raises(MeasureError):
        schedule(1e-12, 64, 5)


def test_a_garbled_spectrum_fails():
    with pytest.raises(MeasureError):
        frozen_error([1.0], [1.0], [0.0], [1.0])
    with pytest.raises(MeasureError):
        frozen_error([2.0, 1.0], [1.0, 1.0], [0.0], [1.0])
    with pytest.raises(MeasureError):
        frozen_error([1.0, 2.0], [1.0, np.nan], [0.0], [1.0])
