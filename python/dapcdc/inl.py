"""INL bench: Cx from 0.2 to 2.0 pF in one run, best-fit line over M C_ref.

The sensor values share one offset and one reference phase. Their load on
SENSE then differs from that of the sensor phases, which is a gain error of M
that the best-fit line removes, so INL is not changed by it. Six values, 0.36 pF
apart, keep CI's CPU time in bounds; each one costs a sensor phase of ten
comparator decisions on transistors.
"""

import os
import sys
from pathlib import Path

import numpy as np

from dapcdc.measure import C_REF_F, MeasureError, inl_ff
from dapcdc.runs import run_row

CASES_PF = tuple(np.round(np.linspace(0.2, 2.0, 6), 2))


def write_points(folder, measured):
    """Keep each point in the run folder for the datasheet's plot, not in the log, where
    signoff would judge it."""
    if not folder.is_dir():
        return
    lines = ["vdd_v,cx_pf,measured_ff"]
    lines += [f"{os.environ['SIGNOFF_VDD']},{c_x_pf:.2f},{c_measured * 1e15:.6f}"
              for c_x_pf, c_measured in zip(CASES_PF, measured)]
    (folder / "inl_points.csv").write_text("\n".join(lines) + "\n")


def main():
    try:
        ms, extra, missing = run_row(CASES_PF, Path(os.environ["SIGNOFF_DIR"]) / "row",
                                     shared=True)
        measured = np.asarray(ms) * C_REF_F
        inl = inl_ff(np.asarray(CASES_PF) * 1e-12, measured)
        write_points(Path(os.environ["SIGNOFF_DIR"]), measured)
    except (MeasureError, KeyError) as error:
        print(f"inl: {error}", file=sys.stderr)
        return 1
    for c_x_pf, c_measured in zip(CASES_PF, measured):
        print(f"cx {c_x_pf:.2f} pF: M C_ref is {c_measured * 1e15:.2f} fF")
    print(f"inl_ff = {inl:.3f}")
    print(f"edges_extra = {extra}")
    print(f"edges_missing = {missing}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
