"""Post step of the accuracy bench: M from phi1 edge times for each Cx."""

import os
import sys
from pathlib import Path

from dapcdc.measure import MeasureError, conversion, error_ff, ratio, read_wrdata

CASES_PF = (0.5, 1.0, 1.5)
PERIODS = 4


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    worst, extra, missing = 0.0, 0, 0
    try:
        for c_x in CASES_PF:
            time, wave = read_wrdata(folder / f"accuracy_{c_x:.1f}p.dat", ("phi", "run"))
            (t_off, t_ref, t_x), more, fewer = conversion(time, wave["phi"], wave["run"], PERIODS)
            m = ratio(t_off, t_ref, t_x)
            error = error_ff(m, c_x * 1e-12)
            label = f"{c_x:.1f}".replace(".", "p")
            print(f"m_{label} = {m:.6f}")
            print(f"error_{label}_ff = {error:.3f}")
            worst = max(worst, error)
            extra += more
            missing += fewer
    except MeasureError as error:
        print(f"accuracy: {error}", file=sys.stderr)
        return 1
    print(f"error_ff = {worst:.3f}")
    print(f"edges_extra = {extra}")
    print(f"edges_missing = {missing}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
