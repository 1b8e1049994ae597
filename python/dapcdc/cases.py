"""Sensor cases of tests/cases/sensor_cases.csv through the model, with its parameters from the
block simulations at the corner signoff gives. A case misses when it ends with ERR where a value
is expected, with a value where ERR is expected, or more than 20 fF from its C_x."""

import csv
import os
import sys
from pathlib import Path

from dapcdc.measure import MeasureError
from dapcdc.pm import capacitance_pf, run_model

CASES = Path("tests/cases/sensor_cases.csv")
COLUMNS = ("name", "corner", "cx_pf", "drive_parasitic_pf", "sense_parasitic_pf", "nsel",
           "expect")
LIMIT_FF = 20.0

# the bench's own sensor parasitic on SENSE, which the block simulations include
BENCH_SENSE_PF = 10.0


def read_cases(path=CASES):
    """The cases as dicts, with numbers converted; a bad row fails."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    with path.open(newline="") as stream:
        reader = csv.DictReader(stream)
        if tuple(reader.fieldnames or ()) != COLUMNS:
            raise MeasureError(f"{path}: columns {reader.fieldnames}, expected {list(COLUMNS)}")
        cases = []
        for row in reader:
            try:
                case = {"name": row["name"], "corner": row["corner"], "expect": row["expect"],
                        "cx_pf": float(row["cx_pf"]),
                        "drive_parasitic_pf": float(row["drive_parasitic_pf"]),
                        "sense_parasitic_pf": float(row["sense_parasitic_pf"]),
                        "nsel": int(row["nsel"])}
            except (TypeError, ValueError):
                raise MeasureError(f"{path}: unreadable row {row}") from None
            if case["expect"] not in ("value", "err") or not 0 <= case["nsel"] <= 7:
                raise MeasureError(f"{path}: bad expect or nsel in {row}")
            cases.append(case)
    if not cases:
        raise MeasureError(f"{path}: no cases")
    return cases


def judge(case, conversion):
    """The miss of one case, or None."""
    _, count_off, count_ref, count_x, err = conversion
    if case["expect"] == "err":
        return None if err else "no ERR"
    if err:
        return "ERR"
    error_ff = 1000.0 * (capacitance_pf(count_off, count_ref, count_x) - case["cx_pf"])
    return None if abs(error_ff) <= LIMIT_FF else f"{error_ff:+.1f} fF"


def main():
    from dapcdc.model import block_parameters

    corner = os.environ.get("SIGNOFF_CORNER", "")
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/cases"))
    try:
        cases = [case for case in read_cases() if case["corner"] == corner]
        if not cases:
            raise MeasureError(f"no case at the corner {corner!r}")
        parameters = block_parameters(folder / "blocks")
        misses = []
        for case in cases:
            case_parameters = dict(parameters)
            case_parameters["c_sense"] += (case["sense_parasitic_pf"] - BENCH_SENSE_PF) * 1e-12
            conversions, _ = run_model(case_parameters, folder / case["name"], case["nsel"],
                                       [case["cx_pf"]])
            miss = judge(case, conversions[0])
            print(f"case {case['name']}: C_x {case['cx_pf']:g} pF, N = {2 << case['nsel']}, "
                  f"counts {conversions[0][1]} {conversions[0][2]} {conversions[0][3]}, "
                  f"ERR {conversions[0][4]}: {'missed, ' + miss if miss else 'met'}")
            if miss:
                misses.append(f"{corner} {case['name']}: {miss}")
    except (MeasureError, KeyError) as error:
        sys.exit(f"cases: {error}")
    print("note: the drive-side parasitic has no term in the model, which assumes that every "
          "drive step settles")
    (folder / "cases_missed.txt").write_text("".join(line + "\n" for line in misses))
    print(f"missed = {len(misses)}")


if __name__ == "__main__":
    main()
