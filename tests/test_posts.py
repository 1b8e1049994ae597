import numpy as np

from dapcdc import accuracy, convert, inl, runs
from dapcdc.measure import MeasureError
from test_measure import write_conversion


def figures(text):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in text.splitlines() if " = " in line)}


def fake_runs(results):
    def run_cases(cases_pf, workers):
        assert workers >= 1
        return [results(c) for c in cases_pf]
    return run_cases


def test_accuracy_reports_the_worst_case(monkeypatch, capsys):
    # M C_ref off by +3 fF at 0.5 pF, -8 fF at 1.0 pF, 0 at 1.5 pF
    offsets = {0.5: 3e-15, 1.0: -8e-15, 1.5: 0.0}
    monkeypatch.setattr(accuracy, "run_cases",
                        fake_runs(lambda c: ((c * 1e-12 + offsets[c]) / 2e-12, 0, 0)))
    assert accuracy.main() == 0
    out = figures(capsys.readouterr().out)
    assert out["error_0p5_ff"] == 3.0 and out["error_1p0_ff"] == 8.0
    assert out["error_ff"] == 8.0
    assert out["edges_extra"] == 0 and out["edges_missing"] == 0


def test_accuracy_fails_when_a_run_fails(monkeypatch):
    def broken(cases_pf, workers):
        raise MeasureError("ngspice failed")
    monkeypatch.setattr(accuracy, "run_cases", broken)
    assert accuracy.main() == 1


def test_inl_of_a_bowed_converter(monkeypatch, capsys):
    # 4 fF times u squared over the range gives 2.4 fF from the best-fit line
    def bowed(c):
        u = (c - 1.1) / 0.9
        return ((c * 1e-12 + 4e-15 * u * u) / 2e-12, 0, 1 if c == 2.0 else 0)
    monkeypatch.setattr(inl, "run_cases", fake_runs(bowed))
    assert inl.main() == 0
    out = figures(capsys.readouterr().out)
    assert abs(out["inl_ff"] - 2.4) < 1e-3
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


def test_conversion_deck_for_one_cx():
    text = runs.deck_text(0.38, "/h/header.spice", "/h/cells.spice")
    assert text.splitlines()[0].startswith("* dapcdc conversion")
    assert ".include /h/header.spice" in text and ".include /h/cells.spice" in text
    assert text.rindex(".param cx=0.38p") > text.index(".include benches/dut.sp")
    assert text.index(".param cx=0.38p") < text.index(".control")
    assert text.count("tran 5n 138u 0 1n uic") == 1
