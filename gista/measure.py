"""Waveform and loop figures for the GISTA benches."""

import csv
import math

import numpy as np


class MeasureError(ValueError):
    pass


def read_columns(path, names):
    """Read an ngspice wrdata file into arrays named by `names`.

    wrdata writes a time column before every vector, or one time column alone under
    wr_singlescale, and a line of names first under wr_vecnames. Both layouts are read.
    """
    try:
        with open(path) as stream:
            first = stream.readline().split()
        named = bool(first) and not all(_is_number(word) for word in first)
        data = np.loadtxt(path, ndmin=2, skiprows=int(named))
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if data.shape[0] < 2:
        raise MeasureError(f"{path}: fewer than two samples")
    if data.shape[1] == 2 * len(names):
        values = [data[:, 2 * index + 1] for index in range(len(names))]
    elif data.shape[1] == 1 + len(names):
        values = [data[:, index + 1] for index in range(len(names))]
    else:
        raise MeasureError(f"{path}: {data.shape[1]} columns do not fit the vectors {names}")
    if named and len(first) != data.shape[1]:
        raise MeasureError(f"{path}: {len(first)} names for {data.shape[1]} columns")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds values that are not finite")
    columns = {"time": data[:, 0], **dict(zip(names, values))}
    if np.any(np.diff(columns["time"]) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return columns


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def crossings(time, value, level, edge="rise"):
    """Times at which `value` crosses `level`, linearly interpolated."""
    time = np.asarray(time, float)
    value = np.asarray(value, float)
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal arrays of two points or more")
    if edge not in ("rise", "fall"):
        raise MeasureError(f"unknown edge {edge!r}")
    above = value >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def duty_pct(time, value, level, start=0.0):
    """High time over period, in percent, over the whole cycles after `start`."""
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    rises = rises[rises >= start]
    if rises.size < 2:
        raise MeasureError("fewer than two rising edges to measure duty")
    highs = []
    for first, second in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > first) & (falls < second)]
        if inside.size != 1:
            raise MeasureError(f"expected one falling edge between rises at {first:.4g} and {second:.4g} s")
        highs.append(inside[0] - first)
    return 100.0 * float(np.sum(highs)) / float(rises[-1] - rises[0])


def frequency(edges):
    """Mean frequency from a run of rising-edge times."""
    edges = np.asarray(edges, float)
    if edges.size < 2:
        raise MeasureError("fewer than two edges to measure frequency")
    return (edges.size - 1) / (edges[-1] - edges[0])


def whole_cycle_frequency(time, clock, cycle_time, cycle, level, start):
    """Mean frequency of `clock` over the whole periods of `cycle`, a signal divided down from it such
    as fb, that begin at or after `start`: the clock rises from the first rise of `cycle` up to its
    last, over the time between them."""
    bounds = crossings(cycle_time, cycle, level, "rise")
    bounds = bounds[bounds >= start]
    if bounds.size < 2:
        raise MeasureError(f"{bounds.size} rises of the cycle after {start:.4g} s, two needed")
    edges = crossings(time, clock, level, "rise")
    count = np.count_nonzero((edges >= bounds[0]) & (edges < bounds[-1]))
    if count < 2:
        raise MeasureError("fewer than two clock rises inside the whole cycles")
    return count / (bounds[-1] - bounds[0])


def last_edges(edges, count, stop):
    """The last `count` edges at or before `stop`."""
    edges = np.asarray(edges, float)
    edges = edges[edges <= stop]
    if edges.size < count:
        raise MeasureError(f"{edges.size} edges before {stop:.4g} s, fewer than {count}")
    return edges[-count:]


def spur_dbc(edges, f_ref):
    """Level of the sideband at f_ref, from the timing of the output's rising edges.

    The edge times less their straight-line fit give the phase error of each cycle. The
    component of that phase at f_ref, of amplitude beta, puts two sidebands of beta / 2 beside
    the carrier (narrow-band phase modulation). The edges must span a whole number of
    reference periods.
    """
    edges = np.asarray(edges, float)
    if edges.size < 8:
        raise MeasureError("too few edges for a spur")
    index = np.arange(edges.size)
    slope, offset = np.polyfit(index, edges, 1)
    if slope <= 0:
        raise MeasureError("edge times do not increase")
    phase = 2 * math.pi * (edges - (slope * index + offset)) / slope
    cycles = (edges[-1] - edges[0]) * f_ref
    if abs(cycles - round(cycles)) > 0.05 or round(cycles) < 1:
        raise MeasureError(f"the edges span {cycles:.3f} reference periods, not a whole number")
    # drop the last edge so that the samples cover whole periods exactly once
    samples = phase[:-1]
    times = edges[:-1]
    tone = np.exp(-2j * math.pi * f_ref * times)
    beta = 2 * abs(np.sum(samples * tone)) / samples.size
    if beta == 0:
        return -400.0
    return 20 * math.log10(beta / 2)


def power_mw(time, current, vdd, start, stop):
    """Mean power drawn from a supply over [start, stop], with `current` positive when delivered."""
    time = np.asarray(time, float)
    current = np.asarray(current, float)
    if stop <= start or start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start:.4g}..{stop:.4g} s lies outside the waveform")
    grid = np.linspace(start, stop, 4001)
    mean = np.mean(np.interp(grid, time, current))
    if mean < 0:
        raise MeasureError("the supply takes in power on average; check the sign of the current")
    return 1e3 * vdd * mean


GEARS = {"coarse": 0, "acceleration": 1, "fine": 2}


def read_controller_log(path):
    """Rows of the controller's per-edge log, as dictionaries of integers."""
    fields = ["edge", "time_ps", "reading", "bb", "gear", "fine_locked", "integral", "band", "fine", "prop", "n"]
    try:
        with open(path, newline="") as stream:
            rows = list(csv.DictReader(stream))
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if not rows:
        raise MeasureError(f"{path} holds no decisions")
    missing = [name for name in fields if name not in rows[0]]
    if missing:
        raise MeasureError(f"{path} lacks the columns {missing}")
    try:
        parsed = [{name: (float(row[name]) if name == "time_ps" else int(row[name])) for name in fields} for row in rows]
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{path}: a row is garbled ({error})") from None
    for first, second in zip(parsed, parsed[1:]):
        if second["edge"] != first["edge"] + 1:
            raise MeasureError(f"{path}: edge {second['edge']} follows edge {first['edge']}")
    return parsed


def loop_figures(rows, cycles, n_nominal):
    """Lock figures of a closed-loop run from the controller's decisions.

    fine_gear_cycle is the first edge from which every decision to the end of the run is
    fine gear; a run that never holds it reports `cycles`. accel_cycles counts the reference
    periods run at N - 1 or N + 1.
    """
    if len(rows) < cycles:
        raise MeasureError(f"the run made {len(rows)} decisions, fewer than {cycles}")
    rows = rows[:cycles]
    fine = GEARS["fine"]
    held = cycles
    for row in reversed(rows):
        if row["gear"] != fine:
            break
        held = row["edge"] - rows[0]["edge"]
    locked = int(held < cycles and rows[-1]["fine_locked"] == 1)
    accel = sum(1 for row in rows if row["n"] != n_nominal)
    return {"locked": locked, "fine_gear_cycle": held, "accel_cycles": accel}


BOUNDARIES = (-2.5, -1.5, -0.5, 0.5, 1.5, 2.5)
SETTLED_REVERSALS = 4


def capture_phases(ref_rises, fbc_rises):
    """fbc rise minus ref rise (s) at each ref rise, taking the fbc rise nearest to it."""
    ref_rises = np.asarray(ref_rises, float)
    fbc_rises = np.asarray(fbc_rises, float)
    if ref_rises.size == 0 or fbc_rises.size == 0:
        raise MeasureError("no ref or fbc edges to compare")
    index = np.clip(np.searchsorted(fbc_rises, ref_rises), 1, max(fbc_rises.size - 1, 1))
    before = fbc_rises[index - 1]
    after = fbc_rises[np.minimum(index, fbc_rises.size - 1)]
    nearest = np.where(np.abs(after - ref_rises) < np.abs(before - ref_rises), after, before)
    return nearest - ref_rises


def boundary_distance(phase, period):
    """Distance (s) from a phase to the nearest slice boundary, the boundaries lying at
    -2.5 to 2.5 DCO periods from fbc in steps of one period."""
    if period <= 0:
        raise MeasureError("the DCO period must be positive")
    return min(abs(phase - boundary * period) for boundary in BOUNDARIES)


def settled(freq_error_ppm, step_ppm, bbs):
    """1 when the mean frequency error lies within the tracking proportional step and bb
    changed sign at least SETTLED_REVERSALS times over the same cycles, else 0."""
    if step_ppm <= 0:
        raise MeasureError("the tracking step must be positive")
    bbs = [int(bb) for bb in bbs]
    if len(bbs) < 2 or any(bb not in (0, 1) for bb in bbs):
        raise MeasureError("bb must be a run of 0 and 1 over two cycles or more")
    reversals = sum(1 for first, second in zip(bbs, bbs[1:]) if first != second)
    return int(abs(freq_error_ppm) <= step_ppm and reversals >= SETTLED_REVERSALS)


def band_range(settings):
    """Lowest and highest frequency and the least overlap of adjacent bands, in percent of the fine span.

    `settings` maps (band, side) to Hz, side 0 for fine 0 and 1 for fine 255, for every band
    from 0 up. The overlap of bands b and b + 1 is (f(b, 255) - f(b + 1, 0)) / (f(b, 255) - f(b, 0)).
    """
    bands = 1 + max((band for band, _ in settings), default=-1)
    missing = [(band, side) for band in range(bands) for side in (0, 1) if not settings.get((band, side), 0) > 0]
    if bands < 2 or missing:
        raise MeasureError(f"settings missing or unmeasured: {missing or 'fewer than two bands'}")
    overlaps = []
    for band in range(bands - 1):
        low, high, above = settings[band, 0], settings[band, 1], settings[band + 1, 0]
        if high <= low:
            raise MeasureError(f"band {band} does not rise with the fine code")
        overlaps.append(100 * (high - above) / (high - low))
    return min(settings.values()), max(settings.values()), min(overlaps)
