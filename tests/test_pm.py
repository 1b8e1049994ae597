import math
import shutil
from pathlib import Path

import pytest

from dapcdc.measure import MeasureError
from dapcdc.pm import MODEL_BENCH, capacitance_pf, run_model
from dapcdc.resolution import spread_ff


def test_capacitance_from_counts():
    assert capacitance_pf(100, 300, 200) == pytest.approx(1.0)
    assert capacitance_pf(100, 300, 400) == pytest.approx(3.0)


def test_capacitance_needs_reference_above_offset():
    with pytest.raises(MeasureError):
        capacitance_pf(300, 100, 200)


def test_spread_known_answer():
    assert spread_ff([1.0, 1.002]) == pytest.approx(1000 * 0.002 / math.sqrt(2))
    assert spread_ff([1.002, 1.0]) == pytest.approx(spread_ff([1.0, 1.002]))


def test_spread_needs_two_values():
    with pytest.raises(MeasureError):
        spread_ff([1.0])


def test_unknown_parameter_fails(tmp_path):
    with pytest.raises(MeasureError):
        run_model({"i_sinkk": 1e-6}, tmp_path, 1, [1.0])


def test_uneven_sensor_row_fails(tmp_path):
    with pytest.raises(MeasureError):
        run_model({}, tmp_path, 1, [0.5, 1.0, 2.0])


@pytest.mark.skipif(shutil.which("vvp") is None or not Path(MODEL_BENCH).is_file(),
                    reason="needs vvp and make rtl")
def test_model_counts_follow_current(tmp_path):
    slow, periods = run_model({"i_sink": 1e-6, "i_source": 1e-6, "g_m": 1.0, "t_d": 0.0},
                              tmp_path / "slow", 1, [1.0])
    # 1.25 times the current: a shorter offset period would end in ERR, below
    # the sequencer's floor of 28 clocks
    fast, _ = run_model({"i_sink": 1.25e-6, "i_source": 1.25e-6, "g_m": 1.0, "t_d": 0.0},
                        tmp_path / "fast", 1, [1.0])
    cx, off, ref, x, err = slow[0]
    assert err == 0
    assert capacitance_pf(off, ref, x) == pytest.approx(1.0, abs=0.02)
    # drive term alone: 2 AVDD C_off / I a period
    assert periods["off"] == pytest.approx(2 * 1.2 * 0.5e-12 / 1e-6, rel=0.01)
    assert periods["ref"] == pytest.approx(2 * 1.2 * 2.5e-12 / 1e-6, rel=0.01)
    assert fast[0][4] == 0
    assert fast[0][2] == pytest.approx(ref / 1.25, rel=0.01)
