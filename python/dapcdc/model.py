"""Model bench: the real-number model's parameters from block simulations at the corner, and
its phase periods against a short transistor loop."""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from dapcdc import frozen, runs
from dapcdc.measure import (
    FORCED_EDGE_S, MeasureError, crossings, read_wrdata, run_windows, shortfalls, spread,
)
from dapcdc.pm import PARAMETERS, run_model

BENCHES = Path("benches")
PARAMETER_FILE = "model_parameters.json"

# the short transistor loop and the model run that it is compared with
PERIODS = 4
NSEL = 1
C_X_PF = 1.0
COMPARED = ("off", "ref")

# The frozen noise is referred to one independent draw per resample, as the
# model makes them, at the conversion that the resolution row judges.
NOISE_PERIODS = 64
NOISE_C_X = 1e-12

# the comparator's gain is read in its flat band
GAIN_FREQUENCY = 100e3

FAILED = re.compile(r"^\s*error|simulation\(s\) aborted|timestep too small|no convergence",
                    re.I | re.M)
RESULT = re.compile(r"^result (\w+) (\S*)\s*$", re.M)
NOISE_PARAMETERS = ("v_cross", "i_common", "i_side", "loop_frozen")


# decks

def core_names(text, netlist_text):
    """Inner nets of the core as the netlist names them: xint.pgate, or xint_pgate when
    the extraction has flattened the core."""
    if re.search(r"\bxint_pgate\b", netlist_text):
        return re.sub(r"\b(xint|xisrc)\.(\w+)", r"\1_\2", text)
    return text


def deck_text(name, header, netlist, parameters=None):
    """benches/model_NAME.sp with the corner's header and netlist, and parameters as .param
    lines ahead of its control block."""
    text = (BENCHES / f"model_{name}.sp").read_text()
    text = core_names(text, Path(netlist).read_text(errors="replace"))
    title, _, rest = text.partition("\n")
    body, found, control = rest.partition(".control")
    if not found:
        raise MeasureError(f"model_{name}.sp has no control block")
    lines = [title, f".include {header}", f".include {netlist}", body]
    lines += [f".param {key}={value:.9g}" for key, value in (parameters or {}).items()]
    return "\n".join(lines + [".control" + control])


def run_deck(folder, name, parameters=None):
    """Run one block deck in folder and return its log."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(runs.SPICEINIT.format(
        osdi=Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi",
        root=Path.cwd()))
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text(name, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                              parameters))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                            text=True, check=False)
    log = folder / f"{name}.log"
    log.write_text(result.stdout + result.stderr)
    text = log.read_text()
    if result.returncode != 0 or FAILED.search(text):
        raise MeasureError(f"ngspice failed, see {log}")
    return text


def read_results(text, names):
    """The 'result NAME VALUE' lines of a log; each name must appear once, as a finite number."""
    found = {}
    for name, value in RESULT.findall(text):
        if name in found:
            raise MeasureError(f"result {name} appears twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise MeasureError(f"result {name} is {value!r}, not a number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"no result for {', '.join(missing)}")
    bad = [name for name in names if not math.isfinite(found[name])]
    if bad:
        raise MeasureError(f"result {', '.join(bad)} is not finite")
    return {name: found[name] for name in names}


def read_spectrum(path):
    """Frequency and value columns of a wrdata file of one real vector."""
    freq, wave = read_wrdata(path, ("value",))
    if np.any(np.diff(freq) <= 0):
        raise MeasureError(f"{path}: the frequency does not rise")
    return freq, wave["value"]


# measurements

def sensitivity(current, current_shifted, gate, gate_shifted):
    """Relative change of a held current per volt on its gate, from two points."""
    step = gate_shifted - gate
    if current <= 0 or abs(step) < 1e-5:
        raise MeasureError(f"no usable gate step ({step:.3g} V) or current ({current:.3g} A)")
    return (current_shifted / current - 1) / step


def loop_delays(time, vint, phi, level, start):
    """Delays from VINT's crossings of level to the phi edge that each one causes.

    A rising crossing ends phi1, so phi falls; a falling one starts phi1 again.
    Crossings before start (the run edge and its blanking) are left out.
    Returns the rising and the falling crossings' delays.
    """
    half = (np.max(phi) + np.min(phi)) / 2
    delays = []
    for rising in (True, False):
        edges = crossings(time, phi, half, rising=not rising)
        found = []
        for cross in crossings(time, vint, level, rising=rising):
            if cross < start:
                continue
            later = edges[edges > cross]
            if len(later) == 0:
                break
            found.append(float(later[0] - cross))
        delays.append(found)
    return delays


def pulse_widths(time, signal, start):
    """Widths of the high pulses of a logic signal that begin after start."""
    half = (np.max(signal) + np.min(signal)) / 2
    ends = crossings(time, signal, half, rising=False)
    widths = []
    for begin in crossings(time, signal, half, rising=True):
        later = ends[ends > begin]
        if begin >= start and len(later):
            widths.append(float(later[0] - begin))
    return widths


def phase_periods(time, phi, run, periods):
    """Mean phi period of every run window, rise to rise from the forced phi1 edge, and
    each window's intervals."""
    level = (np.max(run) + np.min(run)) / 2
    windows = run_windows(time, run, level)
    if not windows:
        raise MeasureError("no run window")
    rises = crossings(time, phi, level, rising=True)
    means, intervals = [], []
    for start, end in windows:
        inside = rises[(rises >= start) & (rises <= end)]
        if len(inside) == 0 or inside[0] - start > FORCED_EDGE_S:
            raise MeasureError(f"no forced phi1 edge at the run edge {start:.9g} s")
        if len(inside) < periods + 1:
            raise MeasureError(f"run window at {start:.9g} s holds {len(inside) - 1} periods, "
                               f"{periods} needed")
        steps = np.diff(inside[:periods + 1])
        means.append(float(np.mean(steps)))
        intervals.append(steps)
    return means, intervals


def period_error_pct(model, transistor, phases=COMPARED):
    """Largest |T_model - T_transistor| / T_transistor over the phases, in percent."""
    errors = []
    for phase in phases:
        if phase not in model or phase not in transistor:
            raise MeasureError(f"no {phase} period to compare")
        t_model, t_transistor = model[phase], transistor[phase]
        if not (math.isfinite(t_model) and math.isfinite(t_transistor)) or t_transistor <= 0:
            raise MeasureError(f"{phase} periods {t_model!r} and {t_transistor!r}")
        errors.append(100 * abs(t_model - t_transistor) / t_transistor)
    return max(errors)


def loop_term(parameters, c_x, g_m):
    """The part of the model's half period that does not scale with C_sel / I."""
    p = parameters
    c_in = p["c_sense"] + p["c_off"] + p["c_ref"] + c_x
    return 2 * (c_in + p["c_int"]) / g_m + 2 * p["t_d"]


def half_period(parameters, c_sel, c_x):
    """The model's half period, the mean of the sinking and sourcing ones."""
    p = parameters
    drive = p["avdd"] * c_sel * (1 / p["i_sink"] + 1 / p["i_source"]) / 2
    return drive + loop_term(p, c_x, p["g_m"])


def sample_times(parameters, c_x, periods):
    """Start of the offset, reference and sensor phases of one conversion (at their resamples)."""
    times, _ = frozen.schedule(c_x, periods, 1, lambda c_sel: half_period(parameters, c_sel, c_x),
                               parameters["c_off"], parameters["c_ref"])
    return times


def equivalent_rms(freq, density, times, weights):
    """rms of one independent draw a sample that gives the same weighted error as the
    stationary noise of this density (frozen.frozen_error) at these samples."""
    weights = np.asarray(weights, dtype=float)
    norm = math.sqrt(float(np.sum(weights ** 2)))
    if norm == 0:
        raise MeasureError("the sample weights are all zero")
    return frozen.frozen_error(freq, density, times, weights) / norm


def split_common(sink_rms, source_rms, mean_rms):
    """Common and per-side rms of two errors, from each one's rms and their mean's.

    With e_sink = c + s1 and e_source = c + s2, the mean (e_sink + e_source) / 2 has a
    variance of c^2 + s^2 / 2, and each side c^2 + s^2.
    """
    for value in (sink_rms, source_rms, mean_rms):
        if not math.isfinite(value) or value < 0:
            raise MeasureError(f"noise rms {value!r}")
    side = 2 * ((sink_rms ** 2 + source_rms ** 2) / 2 - mean_rms ** 2)
    side = max(side, 0.0)
    common = max(mean_rms ** 2 - side / 2, 0.0)
    return math.sqrt(common), math.sqrt(side)


def mean_current_density(gn, gp, difference, k_sink, k_source):
    """Density of the mean of the two held currents' relative errors, from the densities
    of the held gates and of their difference (gn - gp).

    A rise of gn raises the sink current and a fall of gp raises the source
    current, so the mean error is (k_sink gn - k_source gp) / 2.
    """
    gn, gp, difference = (np.asarray(x, dtype=float) for x in (gn, gp, difference))
    cross = (gn ** 2 + gp ** 2 - difference ** 2) / 2
    power = (k_sink ** 2 * gn ** 2 + k_source ** 2 * gp ** 2 - 2 * k_sink * k_source * cross) / 4
    return np.sqrt(np.maximum(power, 0.0))


def crossing_noise(freq, density, gain, interval):
    """rms noise at VINT at a crossing, from the density at the comparator's first stage,
    referred back through its flat-band gain.

    The comparator stores its input at the auto-zero, so a crossing sees the
    noise less that sample: slow noise cancels, and white noise counts once.
    """
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if gain <= 0 or not math.isfinite(gain):
        raise MeasureError(f"comparator gain {gain!r}")
    if interval <= 0:
        raise MeasureError(f"interval {interval!r}")
    if len(freq) < 2 or len(freq) != len(density) or np.any(np.diff(freq) <= 0):
        raise MeasureError("the noise spectrum needs two or more rising frequencies")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise MeasureError("the noise spectrum holds a value that is not a density")
    weight = 2 * np.sin(np.pi * freq * interval) ** 2
    return math.sqrt(float(np.trapezoid(density ** 2 * weight, freq))) / gain


# block simulations

def integrator_block(folder):
    text = run_deck(folder, "integrator")
    values = read_results(text, ("vx", "g_m", "c_int", "c_sense_all", "c_vint",
                                 "g_m_gate_shift", "gate_shift"))
    freq, gain = read_spectrum(folder / "cross_gain.dat")
    values["comparator_gain"] = float(np.interp(GAIN_FREQUENCY, freq, gain))
    return values


def hold_block(folder, vx):
    text = run_deck(folder, "hold", {"vx": vx})
    values = read_results(text, (
        "i_sink", "i_sink_shift", "gn_held", "gn_shift", "i_source", "i_source_shift",
        "gp_held", "gp_shift", "q_off_rise", "q_off_fall", "q_ref_rise",
        "q_ref_fall"))
    vdd = float(os.environ["SIGNOFF_VDD"])
    values["k_sink"] = sensitivity(values["i_sink"], values["i_sink_shift"], values["gn_held"],
                                   values["gn_shift"])
    # a lower PMOS gate raises the source current
    values["k_source"] = -sensitivity(values["i_source"], values["i_source_shift"],
                                      values["gp_held"], values["gp_shift"])
    values["c_off"] = (values["q_off_rise"] - values["q_off_fall"]) / (2 * vdd)
    values["c_ref"] = (values["q_ref_rise"] - values["q_ref_fall"]) / (2 * vdd) - values["c_off"]
    for name in ("i_sink", "i_source", "c_off", "c_ref", "k_sink", "k_source"):
        if values[name] <= 0:
            raise MeasureError(f"{name} = {values[name]:.4g} from the hold deck")
    return values


def delay_block(folder, parameters, vx):
    vdd = parameters["avdd"]
    current = min(parameters["i_sink"], parameters["i_source"])
    half = vdd * parameters["c_off"] / current + 120e-9
    run_edge = 5e-6
    deck = {"vx": vx, "i_sink": parameters["i_sink"], "i_source": parameters["i_source"],
            "c_int": parameters["c_int"], "c_step": parameters["c_off"], "t_run": run_edge,
            "t_stop": run_edge + 4.5 * half}
    run_deck(folder, "delay", deck)
    time, wave = read_wrdata(folder / "delay.dat", ("vint", "phi", "blank"))
    level = float(np.interp(run_edge - 0.1e-6, time, wave["vint"]))
    rising, falling = loop_delays(time, wave["vint"], wave["phi"], level, run_edge + 0.1e-6)
    if len(rising) < 2 or len(falling) < 2:
        raise MeasureError(f"{len(rising)} rising and {len(falling)} falling decisions in "
                           f"{folder / 'delay.dat'}, 2 of each needed")
    # the one-shot's time differs after a rising and a falling phase edge
    widths = pulse_widths(time, wave["blank"], run_edge)
    if len(widths) < 2:
        raise MeasureError(f"{len(widths)} blanking pulses in {folder / 'delay.dat'}")
    for value in rising + falling + widths:
        if not 0 < value < half:
            raise MeasureError(f"a delay or blanking time of {value:.4g} s")
    return {"t_d_rising": float(np.mean(rising)), "t_d_falling": float(np.mean(falling)),
            "t_blank": float(np.mean(widths[0::2]) + np.mean(widths[1::2])) / 2}


def block_parameters(folder):
    """Run the block simulations at the corner in folder and return the model's parameters.

    The corner comes from the signoff environment (SIGNOFF_HEADER, SIGNOFF_NETLIST,
    SIGNOFF_VDD). The parameters and the block figures behind them are also
    written to folder/model_parameters.json.
    """
    folder = Path(folder)
    blocks = folder / "blocks"
    vdd = float(os.environ["SIGNOFF_VDD"])
    for stale in blocks.glob("*.dat"):
        stale.unlink()

    integrator = integrator_block(blocks)
    hold = hold_block(blocks, integrator["vx"])
    parameters = {
        "avdd": vdd,
        "c_off": hold["c_off"],
        "c_ref": hold["c_ref"],
        "c_sense": integrator["c_sense_all"] - hold["c_off"],
        "c_int": integrator["c_int"],
        "i_sink": hold["i_sink"],
        "i_source": hold["i_source"],
        "g_m": integrator["g_m"],
    }
    delay = delay_block(blocks, parameters, integrator["vx"])
    parameters["t_d"] = (delay["t_d_rising"] + delay["t_d_falling"]) / 2
    parameters["t_blank"] = delay["t_blank"]
    for name, value in parameters.items():
        if not math.isfinite(value) or value <= 0:
            raise MeasureError(f"parameter {name} = {value!r}")

    # Estimates from .noise. Each frozen error is referred to one independent
    # draw a phase at N = 64 and Cx = 1 pF.
    times = sample_times(parameters, NOISE_C_X, NOISE_PERIODS)
    m = NOISE_C_X / parameters["c_ref"]
    current_weights = frozen.weights(NOISE_C_X, parameters["c_off"], parameters["c_ref"])
    freq, gn = read_spectrum(blocks / "gn_noise.dat")
    freq_p, gp = read_spectrum(blocks / "gp_noise.dat")
    freq_d, difference = read_spectrum(blocks / "gate_difference_noise.dat")
    if not (np.array_equal(freq, freq_p) and np.array_equal(freq, freq_d)):
        raise MeasureError("the held gates' spectra have different frequencies")
    k_sink, k_source = hold["k_sink"], hold["k_source"]
    sink_rms = equivalent_rms(freq, k_sink * gn, times, current_weights)
    source_rms = equivalent_rms(freq, k_source * gp, times, current_weights)
    mean_rms = equivalent_rms(freq, mean_current_density(gn, gp, difference, k_sink, k_source),
                              times, current_weights)
    parameters["i_common"], parameters["i_side"] = split_common(sink_rms, source_rms, mean_rms)

    freq, gate = read_spectrum(blocks / "gate_noise.dat")
    gate_rms = equivalent_rms(freq, gate, times, [-(1 - m), -m, 1])
    base = loop_term(parameters, NOISE_C_X, integrator["g_m"])
    shifted = loop_term(parameters, NOISE_C_X, integrator["g_m_gate_shift"])
    loop_per_volt = (shifted / base - 1) / integrator["gate_shift"]
    parameters["loop_frozen"] = abs(loop_per_volt) * gate_rms

    freq, noise = read_spectrum(blocks / "cross_noise.dat")
    reference_phase = 2 * NOISE_PERIODS * half_period(
        parameters, parameters["c_off"] + parameters["c_ref"], NOISE_C_X)
    parameters["v_cross"] = crossing_noise(freq, noise, integrator["comparator_gain"],
                                           reference_phase)

    missing = set(PARAMETERS) - set(parameters)
    if missing:
        raise MeasureError(f"no value for {sorted(missing)}")
    details = {
        "v_x": integrator["vx"], "c_vint": integrator["c_vint"],
        "g_m_gate_shift": integrator["g_m_gate_shift"],
        "k_sink": k_sink, "k_source": k_source, "t_d_rising": delay["t_d_rising"],
        "t_d_falling": delay["t_d_falling"], "gate_rms": gate_rms,
        "loop_per_volt": loop_per_volt, "comparator_gain": integrator["comparator_gain"],
    }
    (folder / PARAMETER_FILE).write_text(json.dumps(
        {"corner": os.environ.get("SIGNOFF_CORNER", ""), "parameters": parameters,
         "details": details}, indent=2) + "\n")
    return {name: parameters[name] for name in PARAMETERS}


# transistor loop

def transistor_periods(folder, periods=PERIODS):
    """Mean phi period of an offset and a reference phase of the conversion deck."""
    if not (Path.cwd() / runs.CONTROL).is_file():
        raise MeasureError(f"{runs.CONTROL} is missing; run make rtl")
    time, wave = runs.run_deck((C_X_PF,), folder, 100, periods, False, phases=2)
    means, intervals = phase_periods(time, wave["phi"], wave["run"], periods)
    if len(means) != 2:
        raise MeasureError(f"{len(means)} run windows, 2 expected")
    short = shortfalls(time, wave["phi"], wave["run"], periods)
    runs.print_shortfalls("transistor loop, offset and reference phases", short)
    print(f"shortfall_spread_ns = {spread(short) * 1e9:.2f}")
    return dict(zip(COMPARED, means)), dict(zip(COMPARED, intervals))


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        parameters = block_parameters(folder)
        for name in PARAMETERS:
            print(f"param {name} {parameters[name]:.6g}")
        details = json.loads((folder / PARAMETER_FILE).read_text())["details"]
        for name, value in details.items():
            print(f"detail {name} {value:.6g}")

        transistor, intervals = transistor_periods(folder / "loop")
        quiet = dict(parameters, **{name: 0.0 for name in NOISE_PARAMETERS})
        _, model = run_model(quiet, folder / "model", NSEL, [C_X_PF])
        for phase in COMPARED:
            print(f"param period_{phase}_model {model[phase]:.6g}")
            print(f"param period_{phase}_transistor {transistor[phase]:.6g}")
            steps = " ".join(f"{value:.6g}" for value in intervals[phase])
            print(f"detail intervals_{phase}_transistor {steps}")
        print(f"period_error_pct = {period_error_pct(model, transistor):.3f}")
    except (MeasureError, KeyError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
