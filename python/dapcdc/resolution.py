"""Resolution from the model at N = 64: the rms of M C_ref over repeated conversions at 1 pF
and 2 pF, with the noise that the block simulations estimate from .noise and the counter's
quantization."""

import math
import os
import sys
from pathlib import Path

from dapcdc.measure import MeasureError
from dapcdc.pm import capacitance_pf, run_model

NSEL = 5
CONVERSIONS = 100
SENSORS_PF = (1.0, 2.0)
SEED = 20261220


def spread_ff(values_pf):
    """rms of the values about their mean, in fF."""
    if len(values_pf) < 2:
        raise MeasureError(f"{len(values_pf)} conversions, at least 2 needed")
    mean = sum(values_pf) / len(values_pf)
    return 1000.0 * math.sqrt(sum((v - mean) ** 2 for v in values_pf) / (len(values_pf) - 1))


def main():
    from dapcdc.model import block_parameters

    folder = Path(os.environ.get("SIGNOFF_DIR", "build/resolution"))
    try:
        parameters = block_parameters(folder / "blocks")
        print("note: the noise is an estimate from .noise of the blocks at this corner")
        worst = 0.0
        for number, c_x_pf in enumerate(SENSORS_PF):
            conversions, _ = run_model(parameters, folder / f"cx_{c_x_pf:.1f}p", NSEL, [c_x_pf],
                                       CONVERSIONS, SEED + number)
            errors = [c for c in conversions if c[4]]
            if errors:
                raise MeasureError(f"{len(errors)} conversions ended with ERR at {c_x_pf} pF")
            values = [capacitance_pf(*c[1:4]) for c in conversions]
            sigma = spread_ff(values)
            mean = sum(values) / len(values)
            print(f"cx {c_x_pf:.1f} pF: mean {mean:.5f} pF, rms {sigma:.3f} fF over "
                  f"{len(values)} conversions")
            worst = max(worst, sigma)
    except (MeasureError, KeyError) as error:
        sys.exit(f"resolution: {error}")
    print(f"sigma_ff = {worst:.4f}")


if __name__ == "__main__":
    main()
