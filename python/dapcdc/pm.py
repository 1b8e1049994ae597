"""Conversions of the real-number model (model/dapcdc_pm.sv) through dapcdc_seq in Icarus."""

import subprocess
from pathlib import Path

from dapcdc.measure import MeasureError

MODEL_BENCH = Path("build/sim/dapcdc_model_tb.vvp")
C_REF_PF = 2.0

# plusargs that the model reads, in its own units (V, F, A, S, s)
PARAMETERS = ("avdd", "c_off", "c_ref", "c_sense", "c_int", "i_sink", "i_source", "g_m", "t_d",
              "t_blank", "v_cross", "i_common", "i_side", "loop_frozen")


def run_model(parameters, folder, nsel, cx_pf, repeats=1, seed=1):
    """Convert each sensor value of the evenly spaced row cx_pf repeats times.

    Returns the conversions as (cx_pf, count_off, count_ref, count_x, err) and
    the mean phi period of each phase of the first conversion in seconds
    (keys off, ref, x).
    """
    unknown = set(parameters) - set(PARAMETERS)
    if unknown:
        raise MeasureError(f"unknown model parameters {sorted(unknown)}")
    if not MODEL_BENCH.is_file():
        raise MeasureError(f"{MODEL_BENCH} is missing; run make rtl")
    cx_pf = [float(value) for value in cx_pf]
    step = cx_pf[1] - cx_pf[0] if len(cx_pf) > 1 else 0.0
    for k, value in enumerate(cx_pf):
        if abs(value - (cx_pf[0] + k * step)) > 1e-9:
            raise MeasureError(f"sensor values {cx_pf} are not evenly spaced")

    arguments = [f"+{name}={value:.9g}" for name, value in sorted(parameters.items())]
    arguments += [f"+nsel={nsel}", f"+cx_first_pf={cx_pf[0]:.9g}", f"+cx_step_pf={step:.9g}",
                  f"+cx_count={len(cx_pf)}", f"+repeats={repeats}", f"+seed={seed}"]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / "model.log"
    with log.open("w") as out:
        result = subprocess.run(["vvp", "-n", str(MODEL_BENCH.resolve()), *arguments], cwd=folder,
                                stdout=out, stderr=subprocess.STDOUT, check=False)
    if result.returncode != 0:
        raise MeasureError(f"vvp failed, see {log}")

    conversions, periods = [], {}
    names = {0: "off", 1: "ref", 2: "x"}
    for line in log.read_text().splitlines():
        fields = line.split()
        if not fields or fields[0] not in ("conversion", "period"):
            continue
        try:
            if fields[0] == "conversion" and len(fields) == 6:
                conversions.append((float(fields[1]), *(int(f) for f in fields[2:])))
            elif fields[0] == "period" and len(fields) == 3:
                periods[names[int(fields[1])]] = float(fields[2]) * 1e-9
            else:
                raise ValueError(line)
        except (ValueError, KeyError):
            raise MeasureError(f"{log}: unreadable line {line!r}") from None
    if len(conversions) != len(cx_pf) * repeats:
        raise MeasureError(f"{log}: {len(conversions)} conversions, {len(cx_pf) * repeats} expected")
    return conversions, periods


def capacitance_pf(count_off, count_ref, count_x):
    """C_x from the three counts."""
    if count_ref <= count_off:
        raise MeasureError(f"reference count {count_ref} not above offset count {count_off}")
    return C_REF_PF * (count_x - count_off) / (count_ref - count_off)
