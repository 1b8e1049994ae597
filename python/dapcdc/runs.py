"""Conversions of benches/conversion.sp, each deck one single-thread ngspice run: a whole
conversion for each sensor value, or one offset and one reference phase shared by a row
of them."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

from dapcdc.measure import MeasureError, phase_times, ratio, read_wrdata, shortfalls, spread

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


def assemble(bench, header, netlist, max_step_ns, options="", params="", edit=None):
    """A bench deck with the corner's header and netlist in front, edit applied to its
    netlist part, and its step limit set.

    options go on an .option line after the bench's own, so they win over it and
    over the corner's, and params go last, since the last .param of a name wins.
    """
    title, _, rest = Path(bench).read_text().partition("\n")
    body, _, control = rest.partition(".control")
    if edit is not None:
        body = edit(body)
    body = re.sub(r"(?m)^\.csparam maxstep=.*$", f".csparam maxstep={max_step_ns}n", body)
    return "\n".join([
        title,
        f".include {header}",
        f".include {netlist}",
        body,
        f".option {options}" if options else "",
        params,
        ".control" + control,
    ])


def deck_text(cases_pf, header, netlist, root, max_step_ns, periods=PERIODS, shared=False,
              options="", phases=3):
    """The conversion deck for a row of sensor values, with the corner's header and netlist.
    phases = 2 runs the offset and reference phases alone."""
    first, step = sensor_row(cases_pf)

    def edit(body):
        body = body.replace("$ROOT", str(root))
        body = re.sub(r'"\+periods=\d+"', f'"+periods={periods}"', body)
        body = re.sub(r'"\+sensors=\d+"', f'"+sensors={len(cases_pf)}"', body)
        return re.sub(r'"\+shared=\d+"', f'"+shared={int(shared)}" "+phases={phases}"', body)

    return assemble(BENCH, header, netlist, max_step_ns, options,
                    f".param cx_first={first:.6g}p cx_step={step:.6g}p", edit)


# Solver ladder
# A run that stops with "timestep too small" is run again one rung down: gear
# with a tighter truncation tolerance and a 10 ns step limit, then trapezoidal
# integration with the same 10 ns limit, which finished where gear also stopped
# (ff 1.08 V -20 C, and slow with comparator offsets). The stop comes at a
# comparator decision or a drive step, at no repeatable point.
RETRY_RUNGS = (("method=gear trtol=1 xtrtol=1", 10), ("method=trap", 10))


def write_spiceinit(folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT.format(
        osdi=Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi",
        root=Path.cwd()))


def run_ladder(folder, name, deck_for, max_step_ns, done_mark):
    """Run folder/name.sp as deck_for(options, max_step_ns) writes it, down the solver
    ladder while ngspice stops with "timestep too small"; return the log's text.

    done_mark must appear in the log of a run that finished.
    """
    write_spiceinit(folder)
    rungs = [("", max_step_ns)] + list(RETRY_RUNGS)
    log = folder / f"{name}.log"
    for index, (options, step) in enumerate(rungs):
        (folder / f"{name}.sp").write_text(deck_for(options, step))
        with log.open("w") as out:
            result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=out,
                                    stderr=subprocess.STDOUT, check=False)
        text = log.read_text(errors="replace")
        stalled = "Timestep too small" in text
        if stalled and index + 1 < len(rungs):
            following, next_step = rungs[index + 1]
            print(f"{folder.name}: timestep too small, run again with {following} and a "
                  f"{next_step} ns step limit")
            log.rename(folder / f"{name}_try{index + 1}.log")
            continue
        break
    if result.returncode != 0 or stalled or re.search(r"simulation\(s\) aborted", text):
        raise MeasureError(f"ngspice failed, see {log}")
    if done_mark not in text:
        raise MeasureError(f"the run did not finish, see {log}")
    return text


def run_deck(cases_pf, folder, max_step_ns, periods, shared, phases=3):
    """Run one deck in folder; return the time and the phi and run waveforms."""
    if folder.is_dir():
        (folder / "conversion.dat").unlink(missing_ok=True)

    def deck_for(options, step):
        return deck_text(cases_pf, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                         Path.cwd(), step, periods, shared, options, phases)

    run_ladder(folder, "conversion", deck_for, max_step_ns, "phases_done_ns")
    return read_wrdata(folder / "conversion.dat", ("phi", "run"))


def simulate(cases_pf, folder, max_step_ns, periods, shared):
    """Run one deck in folder; return the phase times, the edge faults and each phase's
    first-period shortfall."""
    time, wave = run_deck(cases_pf, folder, max_step_ns, periods, shared)
    times, extra, missing = phase_times(time, wave["phi"], wave["run"], periods)
    return times, extra, missing, shortfalls(time, wave["phi"], wave["run"], periods)


def print_shortfalls(label, values):
    print(f"{label}: first-period shortfall " + ", ".join(f"{v * 1e9:.1f}" for v in values)
          + f" ns, spread {spread(values) * 1e9:.1f} ns")


def run_row(cases_pf, folder, max_step_ns=100, periods=PERIODS, shared=False):
    """Run a row of conversions in one deck, after one wake-up.

    With shared, the deck runs one offset and one reference phase for every
    sensor value, then a sensor phase for each; otherwise each value gets a
    whole conversion of its own, one after another, with its own sensor on
    SENSE in all three phases. Returns M for each sensor value and the count
    of extra and missing phi1 edges over all phases, and prints each phase's
    first-period shortfall with the largest spread of it across the phases of
    a conversion.
    """
    if not (Path.cwd() / CONTROL).is_file():
        raise MeasureError(f"{CONTROL} is missing; run make rtl")
    times, extra, missing, short = simulate(cases_pf, folder, max_step_ns, periods, shared)
    if shared:
        if len(times) != len(cases_pf) + 2:
            raise MeasureError(f"{len(times)} phases for {len(cases_pf)} sensor values")
        ms = [ratio(times[0], times[1], t_x) for t_x in times[2:]]
        print_shortfalls("offset, reference and sensor phases", short)
        worst = spread(short)
    else:
        if len(times) != 3 * len(cases_pf):
            raise MeasureError(f"{len(times)} phases for {len(cases_pf)} conversions")
        ms, worst = [], 0.0
        for k, c_x_pf in enumerate(cases_pf):
            ms.append(ratio(*times[3 * k:3 * k + 3]))
            print_shortfalls(f"cx {c_x_pf:.2f} pF", short[3 * k:3 * k + 3])
            worst = max(worst, spread(short[3 * k:3 * k + 3]))
    if extra or missing:
        print(f"{extra} extra and {missing} missing phi1 edges")
    print(f"shortfall_spread_ns = {worst * 1e9:.2f}")
    return ms, extra, missing
