"""Trim search for the held currents of dapcdc_core: best code at 27 C, then its spread over
temperature."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

TARGET_A = 1e-6
SEARCH_TEMP = 27
TEMPS = (-20, 27, 85)
CODES = range(16)
MIDDLE_CODE = 8

# IB_ISRC and IB_INT come from the bias block, so the search trims the
# reference's spread too. The core's own integrator, in reset, holds SENSE at
# V_X, and the held current is read between IOUT and SENSE.
DECK = """* dapcdc trim search
.include {header}
.include {netlist}
Vdd avdd 0 {{vdd}}
Vphi1 phi1 0 0
Vphi2 phi2 0 0
Vsmp smp 0 {{vdd}}
Vrst rst 0 {{vdd}}
Vcode code 0 0
Btrim0 trim0 0 V = {{vdd}} * (floor(v(code) + 0.5) - 2 * floor(v(code) / 2 + 0.25))
Btrim1 trim1 0 V = {{vdd}} * (floor(v(code) / 2 + 0.25) - 2 * floor(v(code) / 4 + 0.125))
Btrim2 trim2 0 V = {{vdd}} * (floor(v(code) / 4 + 0.125) - 2 * floor(v(code) / 8 + 0.0625))
Btrim3 trim3 0 V = {{vdd}} * (floor(v(code) / 8 + 0.0625) - 2 * floor(v(code) / 16 + 0.03125))
Xbias avdd 0 0 ib_isrc ib_int ib_cmp ib_phase dapcdc_bias
XMload_cmp ib_cmp ib_cmp avdd avdd sg13_lv_pmos w=2u l=1u
XMload_phase ib_phase ib_phase avdd avdd sg13_lv_pmos w=1u l=2u
Xcore avdd 0 iout sense vint phi1 phi2 smp rst 0 trim0 trim1 trim2 trim3 ib_isrc ib_int
+ dapcdc_core
Vmeas iout sense 0
Csense sense 0 16p
.control
{steps}
.endc
.end
"""

RESULT = re.compile(r'^"?result (sink|source) (-?\d+) ([^"\n]*)"?\s*$', re.M)


def write_deck(folder, vdd, temps):
    """Write the deck that sweeps the 16 codes for each side at each temperature.

    The trim pins follow the bits of the swept source vcode, so each code
    starts from the operating point of the one before.
    """
    steps = []
    for temp in temps:
        steps.append(f"option temp={temp}")
        for side, phi1, phi2, sign in (("sink", vdd, 0, "-"), ("source", 0, vdd, "")):
            steps += [
                f"alter vphi1 dc={phi1}",
                f"alter vphi2 dc={phi2}",
                f"dc vcode 0 {len(CODES) - 1} 1",
                f"let current = {sign}i(vmeas)",
                f'echo "result {side} {temp} $&current"',
            ]
    deck = folder / "trim.sp"
    deck.write_text(DECK.format(
        header=os.environ["SIGNOFF_HEADER"],
        netlist=os.environ["SIGNOFF_NETLIST"],
        steps="\n".join(steps),
    ))
    return deck


def write_spiceinit(folder):
    """One thread and the kit's compiled models, since the header loads none."""
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {osdi / name}.osdi" for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_ngspice(folder, deck):
    """Run one batch simulation and return its output, or stop on any failure."""
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                            capture_output=True, text=True, timeout=1200)
    output = result.stdout + result.stderr
    (folder / "trim.log").write_text(output)
    failed = re.search(r"^\s*(error|fatal)|simulation\(s\) aborted|no convergence", output,
                       re.I | re.M)
    if result.returncode != 0 or failed:
        sys.exit(f"trim: ngspice failed in {folder / 'trim.log'}")
    return output


def parse_currents(output, temps):
    """Map (side, temp, code) to the current in amperes; stop if any is missing or bad."""
    currents = {}
    for side, temp, values in RESULT.findall(output):
        values = values.split()
        if len(values) != len(CODES):
            sys.exit(f"trim: {len(values)} {side} currents at {temp} C")
        for code, value in zip(CODES, values):
            current = float(value)
            if not math.isfinite(current) or current <= 0:
                sys.exit(f"trim: {side} current {value} at {temp} C, code {code}")
            currents[side, int(temp), code] = current
    expected = 2 * len(temps) * len(CODES)
    if len(currents) != expected:
        sys.exit(f"trim: parsed {len(currents)} of {expected} currents")
    return currents


def worst_error(currents, temp, code):
    """Signed relative error of the side that is further from the target."""
    errors = [currents[side, temp, code] / TARGET_A - 1 for side in ("sink", "source")]
    return max(errors, key=abs)


def temp_spread(currents, code):
    """(max - min) / mean over temperature, worse of sink and source."""
    spreads = []
    for side in ("sink", "source"):
        values = [currents[side, temp, code] for temp in TEMPS]
        spreads.append((max(values) - min(values)) / (sum(values) / len(values)))
    return max(spreads)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    folder.mkdir(parents=True, exist_ok=True)
    # A mismatch sample feeds only the trimmed error at 27 C, so it skips the
    # temperature sweep, which is two thirds of the run.
    sample = bool(os.environ.get("SIGNOFF_SEED"))
    temps = (SEARCH_TEMP,) if sample else TEMPS
    write_spiceinit(folder)
    deck = write_deck(folder, vdd, temps)
    currents = parse_currents(run_ngspice(folder, deck), temps)

    best = min(CODES, key=lambda code: abs(worst_error(currents, SEARCH_TEMP, code)))
    print(f"code = {best}")
    print(f"error_pct = {100 * abs(worst_error(currents, SEARCH_TEMP, best)):.3f}")
    print(f"untrimmed_pct = {100 * worst_error(currents, SEARCH_TEMP, MIDDLE_CODE):.3f}")
    if not sample:
        print(f"temp_spread_pct = {100 * temp_spread(currents, best):.3f}")


if __name__ == "__main__":
    main()
