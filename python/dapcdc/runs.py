"""Conversions of benches/conversion.sp, each its own single-thread ngspice run."""

import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from dapcdc.measure import MeasureError, conversion, ratio, read_wrdata

PERIODS = 4
BENCH = Path("benches/conversion.sp")

SPICEINIT = """set num_threads=1
set ng_nomodcheck
osdi {osdi}/psp103.osdi
osdi {osdi}/psp103_nqs.osdi
osdi {osdi}/r3_cmc.osdi
osdi {osdi}/mosvar.osdi
setcs sourcepath = ( $sourcepath {root} )
"""


def deck_text(c_x_pf, header, netlist):
    """The conversion deck for one Cx, with the corner's header and netlist."""
    first, _, rest = BENCH.read_text().partition("\n")
    body, _, control = rest.partition(".control")
    # the last .param of a name wins, so Cx goes after the bench's own
    return "\n".join([
        first,
        f".include {header}",
        f".include {netlist}",
        body,
        f".param cx={c_x_pf}p",
        ".control" + control,
    ])


def run_case(c_x_pf, folder):
    """Run one conversion in its own folder and return M with the edge faults."""
    case = folder / f"cx_{c_x_pf:.2f}p"
    case.mkdir(parents=True, exist_ok=True)
    (case / ".spiceinit").write_text(SPICEINIT.format(
        osdi=Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi",
        root=Path.cwd()))
    (case / "conversion.sp").write_text(deck_text(
        c_x_pf, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]))
    log = case / "conversion.log"
    with log.open("w") as out:
        result = subprocess.run(["ngspice", "-b", "conversion.sp"], cwd=case, stdout=out,
                                stderr=subprocess.STDOUT, check=False)
    if result.returncode != 0 or re.search(r"simulation\(s\) aborted", log.read_text()):
        raise MeasureError(f"ngspice failed for Cx = {c_x_pf} pF, see {log}")
    time, wave = read_wrdata(case / "conversion.dat", ("phi", "run"))
    times, extra, missing = conversion(time, wave["phi"], wave["run"], PERIODS)
    if extra or missing:
        print(f"cx_{c_x_pf:.2f}p: {extra} extra and {missing} missing phi1 edges")
    return ratio(*times), extra, missing


def run_cases(cases_pf, workers):
    """Run the cases, at most workers at once, in $SIGNOFF_DIR."""
    folder = Path(os.environ["SIGNOFF_DIR"])
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(lambda c: run_case(c, folder), cases_pf))
