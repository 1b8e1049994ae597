"""Linearity of the model at N = 64 over C_x from 0.2 to 2.0 pF, noise off, with its parameters
from the block simulations at the corner; writes linearity.csv (cx_pf, error_ff) in the run
folder and prints the INL about the best-fit line."""

import os
import sys
from pathlib import Path

import numpy as np

from dapcdc.measure import MeasureError, inl_ff
from dapcdc.pm import capacitance_pf, run_model

NSEL = 5
CASES_PF = tuple(np.round(np.linspace(0.2, 2.0, 10), 2))
NOISE = ("v_cross", "i_common", "i_side", "loop_frozen")


def main():
    from dapcdc.model import block_parameters

    folder = Path(os.environ.get("SIGNOFF_DIR", "build/model"))
    try:
        parameters = block_parameters(folder / "blocks")
        for name in NOISE:
            parameters[name] = 0.0
        conversions, _ = run_model(parameters, folder / "model", NSEL, CASES_PF)
        if any(c[4] for c in conversions):
            raise MeasureError("a conversion ended with ERR")
        measured = np.asarray([capacitance_pf(*c[1:4]) for c in conversions])
    except (MeasureError, KeyError) as error:
        sys.exit(f"linearity: {error}")
    errors_ff = (measured - np.asarray(CASES_PF)) * 1000.0
    lines = ["cx_pf,error_ff"] + [f"{c:.2f},{e:.4f}" for c, e in zip(CASES_PF, errors_ff)]
    (folder / "linearity.csv").write_text("\n".join(lines) + "\n")
    for c, e in zip(CASES_PF, errors_ff):
        print(f"cx {c:.2f} pF: {e:+.3f} fF")
    print(f"worst_ff = {np.max(np.abs(errors_ff)):.4f}")
    print(f"inl_ff = {inl_ff(np.asarray(CASES_PF) * 1e-12, measured * 1e-12):.4f}")


if __name__ == "__main__":
    main()
