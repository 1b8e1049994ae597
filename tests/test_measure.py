import numpy as np
import pytest

from dapcdc.measure import (
    MeasureError, average, conversion, crossings, edge_faults, error_ff, first_period_shortfall,
    inl_ff, phase_time, phase_times, ratio, read_figures, read_wrdata, spread,
)


def square(periods, period, start=0.0, duty=0.5, step=1e-9, low=0.0, high=1.2):
    """A phi1-like square wave that rises at start and every period after."""
    time = np.arange(0.0, start + (periods + 0.5) * period, step)
    phase = (time - start) % period
    wave = np.where((time >= start) & (phase < duty * period), high, low)
    return time, wave


def test_crossings_interpolate_and_keep_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    ramp = np.array([0.0, 1.0, 0.0, 1.0])
    assert crossings(time, ramp, 0.25) == pytest.approx([0.25, 2.25])
    assert crossings(time, ramp, 0.25, rising=False) == pytest.approx([1.75])


def test_phase_time_counts_from_run_edge_to_nth_edge_after_forced():
    # phi1 follows the run edge by 5 ns
    time, phi = square(6, 2e-6, start=1.005e-6)
    rises = crossings(time, phi, 0.6)
    duration, extra, missing = phase_time(rises, 1e-6, 20e-6, 4)
    assert duration == pytest.approx(8.005e-6, abs=2e-9)
    assert (extra, missing) == (0, 0)


def test_phase_time_needs_the_forced_edge():
    time, phi = square(6, 2e-6, start=1.5e-6)
    rises = crossings(time, phi, 0.6)
    with pytest.raises(MeasureError):
        phase_time(rises, 1e-6, 20e-6, 4)


def test_phase_time_fails_when_too_few_periods():
    time, phi = square(3, 2e-6, start=1e-6)
    with pytest.raises(MeasureError):
        phase_time(crossings(time, phi, 0.6), 1e-6, 20e-6, 4)


def test_edge_faults_find_extra_and_missing_edges():
    assert edge_faults([2.0, 2.0, 0.1, 1.9, 2.0]) == (1, 0)
    assert edge_faults([2.0, 4.0, 2.0, 2.0]) == (0, 1)
    assert edge_faults([2.0, 2.0, 6.0, 2.0]) == (0, 2)
    assert edge_faults([]) == (0, 0)


def test_ratio_and_error_know_the_answer_and_the_sign():
    # periods proportional to C_off + C_sel: C_off 1 pF, C_ref 2 pF, C_x 1 pF
    m = ratio(1.0, 3.0, 2.0)
    assert m == pytest.approx(0.5)
    assert error_ff(m, 1e-12) == pytest.approx(0.0, abs=1e-9)
    # twice the sensor time is caught, and a swapped order is not hidden
    assert error_ff(ratio(1.0, 3.0, 3.0), 1e-12) == pytest.approx(1000.0)
    assert ratio(1.0, 3.0, 0.0) == pytest.approx(-0.5)
    with pytest.raises(MeasureError):
        ratio(3.0, 1.0, 2.0)


def test_inl_of_a_straight_line_is_zero_and_of_a_bow_is_known():
    c_x = np.linspace(0.2e-12, 2.0e-12, 11)
    assert inl_ff(c_x, 1.01 * c_x + 3e-15) == pytest.approx(0.0, abs=1e-6)
    bow = 4e-15 * ((c_x - 1.1e-12) / 0.9e-12) ** 2
    # 4 fF times u squared on eleven points u from -1 to 1: the fit is 1.6 fF,
    # so the ends sit 2.4 fF from it
    assert inl_ff(c_x, c_x + bow) == pytest.approx(2.4, rel=1e-6)
    assert inl_ff(c_x[::-1], (c_x + bow)[::-1]) == pytest.approx(2.4, rel=1e-6)
    with pytest.raises(MeasureError):
        inl_ff(c_x[:2], c_x[:2])


def test_average_of_a_ramp_and_outside_the_record():
    time = np.linspace(0.0, 10.0, 11)
    assert average(time, 2.0 * time, 2.0, 4.0) == pytest.approx(6.0)
    assert average(time, 2.0 * time, 2.5, 3.5) == pytest.approx(6.0)
    with pytest.raises(MeasureError):
        average(time, time, 5.0, 12.0)


def write_conversion(path, t_off, t_ref, t_x, periods=4):
    """A wrdata file of phi1 and run for three phases of known periods."""
    step = 2e-9
    time = np.arange(0.0, 100e-6, step)
    phi = np.zeros_like(time)
    run = np.zeros_like(time)
    start = 2e-6
    for period in (t_off, t_ref, t_x):
        end = start + (periods + 1.5) * period
        run[(time >= start) & (time < end)] = 1.2
        phase = (time - start - step) % period
        phi[(time > start) & (time < end) & (phase < period / 2)] = 1.2
        start = end + 3e-6
    np.savetxt(path, np.column_stack([time, phi, time, run]))


def test_conversion_reads_three_phases_in_order(tmp_path):
    path = tmp_path / "wave.dat"
    write_conversion(path, 2e-6, 6e-6, 4e-6)
    time, wave = read_wrdata(path, ("phi", "run"))
    (t_off, t_ref, t_x), extra, missing = conversion(time, wave["phi"], wave["run"], 4)
    assert (t_off, t_ref, t_x) == pytest.approx((8e-6, 24e-6, 16e-6), abs=1e-8)
    assert ratio(t_off, t_ref, t_x) == pytest.approx(0.5, abs=1e-3)
    assert (extra, missing) == (0, 0)


def test_read_wrdata_refuses_missing_and_garbled_files(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "none.dat", ("phi",))
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("0 1\n1e-9 x\n")
    with pytest.raises(MeasureError):
        read_wrdata(garbled, ("phi",))
    short = tmp_path / "short.dat"
    short.write_text("0 1 0 2\n1e-9 1 1e-9 2\n")
    with pytest.raises(MeasureError):
        read_wrdata(short, ("phi", "run", "vdd"))


def test_read_figures_needs_every_name_as_a_number(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("count_off = 301\ncount_ref = 903\nnoise\n")
    assert read_figures(log, ("count_off", "count_ref")) == {"count_off": 301, "count_ref": 903}
    with pytest.raises(MeasureError):
        read_figures(log, ("count_off", "count_x"))
    log.write_text("count_off = nan\n")
    with pytest.raises(MeasureError):
        read_figures(log, ("count_off",))
    log.write_text("count_off = 3O1\n")
    with pytest.raises(MeasureError):
        read_figures(log, ("count_off",))


def test_phase_times_reads_every_window_in_order(tmp_path):
    path = tmp_path / "row.dat"
    step = 2e-9
    time = np.arange(0.0, 200e-6, step)
    phi = np.zeros_like(time)
    run = np.zeros_like(time)
    start = 2e-6
    periods = (2e-6, 6e-6, 3e-6, 4e-6, 5e-6)
    for period in periods:
        end = start + 4.5 * period
        run[(time >= start) & (time < end)] = 1.2
        phase = (time - start - step) % period
        phi[(time > start) & (time < end) & (phase < period / 2)] = 1.2
        start = end + 3e-6
    np.savetxt(path, np.column_stack([time, phi, time, run]))
    t, wave = read_wrdata(path, ("phi", "run"))
    times, extra, missing = phase_times(t, wave["phi"], wave["run"], 4)
    assert times == pytest.approx([4 * p for p in periods], abs=1e-8)
    assert (extra, missing) == (0, 0)
    with pytest.raises(MeasureError):
        conversion(t, wave["phi"], wave["run"], 4)
    with pytest.raises(MeasureError):
        phase_times(t, np.zeros_like(t), np.zeros_like(t), 4)


def test_first_period_shortfall_knows_its_sign():
    # forced edge at 1 us, then periods of 1.9, 2.0, 2.0 and 2.0 us
    rises = [1.0e-6, 2.9e-6, 4.9e-6, 6.9e-6, 8.9e-6]
    assert first_period_shortfall(rises, 0.99e-6, 20e-6, 4) == pytest.approx(0.1e-6)
    # a long first period is a negative shortfall
    rises = [1.0e-6, 3.2e-6, 5.2e-6, 7.2e-6, 9.2e-6]
    assert first_period_shortfall(rises, 0.99e-6, 20e-6, 4) == pytest.approx(-0.2e-6)
    # edges after the N-th do not count
    assert first_period_shortfall(rises + [9.3e-6], 0.99e-6, 20e-6, 4) == pytest.approx(-0.2e-6)


def test_first_period_shortfall_needs_the_periods():
    with pytest.raises(MeasureError):
        first_period_shortfall([1.0e-6, 3.0e-6, 5.0e-6], 0.99e-6, 20e-6, 4)
    with pytest.raises(MeasureError):
        first_period_shortfall([1.0e-6, 3.0e-6, 5.0e-6], 0.99e-6, 20e-6, 1)


def test_spread_in_either_order():
    assert spread([1.0, 4.0, 2.5]) == 3.0
    assert spread([4.0, 1.0, 2.5]) == 3.0
    with pytest.raises(MeasureError):
        spread([])
