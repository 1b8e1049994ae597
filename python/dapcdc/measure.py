"""Measurements on dapcdc transients: edges, phase times, M, INL and currents."""

import math
import re
from pathlib import Path

import numpy as np

C_REF_F = 2e-12

# A phi1 interval this far from the phase's median period is a lost or an
# extra half period.
SHORT_PERIOD = 0.6
LONG_PERIOD = 1.4

# The forced phi1 at the run edge follows it within this time.
FORCED_EDGE_S = 100e-9


class MeasureError(ValueError):
    """A waveform or log that cannot give the figure asked for."""


def read_wrdata(path, names):
    """Read an ngspice wrdata file of len(names) vectors against time.

    wrdata writes a time column before each vector, so a file of k vectors has
    2k columns. Returns the time and one array per name.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable ({error})") from None
    if data.shape[0] < 2 or data.shape[1] != 2 * len(names):
        raise MeasureError(f"{path}: {data.shape[1]} columns for {len(names)} vectors")
    time = data[:, 0]
    if np.any(np.diff(time) < 0) or not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: time runs backwards or a value is not finite")
    return time, {name: data[:, 2 * k + 1] for k, name in enumerate(names)}


def crossings(time, values, level, rising=True):
    """Times at which values cross level, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    below = values < level
    if rising:
        index = np.where(below[:-1] & ~below[1:])[0]
    else:
        index = np.where(~below[:-1] & below[1:])[0]
    v0, v1 = values[index], values[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) / (v1 - v0) * (t1 - t0)


def run_windows(time, run, level):
    """(start, end) of every interval in which run is high."""
    starts = crossings(time, run, level, rising=True)
    ends = crossings(time, run, level, rising=False)
    windows = []
    for start in starts:
        later = ends[ends > start]
        windows.append((start, later[0] if len(later) else time[-1]))
    return windows


def phase_time(rises, start, end, periods):
    """Time from the run edge to the periods-th phi1 rise after the forced one.

    Returns the time and the count of extra and missing edges among the
    phi1 rises of the window, judged against the median interval.
    """
    inside = np.asarray([t for t in rises if start <= t <= end])
    if len(inside) == 0 or inside[0] - start > FORCED_EDGE_S:
        raise MeasureError(f"no forced phi1 edge at the run edge {start:.9g} s")
    if len(inside) < periods + 1:
        raise MeasureError(
            f"run window at {start:.9g} s holds {len(inside) - 1} periods, {periods} needed")
    extra, missing = edge_faults(np.diff(inside[1:]))
    return inside[periods] - start, extra, missing


def edge_faults(intervals):
    """Count intervals that are too short (extra edges) or too long (missing)."""
    intervals = np.asarray(intervals, dtype=float)
    if len(intervals) == 0:
        return 0, 0
    median = float(np.median(intervals))
    extra = int(np.sum(intervals < SHORT_PERIOD * median))
    long = intervals[intervals > LONG_PERIOD * median]
    missing = int(np.sum(np.maximum(np.round(long / median), 2) - 1))
    return extra, missing


def ratio(t_off, t_ref, t_x):
    """M = (T_x - T_0) / (T_ref - T_0)."""
    span = t_ref - t_off
    if span <= 0:
        raise MeasureError(f"T_ref {t_ref!r} is not longer than T_0 {t_off!r}")
    return (t_x - t_off) / span


def error_ff(m, c_x, c_ref=C_REF_F):
    """|M C_ref - C_x| in fF."""
    return abs(m * c_ref - c_x) * 1e15


def inl_ff(c_x, c_measured):
    """Largest distance in fF of the measured capacitances from their best-fit line."""
    c_x = np.asarray(c_x, dtype=float)
    c_measured = np.asarray(c_measured, dtype=float)
    if len(c_x) < 3 or len(c_x) != len(c_measured):
        raise MeasureError("INL needs three or more points of equal count")
    slope, offset = np.polyfit(c_x, c_measured, 1)
    return float(np.max(np.abs(c_measured - (slope * c_x + offset)))) * 1e15


def average(time, values, start, end):
    """Time average of values from start to end (trapezoidal)."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if not time[0] <= start < end <= time[-1]:
        raise MeasureError(f"window {start:.9g} to {end:.9g} s is outside the record")
    grid = np.union1d(time[(time > start) & (time < end)], [start, end])
    samples = np.interp(grid, time, values)
    area = np.sum((samples[1:] + samples[:-1]) * np.diff(grid)) / 2
    return float(area / (end - start))


FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def read_figures(path, names):
    """Read 'name = number' lines of a log; each name must appear, as a number."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MeasureError(f"{path}: {line.strip()!r} is not a number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    if not all(math.isfinite(value) for value in found.values()):
        raise MeasureError(f"{path}: a figure is not finite")
    return found


def phase_times(time, phi, run, periods):
    """Phase times of every run window, from phi1 edge times.

    The run windows are read from the run control. Returns the times in
    window order and the total count of extra and missing phi1 edges.
    """
    level = (np.max(run) + np.min(run)) / 2
    windows = run_windows(time, run, level)
    if not windows:
        raise MeasureError("no run window")
    rises = crossings(time, phi, level, rising=True)
    times, extra, missing = [], 0, 0
    for start, end in windows:
        duration, more, fewer = phase_time(rises, start, end, periods)
        times.append(duration)
        extra += more
        missing += fewer
    return times, extra, missing


def first_period_shortfall(rises, start, end, periods):
    """How much shorter a run window's first phi1 period is than the mean of its later ones.

    The first period runs from the forced phi1 edge to the next rise. A
    constant shortfall cancels in M; its spread across phases does not.
    """
    inside = np.asarray([t for t in rises if start <= t <= end])
    if periods < 2:
        raise MeasureError(f"a shortfall needs two or more periods, not {periods}")
    if len(inside) < periods + 1:
        raise MeasureError(
            f"run window at {start:.9g} s holds {max(len(inside) - 1, 0)} periods, {periods} needed")
    intervals = np.diff(inside[:periods + 1])
    return float(np.mean(intervals[1:]) - intervals[0])


def shortfalls(time, phi, run, periods):
    """First-period shortfall of every run window, in window order."""
    level = (np.max(run) + np.min(run)) / 2
    windows = run_windows(time, run, level)
    if not windows:
        raise MeasureError("no run window")
    rises = crossings(time, phi, level, rising=True)
    return [first_period_shortfall(rises, start, end, periods) for start, end in windows]


def spread(values):
    """Largest less smallest."""
    if len(values) == 0:
        raise MeasureError("no values to spread")
    return float(np.max(values) - np.min(values))


def conversion(time, phi, run, periods):
    """Phase times of the offset, reference and sensor phases of one conversion."""
    times, extra, missing = phase_times(time, phi, run, periods)
    if len(times) != 3:
        raise MeasureError(f"{len(times)} run windows, 3 expected")
    return times, extra, missing
