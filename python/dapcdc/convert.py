"""Convert bench: the whole converter with dapcdc_seq in d_cosim, M from the sequencer's
counts, and the supply current over the conversion."""

import os
import sys
from pathlib import Path

from dapcdc import runs
from dapcdc.measure import (
    MeasureError, average, crossings, error_ff, phase_times, ratio, read_figures, read_wrdata,
    shortfalls, spread,
)

C_X_F = 1.0e-12
PERIODS = 4
BENCH = Path("benches/convert.sp")
SEQUENCER = Path("benches/sequencer.sp")
MAX_STEP_NS = 20
WAVES = ("phi", "run", "start", "done", "idd")


def deck_text(header, netlist, root, options="", max_step_ns=MAX_STEP_NS, nsel=None):
    """benches/convert.sp with the corner's header and netlist, the sequencer's deck
    written in, and options on an .option line after the bench's own."""
    sequencer = SEQUENCER.read_text().replace("$ROOT", str(root))

    def edit(body):
        if ".include benches/sequencer.sp" not in body:
            raise MeasureError(f"{BENCH} does not include {SEQUENCER}")
        return body.replace(".include benches/sequencer.sp", sequencer)

    return runs.assemble(BENCH, header, netlist, max_step_ns, options,
                         f".param nsel={nsel}" if nsel is not None else "", edit)


def measure(folder, log):
    """Figures of a finished run: the counts from the log, the waveforms from convert.dat."""
    counts = read_figures(log, ("count_off", "count_ref", "count_x", "seq_err", "done_level"))
    time, wave = read_wrdata(folder / "convert.dat", WAVES)
    if counts["seq_err"] != 0:
        raise MeasureError("the sequencer ended the conversion with ERR")
    m = ratio(counts["count_off"], counts["count_ref"], counts["count_x"])
    # DONE is found at the level at which the deck stopped
    level = counts["done_level"]
    start = crossings(time, wave["start"], level)
    done = crossings(time, wave["done"], level)
    if len(start) != 1 or len(done) != 1 or done[0] <= start[0]:
        raise MeasureError(f"{len(start)} START and {len(done)} DONE edges at {level} V")
    # ngspice gives the current into the source's positive node
    iavdd = -average(time, wave["idd"], start[0], done[0])
    # From N = 8 on the phases run as parts of four periods, three a round.
    windows, extra, missing = phase_times(time, wave["phi"], wave["run"], PERIODS)
    if len(windows) % 3:
        raise MeasureError(f"{len(windows)} run windows, a multiple of 3 expected")
    short = shortfalls(time, wave["phi"], wave["run"], PERIODS)
    return {**{name: int(counts[name]) for name in ("count_off", "count_ref", "count_x")},
            "m": m, "error_ff": error_ff(m, C_X_F), "iavdd_ua": iavdd * 1e6,
            "edges_extra": extra, "edges_missing": missing, "shortfalls": short}


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"]) / "convert"
        nsel = os.environ.get("SIGNOFF_NSEL")
        (folder / "convert.dat").unlink(missing_ok=True)

        def deck_for(options, step):
            return deck_text(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                             Path.cwd(), options, step, nsel)

        runs.run_ladder(folder, "convert", deck_for, MAX_STEP_NS, "done_level")
        figures = measure(folder, folder / "convert.log")
    except (MeasureError, KeyError) as error:
        print(f"convert: {error}", file=sys.stderr)
        return 1
    for name in ("count_off", "count_ref", "count_x"):
        print(f"{name} = {figures[name]}")
    print(f"m = {figures['m']:.6f}")
    print(f"error_ff = {figures['error_ff']:.3f}")
    print(f"iavdd_ua = {figures['iavdd_ua']:.3f}")
    print(f"edges_extra = {figures['edges_extra']}")
    print(f"edges_missing = {figures['edges_missing']}")
    print("first-period shortfall " + ", ".join(f"{v * 1e9:.1f}" for v in figures["shortfalls"])
          + " ns")
    print(f"shortfall_spread_ns = {spread(figures['shortfalls']) * 1e9:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
