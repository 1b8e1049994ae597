import math

import numpy as np
import pytest

from dapcdc import model
from dapcdc.measure import MeasureError
from dapcdc.model import (
    core_names, crossing_noise, equivalent_rms, half_period, loop_delays, mean_current_density,
    period_error_pct, phase_periods, pulse_widths, read_results, read_spectrum, sensitivity,
    split_common,
)

PARAMETERS = {"avdd": 1.2, "c_off": 0.5e-12, "c_ref": 2e-12, "c_sense": 12e-12, "c_int": 20e-12,
              "i_sink": 1e-6, "i_source": 1e-6, "g_m": 150e-6, "t_d": 50e-9}


def loop_wave(delay_rising, delay_falling, half=1e-6, cycles=3, step=1e-9):
    """An ideal loop: VINT ramps 50 mV/us through 0.4 V, phi follows each crossing late."""
    time = np.arange(0.0, 2 * cycles * half + half, step)
    vint = np.empty_like(time)
    phi = np.empty_like(time)
    for k, t in enumerate(time):
        cycle, rest = divmod(t, 2 * half)
        rising = rest < half
        within = rest if rising else rest - half
        vint[k] = 0.4 + 5e4 * (within - half / 2) * (1 if rising else -1)
        delay = delay_falling if rising else delay_rising
        # phi is low from a rising crossing plus its delay to a falling one plus its delay
        phi[k] = 1.2 if (rising and within < half / 2 + delay_rising) else 0.0
        if not rising and within >= half / 2 + delay_falling:
            phi[k] = 1.2
    return time, vint, phi


def test_loop_delays_keep_each_direction():
    time, vint, phi = loop_wave(40e-9, 55e-9)
    rising, falling = loop_delays(time, vint, phi, 0.4, 0.0)
    assert len(rising) >= 2 and len(falling) >= 2
    assert rising == pytest.approx([40e-9] * len(rising), abs=2e-9)
    assert falling == pytest.approx([55e-9] * len(falling), abs=2e-9)
    # swapped delays come out swapped
    rising, falling = loop_delays(*loop_wave(55e-9, 40e-9), 0.4, 0.0)
    assert np.mean(rising) == pytest.approx(55e-9, abs=2e-9)
    assert np.mean(falling) == pytest.approx(40e-9, abs=2e-9)


def test_loop_delays_leave_out_crossings_before_start():
    time, vint, phi = loop_wave(40e-9, 55e-9)
    all_rising, _ = loop_delays(time, vint, phi, 0.4, 0.0)
    later_rising, _ = loop_delays(time, vint, phi, 0.4, 2e-6)
    assert len(later_rising) == len(all_rising) - 1


def test_pulse_widths_after_start():
    time = np.arange(0.0, 10e-6, 1e-9)
    blank = np.zeros_like(time)
    blank[(time >= 1e-6) & (time < 1.18e-6)] = 1.2
    blank[(time >= 3e-6) & (time < 3.24e-6)] = 1.2
    blank[(time >= 5e-6) & (time < 5.18e-6)] = 1.2
    assert pulse_widths(time, blank, 0.0) == pytest.approx([180e-9, 240e-9, 180e-9], abs=2e-9)
    assert pulse_widths(time, blank, 2e-6) == pytest.approx([240e-9, 180e-9], abs=2e-9)


def phases(windows, step=1e-9):
    """run windows (start, end, first interval, later interval) with phi rising at each
    start + 5 ns and then at the given intervals."""
    stop = max(end for _, end, _, _ in windows) + 1e-6
    time = np.arange(0.0, stop, step)
    run = np.zeros_like(time)
    phi = np.zeros_like(time)
    for start, end, first, later in windows:
        run[(time >= start) & (time < end)] = 1.2
        rise = start + 5e-9
        edges = [rise]
        while edges[-1] < end:
            edges.append(edges[-1] + (first if len(edges) == 1 else later))
        for edge in edges:
            phi[(time >= edge) & (time < edge + min(first, later) / 2) & (time < end)] = 1.2
    return time, phi, run


def test_phase_periods_count_the_short_first_interval():
    time, phi, run = phases([(1e-6, 11e-6, 1.8e-6, 2.2e-6), (14e-6, 50e-6, 6.8e-6, 7.1e-6)])
    means, intervals = phase_periods(time, phi, run, 4)
    assert means == pytest.approx([(1.8e-6 + 3 * 2.2e-6) / 4, (6.8e-6 + 3 * 7.1e-6) / 4],
                                  abs=3e-9)
    assert intervals[0] == pytest.approx([1.8e-6, 2.2e-6, 2.2e-6, 2.2e-6], abs=3e-9)


def test_phase_periods_fail_without_forced_edge_or_periods():
    time, phi, run = phases([(1e-6, 6e-6, 2.2e-6, 2.2e-6)])
    with pytest.raises(MeasureError):
        phase_periods(time, phi, run, 4)
    time, phi, run = phases([(1e-6, 11e-6, 2.2e-6, 2.2e-6)])
    phi[(time > 0.9e-6) & (time < 1.5e-6)] = 0.0
    with pytest.raises(MeasureError):
        phase_periods(time, phi, run, 4)
    with pytest.raises(MeasureError):
        phase_periods(time, phi, np.zeros_like(time), 4)


def test_period_error_picks_the_worse_phase_in_either_order():
    transistor = {"off": 2.0e-6, "ref": 7.0e-6}
    assert period_error_pct({"off": 2.06e-6, "ref": 7.07e-6}, transistor) == pytest.approx(3.0)
    assert period_error_pct({"off": 2.02e-6, "ref": 7.21e-6}, transistor) == pytest.approx(3.0)
    # a sign does not hide an error, and the transistor is the reference
    assert period_error_pct({"off": 1.94e-6, "ref": 7.0e-6}, transistor) == pytest.approx(3.0)
    assert period_error_pct({"off": 4.0e-6, "ref": 7.0e-6}, transistor) == pytest.approx(100.0)
    assert period_error_pct({"off": 2.0e-6, "ref": 7.0e-6, "x": 1.0}, transistor) == 0.0


def test_period_error_fails_on_a_missing_or_bad_period():
    with pytest.raises(MeasureError):
        period_error_pct({"off": 2e-6}, {"off": 2e-6, "ref": 7e-6})
    with pytest.raises(MeasureError):
        period_error_pct({"off": 2e-6, "ref": math.nan}, {"off": 2e-6, "ref": 7e-6})
    with pytest.raises(MeasureError):
        period_error_pct({"off": 2e-6, "ref": 7e-6}, {"off": 0.0, "ref": 7e-6})


def test_sensitivity_knows_the_sign():
    assert sensitivity(1.0e-6, 1.007e-6, 0.386, 0.387) == pytest.approx(7.0)
    assert sensitivity(1.0e-6, 0.997e-6, 0.528, 0.527) == pytest.approx(3.0)
    with pytest.raises(MeasureError):
        sensitivity(1.0e-6, 1.007e-6, 0.386, 0.386)
    with pytest.raises(MeasureError):
        sensitivity(0.0, 1.007e-6, 0.386, 0.387)


def test_split_common_recovers_both_parts():
    common, side = 3e-4, 2e-4
    each = math.hypot(common, side)
    mean = math.sqrt(common ** 2 + side ** 2 / 2)
    assert split_common(each, each, mean) == pytest.approx((common, side))
    # unequal sides, in either order
    sink, source = math.hypot(common, 1e-4), math.hypot(common, 3e-4)
    mean = math.sqrt(common ** 2 + (1e-8 + 9e-8) / 4)
    for first, second in ((sink, source), (source, sink)):
        got_common, got_side = split_common(first, second, mean)
        assert got_common == pytest.approx(common, rel=0.05)
        assert got_side ** 2 == pytest.approx((1e-8 + 9e-8) / 2)
    # fully common
    assert split_common(1e-3, 1e-3, 1e-3) == pytest.approx((1e-3, 0.0))
    with pytest.raises(MeasureError):
        split_common(1e-3, math.nan, 1e-3)


def test_mean_current_density_follows_the_gates_signs():
    gn, gp = np.array([2e-6]), np.array([3e-6])
    # gp falls as gn rises: both currents rise together
    together = mean_current_density(gn, gp, gn + gp, 7.0, 4.0)
    assert together == pytest.approx([(7.0 * 2e-6 + 4.0 * 3e-6) / 2])
    # gp rises with gn: the currents move apart
    apart = mean_current_density(gn, gp, gp - gn, 7.0, 4.0)
    assert apart == pytest.approx([abs(7.0 * 2e-6 - 4.0 * 3e-6) / 2])
    uncorrelated = mean_current_density(gn, gp, np.hypot(gn, gp), 7.0, 4.0)
    assert uncorrelated == pytest.approx([np.hypot(7.0 * 2e-6, 4.0 * 3e-6) / 2])


def test_equivalent_rms_of_white_noise():
    freq = np.linspace(1.0, 1e6, 200001)
    density = np.full_like(freq, 1e-7)
    times = [0.0, 1e-3, 2e-3]
    weights = [-1.0, -1.0, 2.0]
    # samples far apart: white noise gives independent draws of density x root(band)
    assert equivalent_rms(freq, density, times, weights) == pytest.approx(1e-7 * math.sqrt(1e6),
                                                                          rel=0.01)
    assert equivalent_rms(freq, 2 * density, times, weights) == pytest.approx(2e-4, rel=0.01)
    with pytest.raises(MeasureError):
        equivalent_rms(freq, density, times, [0.0, 0.0, 0.0])


def test_crossing_noise_refers_through_the_gain():
    freq = np.linspace(100.0, 1e7, 400001)
    density = np.full_like(freq, 1e-6)
    got = crossing_noise(freq, density, 10.0, 1e-3)
    assert got == pytest.approx(1e-6 * math.sqrt(1e7) / 10.0, rel=0.01)
    assert crossing_noise(freq, density, 20.0, 1e-3) == pytest.approx(got / 2, rel=1e-9)
    # noise much slower than the interval cancels
    slow = np.where(freq < 1e3, 1e-3, 0.0)
    assert crossing_noise(freq, slow, 10.0, 1e-6) < 1e-3 * math.sqrt(1e3) / 10 / 100
    with pytest.raises(MeasureError):
        crossing_noise(freq, density, 0.0, 1e-3)
    with pytest.raises(MeasureError):
        crossing_noise(freq, -density, 10.0, 1e-3)


def test_half_period_of_the_model():
    # 1.2 V x 0.5 pF / 1 uA + 2 x 35.5 pF / 150 uS + 2 x 50 ns
    expected = 0.6e-6 + 2 * 35.5e-12 / 150e-6 + 100e-9
    assert half_period(PARAMETERS, 0.5e-12, 1e-12) == pytest.approx(expected)
    unequal = dict(PARAMETERS, i_sink=0.5e-6)
    assert half_period(unequal, 0.5e-12, 1e-12) == pytest.approx(expected + 0.6e-6 / 2)


def test_results_must_all_be_there_and_be_numbers():
    text = "result vx 0.4289\nresult g_m 1.73e-04\nother line\n"
    assert read_results(text, ("vx", "g_m")) == {"vx": 0.4289, "g_m": 1.73e-4}
    with pytest.raises(MeasureError):
        read_results(text, ("vx", "c_int"))
    with pytest.raises(MeasureError):
        read_results("result vx \n", ("vx",))
    with pytest.raises(MeasureError):
        read_results("result vx 0.4x\n", ("vx",))
    with pytest.raises(MeasureError):
        read_results("result vx nan\n", ("vx",))
    with pytest.raises(MeasureError):
        read_results("result vx 0.4\nresult vx 0.5\n", ("vx",))


def test_spectrum_files(tmp_path):
    good = tmp_path / "good.dat"
    good.write_text(" 1.0e2 1.0e-6\n 1.0e3 5.0e-7\n")
    freq, value = read_spectrum(good)
    assert list(freq) == [100.0, 1000.0] and list(value) == [1e-6, 5e-7]
    for text in (" 1.0e2 1.0e-6 3\n 1.0e3 5.0e-7 3\n", " 1.0e3 1.0e-6\n 1.0e2 5.0e-7\n",
                 " 1.0e2 nan\n 1.0e3 5.0e-7\n", "no numbers here\n"):
        bad = tmp_path / "bad.dat"
        bad.write_text(text)
        with pytest.raises(MeasureError):
            read_spectrum(bad)
    with pytest.raises(MeasureError):
        read_spectrum(tmp_path / "missing.dat")


def test_core_names_follow_the_netlist():
    line = "Lgate xcore.xint.pgate gate_set 1e9\nI1 0 xcore.xisrc.gn 1n\n"
    flat = "X10 SENSE xint_pgate cap_cmim l=31.6u w=31.6u\n"
    assert core_names(line, flat) == "Lgate xcore.xint_pgate gate_set 1e9\nI1 0 xcore.xisrc_gn 1n\n"
    assert core_names(line, "Xint AVDD AVSS SENSE VINT RST IB_INT dapcdc_integrator\n") == line


def test_decks_get_the_corner_and_parameters(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "BENCHES", tmp_path)
    (tmp_path / "model_try.sp").write_text("* title\nR1 a 0 1k\n.control\nop\n.endc\n.end\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    text = model.deck_text("try", "/h.spice", netlist, {"vx": 0.43})
    lines = text.splitlines()
    assert lines[:3] == ["* title", ".include /h.spice", f".include {netlist}"]
    assert text.index(".param vx=0.43") < text.index(".control")
    (tmp_path / "model_broken.sp").write_text("* title\nR1 a 0 1k\n.end\n")
    with pytest.raises(MeasureError):
        model.deck_text("broken", "/h.spice", netlist)


def test_bench_fails_without_its_environment(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model.main() == 1
    assert "model:" in capsys.readouterr().err


def fake_bench(monkeypatch, tmp_path, model_periods, loop_periods):
    parameters = dict(PARAMETERS, t_blank=250e-9, c_int=20e-12, v_cross=1e-4, i_common=1e-3,
                      i_side=5e-4, loop_frozen=1e-3)

    def block_parameters(folder):
        (folder / model.PARAMETER_FILE).write_text('{"details": {"v_x": 0.43}}')
        return parameters

    def run_model(values, folder, nsel, cx_pf):
        # the comparison runs the model with its noise off
        assert all(values[name] == 0.0 for name in model.NOISE_PARAMETERS)
        assert (nsel, list(cx_pf)) == (1, [1.0])
        return [], dict(model_periods, x=5e-6)

    def transistor_periods(folder):
        intervals = {phase: np.full(4, value) for phase, value in loop_periods.items()}
        return loop_periods, intervals

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(model, "block_parameters", block_parameters)
    monkeypatch.setattr(model, "run_model", run_model)
    monkeypatch.setattr(model, "transistor_periods", transistor_periods)


def test_bench_prints_the_worse_phase(monkeypatch, tmp_path, capsys):
    fake_bench(monkeypatch, tmp_path, {"off": 2.02e-6, "ref": 7.35e-6},
               {"off": 2.0e-6, "ref": 7.0e-6})
    assert model.main() == 0
    out = capsys.readouterr().out
    figures = [line for line in out.splitlines() if " = " in line]
    assert figures == ["period_error_pct = 5.000"]
    assert "param g_m 0.00015" in out and "param period_ref_transistor 7e-06" in out


def test_bench_fails_when_a_part_fails(monkeypatch, tmp_path):
    fake_bench(monkeypatch, tmp_path, {"off": 2.0e-6}, {"off": 2.0e-6, "ref": 7.0e-6})
    assert model.main() == 1

    def broken(folder):
        raise MeasureError("ngspice failed")
    fake_bench(monkeypatch, tmp_path, {"off": 2.0e-6, "ref": 7e-6}, {"off": 2.0e-6, "ref": 7e-6})
    monkeypatch.setattr(model, "block_parameters", broken)
    assert model.main() == 1
