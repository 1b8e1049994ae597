import os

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


def write_convert(folder, done_end=80e-6, done_last=1.2, level=0.6, err=0):
    """A converter's log and waveforms: counts 300, 900 and 600, 2 uA drawn, and a DONE
    that rises at done_end to done_last, where the record ends."""
    (folder / "convert.log").write_text(
        f"ready_ns = 17000.0\ncount_off = 300\ncount_ref = 900\ncount_x = 600\n"
        f"seq_err = {err}\ndone_level = {level}\n")
    step = 1e-8
    time = np.arange(0.0, done_end + step / 2, step)
    start = np.where((time > 18e-6) & (time < 18.2e-6), 1.2, 0.0)
    done = np.zeros_like(time)
    done[-1] = done_last
    # 2 uA into the supply's positive node is 2 uA drawn
    idd = np.full_like(time, -2e-6)
    write_conversion(folder / "phases.dat", 2e-6, 6e-6, 4e-6)
    phases = np.loadtxt(folder / "phases.dat")
    phi = np.interp(time, phases[:, 0], phases[:, 1])
    run = np.interp(time, phases[:, 0], phases[:, 3])
    np.savetxt(folder / "convert.dat",
               np.column_stack([time, phi, time, run, time, start, time, done, time, idd]))


def test_convert_takes_m_from_the_counts(tmp_path):
    write_convert(tmp_path)
    out = convert.measure(tmp_path, tmp_path / "convert.log")
    assert (out["count_off"], out["count_ref"], out["count_x"]) == (300, 900, 600)
    assert out["m"] == 0.5
    assert out["error_ff"] == 0.0
    assert abs(out["iavdd_ua"] - 2.0) < 1e-3
    assert len(out["shortfalls"]) == 3


def test_convert_finds_done_just_past_the_stop_level(tmp_path):
    # The run stops at the first sample past the deck's level: a 1.15 V supply,
    # whose half is 0.575 V, and a last DONE sample of 0.5797 V.
    write_convert(tmp_path, done_last=0.5797, level=0.575)
    assert convert.measure(tmp_path, tmp_path / "convert.log")["m"] == 0.5
    # a record that ends before DONE reaches the level has no DONE edge
    write_convert(tmp_path, done_last=0.5097, level=0.575)
    with pytest.raises(MeasureError):
        convert.measure(tmp_path, tmp_path / "convert.log")


def test_convert_fails_on_err_or_a_missing_level(tmp_path):
    write_convert(tmp_path, err=1)
    with pytest.raises(MeasureError):
        convert.measure(tmp_path, tmp_path / "convert.log")
    write_convert(tmp_path)
    log = tmp_path / "convert.log"
    log.write_text(log.read_text().replace("done_level = 0.6\n", ""))
    with pytest.raises(MeasureError):
        convert.measure(tmp_path, log)


def test_convert_deck_writes_in_the_sequencer_and_the_retry():
    text = convert.deck_text("/h/header.spice", "/h/cells.spice", "/p", "method=trap", 10, nsel=2)
    assert ".include benches/sequencer.sp" not in text
    assert '"/p/build/sim/dapcdc_seq_cosim.vvp"' in text
    assert ".csparam maxstep=10n" in text
    assert text.index(".option method=trap\n") < text.rindex(".option method=trap")
    assert text.index(".param nsel=1") < text.index(".param nsel=2") < text.index(".control")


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
    gear = runs.RETRY_RUNGS[0][0]
    text = runs.deck_text((1.0,), "/h", "/c", "/p", 10, options=gear)
    own = text.index(".option method=trap")
    retry = text.index(f".option {gear}")
    assert own < retry < text.index(".control")
    assert ".option method=gear" not in runs.deck_text((1.0,), "/h", "/c", "/p", 10)


FAKE_NGSPICE = """#!/bin/sh
# stalls unless the deck asks for trapezoidal integration with a 10 ns step
if grep -q "^option {ok}" "$2" && grep -q "^step 10$" "$2"; then
    echo "phases_done_ns = 1"
else
    echo "Timestep too small; initial timepoint"
fi
"""


def fake_ngspice(tmp_path, monkeypatch, ok):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    tool = bin_dir / "ngspice"
    tool.write_text(FAKE_NGSPICE.format(ok=ok))
    tool.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_dir}:{os.environ['PATH']}")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))


def test_ladder_ends_on_the_rung_that_finishes(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "method=trap")
    folder = tmp_path / "run"
    text = runs.run_ladder(folder, "deck", lambda options, step: f"option {options}\nstep {step}\n",
                           20, "phases_done_ns")
    assert "phases_done_ns" in text
    assert (folder / "deck.sp").read_text() == "option method=trap\nstep 10\n"
    # the two stalled rungs keep their logs
    assert (folder / "deck_try1.log").is_file() and (folder / "deck_try2.log").is_file()


def test_ladder_fails_when_every_rung_stalls(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "method=never")
    with pytest.raises(MeasureError):
        runs.run_ladder(tmp_path / "run", "deck", lambda options, step: f"option {options}\n",
                        20, "phases_done_ns")
