"""Trim search for dapcdc_isrc: best code at 27 C, then its spread over temperature."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

TARGET_A = 1e-6
SENSE_V = 0.45
SEARCH_TEMP = 27
TEMPS = (-20, 0, 27, 50, 85)
CODES = range(16)
MIDDLE_CODE = 8

# IB_ISRC comes from the bias block, so the search trims its spread too.
REFERENCE = "Xbias avdd 0 0 ib ib_int ib_cmp ib_phase dapcdc_bias"

DECK = """* dapcdc_isrc trim search
.include {header}
.include {netlist}
Vdd avdd 0 {{vdd}}
Vsense sense 0 {sense}
Vphi1 phi1 0 0
Vphi2 phi2 0 0
Vsmp smp 0 {{vdd}}
Vtrim0 trim0 0 0
Vtrim1 trim1 0 0
Vtrim2 trim2 0 0
Vtrim3 trim3 0 0
{reference}
Xisrc avdd 0 sense phi1 phi2 smp trim0 trim1 trim2 trim3 ib dapcdc_isrc
.control
{steps}
.endc
.end
"""

RESULT = re.compile(r"^result (sink|source) (-?\d+) (\d+) (\S+)\s*$", re.M)


def code_steps(code, temp, vdd):
    """Control lines that set one code and print the sink and source currents."""
    lines = [f"* code {code} at {temp} C"]
    for bit in range(4):
        level = vdd if code >> bit & 1 else 0
        lines.append(f"alter vtrim{bit} dc={level}")
    for side, phi1, phi2, sign in (("sink", vdd, 0, "-"), ("source", 0, vdd, "")):
        lines += [
            f"alter vphi1 dc={phi1}",
            f"alter vphi2 dc={phi2}",
            "op",
            f"let current = {sign}i(vsense)",
            f'echo "result {side} {temp} {code} $&current"',
        ]
    return lines


def write_deck(folder, vdd):
    """Write the deck that runs every code at every temperature."""
    steps = []
    for temp in TEMPS:
        steps.append(f"option temp={temp}")
        for code in CODES:
            steps += code_steps(code, temp, vdd)
    deck = folder / "trim.sp"
    deck.write_text(DECK.format(
        header=os.environ["SIGNOFF_HEADER"],
        netlist=os.environ["SIGNOFF_NETLIST"],
        sense=SENSE_V,
        reference=REFERENCE,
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


def parse_currents(output):
    """Map (side, temp, code) to the current in amperes; stop if any is missing or bad."""
    currents = {}
    for side, temp, code, value in RESULT.findall(output):
        current = float(value)
        if not math.isfinite(current) or current <= 0:
            sys.exit(f"trim: {side} current {value} at {temp} C, code {code}")
        currents[side, int(temp), int(code)] = current
    expected = 2 * len(TEMPS) * len(CODES)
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
    write_spiceinit(folder)
    deck = write_deck(folder, vdd)
    currents = parse_currents(run_ngspice(folder, deck))

    best = min(CODES, key=lambda code: abs(worst_error(currents, SEARCH_TEMP, code)))
    print(f"code = {best}")
    print(f"error_pct = {100 * abs(worst_error(currents, SEARCH_TEMP, best)):.3f}")
    print(f"untrimmed_pct = {100 * worst_error(currents, SEARCH_TEMP, MIDDLE_CODE):.3f}")
    print(f"temp_spread_pct = {100 * temp_spread(currents, best):.3f}")


if __name__ == "__main__":
    main()
