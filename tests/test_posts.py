import numpy as np

from dapcdc import accuracy, convert, inl
from test_measure import write_conversion


def write_accuracy_files(folder, t_off=2e-6, t_ref=6e-6):
    """Phase periods proportional to C_off + C_sel with C_off 1 pF, C_ref 2 pF."""
    for c_x in accuracy.CASES_PF:
        t_x = t_off * (1 + c_x)
        write_conversion(folder / f"accuracy_{c_x:.1f}p.dat", t_off, t_ref, t_x)


def figures(text):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in text.splitlines() if "=" in line)}


def test_accuracy_post_reads_known_periods(tmp_path, monkeypatch, capsys):
    write_accuracy_files(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert accuracy.main() == 0
    out = figures(capsys.readouterr().out)
    assert out["m_1p0"] == np.float64(out["m_1p0"])
    assert abs(out["m_1p0"] - 0.5) < 1e-3
    assert out["error_ff"] < 2.0
    assert out["edges_extra"] == 0 and out["edges_missing"] == 0


def test_accuracy_post_fails_on_a_missing_file(tmp_path, monkeypatch):
    write_accuracy_files(tmp_path)
    (tmp_path / "accuracy_1.0p.dat").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert accuracy.main() == 1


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


def test_inl_deck_is_the_accuracy_deck_for_one_cx():
    text = inl.deck_text(0.38, "/h/header.spice", "/h/cells.spice")
    assert text.splitlines()[0].startswith("* dapcdc accuracy")
    assert ".include /h/header.spice" in text and ".include /h/cells.spice" in text
    assert text.rindex(".param cx=0.38p") > text.index(".include benches/dut.sp")
    assert "alterparam" not in text
    assert text.count("tran 5n 138u 0 1n uic") == 1
