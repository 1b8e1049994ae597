"""Post step of the convert bench: M from the sequencer's counts, and the supply current."""

import os
import sys
from pathlib import Path

import numpy as np

from dapcdc.measure import (
    MeasureError, average, crossings, error_ff, phase_times, ratio, read_figures, read_wrdata,
)

C_X_F = 1.0e-12
PERIODS = 4


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        counts = read_figures(folder / "run.log", ("count_off", "count_ref", "count_x", "seq_err"))
        time, wave = read_wrdata(folder / "convert.dat", ("phi", "run", "start", "done", "idd"))
        if counts["seq_err"] != 0:
            raise MeasureError("the sequencer ended the conversion with ERR")
        m = ratio(counts["count_off"], counts["count_ref"], counts["count_x"])
        level = (np.max(wave["run"]) + np.min(wave["run"])) / 2
        start = crossings(time, wave["start"], level)
        done = crossings(time, wave["done"], level)
        if len(start) != 1 or len(done) != 1 or done[0] <= start[0]:
            raise MeasureError(f"{len(start)} START and {len(done)} DONE edges")
        # ngspice gives the current into the source's positive node
        iavdd = -average(time, wave["idd"], start[0], done[0])
        # From N = 8 on the phases run as parts of four periods, three a round.
        windows, extra, missing = phase_times(time, wave["phi"], wave["run"], PERIODS)
        if len(windows) % 3:
            raise MeasureError(f"{len(windows)} run windows, a multiple of 3 expected")
    except MeasureError as error:
        print(f"convert: {error}", file=sys.stderr)
        return 1
    print(f"m = {m:.6f}")
    print(f"error_ff = {error_ff(m, C_X_F):.3f}")
    print(f"iavdd_ua = {iavdd * 1e6:.3f}")
    print(f"edges_extra = {extra}")
    print(f"edges_missing = {missing}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
