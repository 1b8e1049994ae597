"""INL bench: one conversion a Cx from 0.2 to 2.0 pF, best-fit line over M C_ref."""

import sys

import numpy as np

from dapcdc.measure import C_REF_F, MeasureError, inl_ff
from dapcdc.runs import run_cases

CASES_PF = tuple(np.round(np.linspace(0.2, 2.0, 11), 2))
WORKERS = 4


def main():
    try:
        results = run_cases(CASES_PF, WORKERS)
        measured = np.asarray([m for m, _, _ in results]) * C_REF_F
        inl = inl_ff(np.asarray(CASES_PF) * 1e-12, measured)
    except (MeasureError, KeyError) as error:
        print(f"inl: {error}", file=sys.stderr)
        return 1
    for c_x_pf, c_measured in zip(CASES_PF, measured):
        print(f"cx {c_x_pf:.2f} pF: M C_ref is {c_measured * 1e15:.2f} fF")
    print(f"inl_ff = {inl:.3f}")
    print(f"edges_extra = {sum(extra for _, extra, _ in results)}")
    print(f"edges_missing = {sum(missing for _, _, missing in results)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
