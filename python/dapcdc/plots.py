"""Plots of the datasheet, from the runs that make plots keeps in build/plots."""

import argparse
import sys
from pathlib import Path

import numpy as np
from matplotlib.figure import Figure

from dapcdc.measure import MeasureError, read_figures, read_wrdata
from dapcdc.trim import CODES, RESULT, SEARCH_TEMP, TARGET_A

DPI = 100
CORE_VIEW = "extracted blocks"
CORNERS = ("tt", "slow", "fast")
COLOURS = {"tt": "tab:blue", "slow": "tab:green", "fast": "tab:red"}

WAVES = ("sense", "vint", "drx", "drref", "phi", "run", "rst", "smp", "selr", "selx", "pd",
         "ready", "done", "err")
CONTROLS = ("pd", "ready", "smp", "rst", "run", "selr", "selx", "done", "err")


def run_name(folder):
    """The command and tree that made a run, as the Makefile wrote them beside it."""
    path = Path(f"{folder}.run")
    if not path.is_file():
        raise MeasureError(f"{path}: no such file; run make plots")
    return path.read_text().strip()


def one_file(folder, pattern):
    found = sorted(Path(folder).glob(pattern))
    if len(found) != 1:
        raise MeasureError(f"{folder}: {len(found)} files {pattern}, one expected")
    return found[0]


def save(figure, out, run_text):
    figure.text(0.01, 0.005, run_text, fontsize=7, va="bottom", ha="left", wrap=True)
    figure.savefig(out, dpi=DPI)


def conversion(folder, out):
    run_text = run_name(folder)
    data = one_file(folder, "spec/waves/tt*/convert/waves.dat")
    time, wave = read_wrdata(data, WAVES)
    counts = read_figures(data.parent / "convert.log", ("count_off", "count_ref", "count_x",
                                                        "seq_err"))
    post = read_figures(data.parent / "post.log", ("m", "error_ff"))
    if counts["seq_err"] != 0:
        raise MeasureError(f"{data.parent}: the sequencer ended the conversion with ERR")
    time_us = time * 1e6

    figure = Figure(figsize=(8, 7.5))
    axes = figure.subplots(4, 1, sharex=True, gridspec_kw={"height_ratios": [2, 2, 1, 3]})
    figure.suptitle("One conversion at tt, Cx = 1 pF, N = 4 (" + CORE_VIEW + ")", fontsize=10)

    axes[0].plot(time_us, wave["vint"], lw=0.7, label="VINT (integrator output)")
    axes[0].plot(time_us, wave["sense"], lw=0.7, label="SENSE")
    axes[0].set_ylabel("V")
    axes[0].legend(loc="upper left", fontsize=7)

    axes[1].plot(time_us, wave["drx"], lw=0.7, label="DRX")
    axes[1].plot(time_us, wave["drref"], lw=0.7, label="DRREF")
    axes[1].set_ylabel("V")
    axes[1].legend(loc="upper left", fontsize=7)

    axes[2].plot(time_us, wave["phi"], lw=0.7, color="black")
    axes[2].set_ylabel("PHI (V)")

    # controls stacked as logic levels
    top = max(float(np.max(wave[name])) for name in CONTROLS) or 1.0
    for index, name in enumerate(CONTROLS):
        level = len(CONTROLS) - 1 - index
        axes[3].plot(time_us, level * 1.5 + wave[name] / top, lw=0.8)
        axes[3].text(-1, level * 1.5 + 0.4, name.upper(), ha="right", va="center", fontsize=7)
    axes[3].set_yticks([])
    axes[3].set_xlabel("time (us)")
    axes[3].set_xlim(0, time_us[-1])

    axes[0].set_title(f"counts {counts['count_off']:.0f}, {counts['count_ref']:.0f}, "
                      f"{counts['count_x']:.0f} (offset, reference, sensor), M = {post['m']:.4f}, "
                      f"|M C_ref - C_x| = {post['error_ff']:.2f} fF", fontsize=8)
    figure.tight_layout(rect=(0.03, 0.03, 1, 1))
    save(figure, out, run_text)


def trim_currents(log):
    """Currents at the search temperature by (side, code), from the trim bench's log."""
    currents = {}
    for side, temp, values in RESULT.findall(Path(log).read_text(errors="replace")):
        if int(temp) != SEARCH_TEMP:
            continue
        values = [float(value) for value in values.split()]
        if len(values) != len(CODES):
            raise MeasureError(f"{log}: {len(values)} {side} currents, {len(CODES)} expected")
        currents[side] = np.asarray(values)
    if set(currents) != {"sink", "source"}:
        raise MeasureError(f"{log}: no sink and source currents at {SEARCH_TEMP} C")
    return currents


def trim(folder, out):
    run_text = run_name(folder)
    figure = Figure(figsize=(7, 4.5))
    axis = figure.subplots()
    axis.axhspan(0.95, 1.05, color="0.9", label="1 uA, plus or minus 5%")
    for corner in CORNERS:
        run = one_file(folder, f"spec/trim/{corner}_temp_*/trim.log").parent
        currents = trim_currents(run / "trim.log")
        code = int(read_figures(run / "command.log", ("code",))["code"])
        for side, style in (("sink", "-"), ("source", "--")):
            axis.plot(list(CODES), currents[side] / TARGET_A, style, marker=".",
                      color=COLOURS[corner], lw=1, label=f"{corner}, {side}")
        axis.plot([code, code], [currents["sink"][code] / TARGET_A,
                                 currents["source"][code] / TARGET_A],
                  "o", color=COLOURS[corner], mfc="none", ms=8)
    axis.set_xlabel("TRIM[3:0] code")
    axis.set_ylabel("held current (uA)")
    axis.set_xticks(list(CODES))
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, ncol=2)
    axis.set_title(f"Held integration current at {SEARCH_TEMP} C, circles at the chosen code\n"
                   "(extracted core and bias)", fontsize=9)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    save(figure, out, run_text)


def best_fit_error(c_x_pf, c_ff):
    """Distance in fF of each point from the best-fit line through all of them."""
    slope, offset = np.polyfit(c_x_pf, c_ff, 1)
    return c_ff - (slope * c_x_pf + offset)


def read_columns(path, names):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    try:
        table = np.genfromtxt(path, delimiter=",", names=True, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable ({error})") from None
    if table.dtype.names is None or any(name not in table.dtype.names for name in names):
        raise MeasureError(f"{path}: columns {', '.join(names)} expected")
    columns = [np.atleast_1d(table[name]) for name in names]
    if len(columns[0]) < 3 or not all(np.all(np.isfinite(column)) for column in columns):
        raise MeasureError(f"{path}: fewer than three points, or a value is not a number")
    return columns


def inl(folder, linearity, out):
    linearity = Path(linearity)
    if not linearity.is_file():
        raise MeasureError(f"{linearity} is missing: the model's INL at N = 64 comes from "
                           "make linearity, which must run first")
    run_text = run_name(folder)
    figure = Figure(figsize=(7, 4.5))
    axis = figure.subplots()
    points = sorted(Path(folder).glob("spec/inl/tt_vdd_*/inl_points.csv"))
    if len(points) != 2:
        raise MeasureError(f"{folder}: {len(points)} inl_points.csv, one at each supply expected")
    for path, marker in zip(points, "os"):
        vdd, c_x_pf, measured_ff = read_columns(path, ("vdd_v", "cx_pf", "measured_ff"))
        error = best_fit_error(c_x_pf, measured_ff)
        judged = read_figures(path.parent / "command.log", ("inl_ff",))["inl_ff"]
        if abs(np.max(np.abs(error)) - judged) > 0.0015:
            raise MeasureError(f"{path}: INL {np.max(np.abs(error)):.3f} fF from the points, "
                               f"{judged:.3f} fF in the bench's log")
        axis.plot(c_x_pf, error, marker=marker, lw=1,
                  label=f"transistors, N = 4, tt, {vdd[0]:.2f} V (INL {judged:.3f} fF)")
    c_x_pf, error_ff = read_columns(linearity, ("cx_pf", "error_ff"))
    # a best-fit line through the model's errors leaves them as they are if they
    # already are its INL, and turns a plain error into INL otherwise
    model = best_fit_error(c_x_pf, error_ff)
    axis.plot(c_x_pf, model, lw=1, color="0.3",
              label=f"model, N = 64 (INL {np.max(np.abs(model)):.3f} fF)")
    axis.axhline(0, color="0.6", lw=0.5)
    axis.set_xlabel("Cx (pF)")
    axis.set_ylabel("distance from the best-fit line (fF)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    axis.set_title(f"INL against Cx, limit 4 fF (transistors: {CORE_VIEW}; model)", fontsize=9)
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    save(figure, out, f"transistors: {run_text}\nmodel: make linearity ({linearity})")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    kinds = parser.add_subparsers(dest="kind", required=True)
    for kind in ("conversion", "trim"):
        command = kinds.add_parser(kind)
        command.add_argument("run", help="the run's folder in build/plots")
        command.add_argument("out")
    command = kinds.add_parser("inl")
    command.add_argument("run")
    command.add_argument("linearity", help="the model's cx_pf,error_ff at N = 64")
    command.add_argument("out")
    args = parser.parse_args(argv)
    try:
        if args.kind == "inl":
            inl(args.run, args.linearity, args.out)
        elif args.kind == "trim":
            trim(args.run, args.out)
        else:
            conversion(args.run, args.out)
    except MeasureError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    size = Path(args.out).stat().st_size
    print(f"plots: wrote {args.out} ({size / 1024:.0f} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
