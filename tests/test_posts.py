import numpy as np
import pytest

from dapcdc import accuracy, convert, inl, runs
from dapcdc.measure import MeasureError
from test_measure import write_conversion


def figures(text):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in text.splitlines() if " = " in line)}


def fake_row(m_of, extra=0, missing=0):
    def run_row(cases_pf, folder, **options):
        return [m_of(c) for c in cases_pf], extra, missing
    return run_row


def test_accuracy_reports_the_worst_case(monkeypatch, capsys):
    # M C_ref off by +3 fF at 0.5 pF, -8 fF at 1.0 pF, 0 at 1.5 pF
    offsets = {0.5: 3e-15, 1.0: -8e-15, 1.5: 0.0}
    monkeypatch.setenv("SIGNOFF_DIR", "/nonexistent")
    monkeypatch.setattr(accuracy, "run_row",
                        fake_row(lambda c: (c * 1e-12 + offsets[c]) / 2e-12))
    assert accuracy.main() == 0
    out = figures(capsys.readouterr().out)
    assert out["error_0p5_ff"] == 3.0 and out["error_1p0_ff"] == 8.0
    assert out["error_ff"] == 8.0
    assert out["edges_extra"] == 0 and out["edges_missing"] == 0


def test_accuracy_fails_when_a_run_fails(monkeypatch):
    def broken(cases_pf, folder):
        raise MeasureError("ngspice failed")
    monkeypatch.setenv("SIGNOFF_DIR", "/nonexistent")
    monkeypatch.setattr(accuracy, "run_row", broken)
    assert accuracy.main() == 1


def test_inl_of_a_bowed_converter(monkeypatch, capsys):
    # 4 fF times u squared over a symmetric range: the best-fit line is flat at
    # the mean of the bow, so the ends sit 4 fF less that mean from it
    def bowed(c):
        u = (c - 1.1) / 0.9
        return (c * 1e-12 + 4e-15 * u * u) / 2e-12
    monkeypatch.setenv("SIGNOFF_DIR", "/nonexistent")
    monkeypatch.setattr(inl, "run_row", fake_row(bowed, missing=1))
    assert inl.main() == 0
    out = figures(capsys.readouterr().out)
    u = (np.asarray(inl.CASES_PF) - 1.1) / 0.9
    assert abs(out["inl_ff"] - (4.0 - np.mean(4.0 * u * u))) < 1e-3
    assert out["edges_missing"] == 1


def test_convert_post_takes_m_from_the_counts(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(
        "ready_ns = 17000.0\ncount_off = 300\ncount_ref = 900\ncount_x = 600\nseq_err = 0\n")
    step = 1e-8
    time = np.arange(0.0, 100e-6, step)
    start = np.where((time > 18e-6) & (time < 18.2e-6), 1.2, 0.0)
    done = np.where(time > 80e-6, 1.2, 0.0)
    # 2 uA into the supply's positive node is 2 uA drawn
    idd = np.full_like(time, -2e-6)
    write_conversion(tmp_path / "phases.dat", 2e-6, 6e-6, 4e-6)
    phases = np.loadtxt(tmp_path / "phases.dat")
    phi = np.interp(time, phases[:, 0], phases[:, 1])
    run = np.interp(time, phases[:, 0], phases[:, 3])
    np.savetxt(tmp_path / "convert.dat",
               np.column_stack([time, phi, time, run, time, start, time, done, time, idd]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert convert.main() == 0
    out = figures(capsys.readouterr().out)
    assert out["m"] == 0.5
    assert out["error_ff"] == 0.0
    assert abs(out["iavdd_ua"] - 2.0) < 1e-3


def test_convert_post_fails_on_err(tmp_path, monkeypatch):
    (tmp_path / "run.log").write_text("count_off = 300\ncount_ref = 900\ncount_x = 600\nseq_err = 1\n")
    np.savetxt(tmp_path / "convert.dat", np.zeros((4, 10)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert convert.main() == 1


def test_conversion_deck_for_a_row_of_sensors():
    text = runs.deck_text((0.2, 0.38, 0.56), "/h/header.spice", "/h/cells.spice", "/p", 1)
    assert text.splitlines()[0].startswith("* dapcdc conversion")
    assert ".include /h/header.spice" in text and ".include /h/cells.spice" in text
    assert text.rindex(".param cx_first=0.2p cx_step=0.18p") > text.index(".include benches/dut.sp")
    assert text.index(".param cx_first=0.2p") < text.index(".control")
    assert '"/p/build/sim/dapcdc_bench_ctl.vvp"' in text
    assert '"+periods=4"' in text and '"+sensors=3"' in text
    assert ".csparam maxstep=1n" in text and "$ROOT" not in text
    assert '"+shared=0"' in text
    assert '"+shared=1"' in runs.deck_text((0.2, 0.38), "/h", "/c", "/p", 1, shared=True)


def test_sensor_row_needs_even_rising_steps():
    assert runs.sensor_row((0.5, 1.0, 1.5)) == (0.5, 0.5)
    assert runs.sensor_row((1.0,))[0] == 1.0
    for bad in ((0.5, 1.0, 1.6), (1.5, 1.0, 0.5), (), tuple(0.1 * k for k in range(1, 18))):
        with pytest.raises(MeasureError):
            runs.sensor_row(bad)


def test_retry_options_follow_the_bench_own():
    text = runs.deck_text((1.0,), "/h", "/c", "/p", 10, options=runs.RETRY_OPTIONS)
    own = text.index(".option method=trap")
    retry = text.index(f".option {runs.RETRY_OPTIONS}")
    assert own < retry < text.index(".control")
    assert ".option method=gear" not in runs.deck_text((1.0,), "/h", "/c", "/p", 10)
