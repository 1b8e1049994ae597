"""Conversions of benches/conversion.sp: one offset and one reference phase shared by a
row of sensor values, in one single-thread ngspice run."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

from dapcdc.measure import MeasureError, phase_times, ratio, read_wrdata

PERIODS = 4
BENCH = Path("benches/conversion.sp")
CONTROL = Path("build/sim/dapcdc_bench_ctl.vvp")
MAX_SENSORS = 16

SPICEINIT = """set num_threads=1
set ng_nomodcheck
osdi {osdi}/psp103.osdi
osdi {osdi}/psp103_nqs.osdi
osdi {osdi}/r3_cmc.osdi
osdi {osdi}/mosvar.osdi
setcs sourcepath = ( $sourcepath {root} )
"""


def sensor_row(cases_pf):
    """First value and step of an evenly spaced row of sensor values, in pF."""
    cases = np.asarray(cases_pf, dtype=float)
    if not 1 <= len(cases) <= MAX_SENSORS:
        raise MeasureError(f"{len(cases)} sensor values, 1 to {MAX_SENSORS} allowed")
    if len(cases) == 1:
        # the parts are never switched in, but need a value
        return float(cases[0]), 0.5
    step = float(cases[1] - cases[0])
    if step <= 0 or not np.allclose(np.diff(cases), step, rtol=0, atol=1e-9):
        raise MeasureError(f"sensor values {list(cases)} do not rise in even steps")
    return float(cases[0]), step


def deck_text(cases_pf, header, netlist, root, max_step_ns, periods=PERIODS, shared=False):
    """The conversion deck for a row of sensor values, with the corner's header and netlist."""
    first, step = sensor_row(cases_pf)
    text = BENCH.read_text()
    title, _, rest = text.partition("\n")
    body, _, control = rest.partition(".control")
    body = body.replace("$ROOT", str(root))
    body = re.sub(r'"\+periods=\d+"', f'"+periods={periods}"', body)
    body = re.sub(r'"\+sensors=\d+"', f'"+sensors={len(cases_pf)}"', body)
    body = re.sub(r'"\+shared=\d+"', f'"+shared={int(shared)}"', body)
    body = re.sub(r"(?m)^\.csparam maxstep=.*$", f".csparam maxstep={max_step_ns}n", body)
    # the last .param of a name wins, so the row goes after the bench's own
    return "\n".join([
        title,
        f".include {header}",
        f".include {netlist}",
        body,
        f".param cx_first={first:.6g}p cx_step={step:.6g}p",
        ".control" + control,
    ])


def run_row(cases_pf, folder, max_step_ns=100, periods=PERIODS, shared=False):
    """Run one row of conversions in its own folder.

    With shared, one offset and one reference phase serve every sensor value.
    Returns M for each sensor value and the count of extra and missing phi1
    edges over all phases.
    """
    if not (Path.cwd() / CONTROL).is_file():
        raise MeasureError(f"{CONTROL} is missing; run make rtl")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT.format(
        osdi=Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi",
        root=Path.cwd()))
    (folder / "conversion.sp").write_text(deck_text(
        cases_pf, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], Path.cwd(),
        max_step_ns, periods, shared))
    log = folder / "conversion.log"
    with log.open("w") as out:
        result = subprocess.run(["ngspice", "-b", "conversion.sp"], cwd=folder, stdout=out,
                                stderr=subprocess.STDOUT, check=False)
    text = log.read_text(errors="replace")
    if result.returncode != 0 or re.search(r"simulation\(s\) aborted|Timestep too small", text):
        raise MeasureError(f"ngspice failed, see {log}")
    if "phases_done_ns" not in text:
        raise MeasureError(f"the phase control did not finish, see {log}")
    time, wave = read_wrdata(folder / "conversion.dat", ("phi", "run"))
    times, extra, missing = phase_times(time, wave["phi"], wave["run"], periods)
    expected = len(cases_pf) + 2 if shared else 3 * len(cases_pf)
    if len(times) != expected:
        raise MeasureError(f"{len(times)} phases for {len(cases_pf)} sensor values")
    if extra or missing:
        print(f"{extra} extra and {missing} missing phi1 edges")
    if shared:
        t_off, t_ref = times[:2]
        return [ratio(t_off, t_ref, t_x) for t_x in times[2:]], extra, missing
    return [ratio(*times[k:k + 3]) for k in range(0, len(times), 3)], extra, missing
