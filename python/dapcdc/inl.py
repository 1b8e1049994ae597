"""INL bench: one conversion a Cx, each its own ngspice run, best-fit line over M C_ref."""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from dapcdc.measure import C_REF_F, MeasureError, conversion, inl_ff, ratio, read_wrdata

CASES_PF = tuple(np.round(np.linspace(0.2, 2.0, 11), 2))
PERIODS = 4
WORKERS = 4
BENCH = Path("benches/accuracy.sp")

SPICEINIT = """set num_threads=1
set ng_nomodcheck
osdi {osdi}/psp103.osdi
osdi {osdi}/psp103_nqs.osdi
osdi {osdi}/r3_cmc.osdi
osdi {osdi}/mosvar.osdi
setcs sourcepath = ( $sourcepath {root} )
"""


def deck_text(c_x_pf, header, netlist):
    """The accuracy deck for one Cx, with the corner's header and netlist."""
    text = BENCH.read_text()
    head, _, _ = text.partition(".control")
    control = (
        ".control\n"
        "save v(phi) v(run)\n"
        "tran 5n 138u 0 1n uic\n"
        "wrdata inl.dat v(phi) v(run)\n"
        ".endc\n.end\n"
    )
    first, _, rest = head.partition("\n")
    # the last .param of a name wins, so Cx goes after the bench's own
    return "\n".join([
        first,
        f".include {header}",
        f".include {netlist}",
        rest,
        f".param cx={c_x_pf}p",
    ]) + "\n" + control


def run_case(c_x_pf, folder, root, header, netlist):
    """Run one conversion and return M."""
    case = folder / f"cx_{c_x_pf:.2f}p"
    case.mkdir(parents=True, exist_ok=True)
    (case / ".spiceinit").write_text(SPICEINIT.format(
        osdi=Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi", root=root))
    (case / "inl.sp").write_text(deck_text(c_x_pf, header, netlist))
    log = case / "inl.log"
    with log.open("w") as out:
        result = subprocess.run(["ngspice", "-b", "inl.sp"], cwd=case, stdout=out,
                                stderr=subprocess.STDOUT, check=False)
    if result.returncode != 0 or re.search(r"simulation\(s\) aborted", log.read_text()):
        raise MeasureError(f"ngspice failed for Cx = {c_x_pf} pF, see {log}")
    time, wave = read_wrdata(case / "inl.dat", ("phi", "run"))
    times, extra, missing = conversion(time, wave["phi"], wave["run"], PERIODS)
    if extra or missing:
        print(f"cx_{c_x_pf:.2f}p: {extra} extra and {missing} missing phi1 edges")
    return ratio(*times), extra, missing


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    root = Path.cwd()
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    try:
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            results = list(pool.map(
                lambda c: run_case(c, folder, root, header, netlist), CASES_PF))
        c_x = np.asarray(CASES_PF) * 1e-12
        measured = np.asarray([m for m, _, _ in results]) * C_REF_F
        inl = inl_ff(c_x, measured)
    except (MeasureError, KeyError) as error:
        print(f"inl: {error}", file=sys.stderr)
        return 1
    for c_x_pf, (m, _, _) in zip(CASES_PF, results):
        print(f"cx {c_x_pf:.2f} pF: M C_ref = {m * C_REF_F * 1e15:.2f} fF")
    print(f"inl_ff = {inl:.3f}")
    print(f"edges_extra = {sum(extra for _, extra, _ in results)}")
    print(f"edges_missing = {sum(missing for _, _, missing in results)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
