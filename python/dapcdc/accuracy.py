"""Accuracy bench: M from phi1 edge times for Cx of 0.5, 1.0 and 1.5 pF in one run."""

import os
import sys
from pathlib import Path

from dapcdc.measure import MeasureError, error_ff
from dapcdc.runs import run_row

CASES_PF = (0.5, 1.0, 1.5)


def main():
    try:
        ms, extra, missing = run_row(CASES_PF, Path(os.environ["SIGNOFF_DIR"]) / "row")
    except (MeasureError, KeyError) as error:
        print(f"accuracy: {error}", file=sys.stderr)
        return 1
    errors = []
    for c_x, m in zip(CASES_PF, ms):
        label = f"{c_x:.1f}".replace(".", "p")
        errors.append(error_ff(m, c_x * 1e-12))
        print(f"m_{label} = {m:.6f}")
        print(f"error_{label}_ff = {errors[-1]:.3f}")
    print(f"error_ff = {max(errors):.3f}")
    print(f"edges_extra = {extra}")
    print(f"edges_missing = {missing}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
