"""One conversion at Cx = 1 pF, at N = 4 or at the N given, for records outside CI."""

import os
import sys
from pathlib import Path

from dapcdc.measure import MeasureError, error_ff
from dapcdc.runs import PERIODS, run_row


def main(periods=PERIODS):
    try:
        (m,), extra, missing = run_row((1.0,), Path(os.environ["SIGNOFF_DIR"]) / "row",
                                       periods=periods)
    except (MeasureError, KeyError) as error:
        print(f"single: {error}", file=sys.stderr)
        return 1
    print(f"m = {m:.6f}")
    print(f"error_ff = {error_ff(m, 1e-12):.3f}")
    print(f"edges_extra = {extra}")
    print(f"edges_missing = {missing}")
    return 0


if __name__ == "__main__":
    sys.exit(main(*(int(arg) for arg in sys.argv[1:2])))
