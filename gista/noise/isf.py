"""Impulse sensitivity of the DCO's phase to charge on a ring node, from kicks in one transient.

Phases are fractions of a cycle after a rising edge of ck at vdd/2, taken on the straight line
fitted through the edges, and a phase shift is positive when the edges come earlier.
"""

import math
from dataclasses import dataclass

import numpy as np

from gista import measure, tuning
from gista.measure import MeasureError

RING = ("a1", "a2", "a3", "b1", "b2", "b3", "vring")

# 200 steps a cycle at 5 GHz
STEP = "1p"
SETTLE = 0.9e-9
STEADY_STOP = 1.6e-9
BIAS_POINTS = 20

# a kick is a trapezoid of 1 ps edges and a 1 ps top, so its charge is its height times 2 ps
KICK_EDGE = 1e-12
KICK_HALF_WIDTH = 1.5 * KICK_EDGE

# kicks start exactly three cycles apart, which leaves three ck edges between them. The first is
# skipped, because a kick just before it moves it only in part. The other two are compared with
# the line through the two edges before the kick, and they are the fitted edges of the next kick.
# Read on three edges a side instead of two, a run at ff with kicks four cycles apart gave the
# same sensitivities within 1.4 % of their peak.
KICK_CYCLES = 3
FITTED = 2
SKIPPED = 1
COMPARED = 2
FIRST_CYCLE = 3

A1_KICKS = 20
VRING_KICKS = 6


@dataclass
class Steady:
    """The kick-free oscillation: its period, a cycle's phase origin and the ring's bias points."""
    period: float
    reference: float
    phases: np.ndarray
    bias: dict


@dataclass
class Kick:
    node: str
    phase: float
    charge: float


@dataclass
class Sensitivity:
    """Phase per charge (rad/C) of one node at the phases of its kicks."""
    phases: np.ndarray
    values: np.ndarray


def edge_line(edges):
    """Offset (s), period (s) and alternation (s) of edges t_n = offset + period n + alternation (-1)^n.

    The prescaler in the clock fanout loads alternate DCO periods differently, which the
    alternation term carries.
    """
    edges = np.asarray(edges, float)
    if edges.size < 4:
        raise MeasureError(f"{edges.size} steady edges, fewer than four to fit a line")
    index = np.arange(edges.size)
    basis = np.column_stack([np.ones(edges.size), index, (-1.0) ** index])
    (offset, period, alternation), *_ = np.linalg.lstsq(basis, edges, rcond=None)
    if not period > 0:
        raise MeasureError("the steady edges do not advance")
    return offset, period, alternation


def rising_edges(time, value, level):
    """Times at which `value` rises through `level`, on the cubic through the two samples each side.

    Straight lines between samples 1 ps apart scatter the edges of ck by a few fs, which is as much
    as a small kick on vring moves them.
    """
    time = np.asarray(time, float)
    value = np.asarray(value, float)
    linear = measure.crossings(time, value, level, "rise")
    index = np.nonzero((value[:-1] < level) & (value[1:] >= level))[0]
    edges = linear.copy()
    for number, sample in enumerate(index):
        if sample < 1 or sample + 2 >= time.size:
            continue
        span = time[sample + 1] - time[sample]
        near = slice(sample - 1, sample + 3)
        roots = np.roots(np.polyfit((time[near] - time[sample]) / span, value[near] - level, 3))
        roots = roots[(np.abs(roots.imag) < 1e-9) & (roots.real >= 0) & (roots.real <= 1)].real
        if roots.size:
            edges[number] = time[sample] + span * roots[np.argmin(np.abs(time[sample] + span * roots - linear[number]))]
    return edges


def periodic_interp(phases, values, at):
    """Values at phases `at`, linearly interpolated between samples over a cycle of 1."""
    phases = np.asarray(phases, float) % 1.0
    values = np.asarray(values, float)
    if phases.size < 2 or phases.shape != values.shape:
        raise MeasureError("a periodic function needs two samples or more with one value each")
    order = np.argsort(phases)
    return np.interp(np.asarray(at, float) % 1.0, phases[order], values[order], period=1.0)


def phase_shifts(edges, centres, alternation, half_width=KICK_HALF_WIDTH):
    """Phase (0..1) and phase shift (rad, advance positive) of each kick, from the edges around it.

    `edges` are all ck rising edges from the end of the settling on, and `alternation` the
    alternate-period term measured on them before the first kick.
    """
    edges = np.asarray(edges, float)
    centres = np.asarray(centres, float)
    sign = (-1.0) ** np.arange(edges.size)
    starts = centres - half_width
    phases, shifts = [], []
    lowest = 0
    for number, (start, centre) in enumerate(zip(starts, centres)):
        after = int(np.searchsorted(edges, start))
        fitted = np.arange(after - FITTED, after)
        compared = np.arange(after + SKIPPED, after + SKIPPED + COMPARED)
        if fitted[0] < lowest:
            raise MeasureError(f"kick {number} at {centre:.6g} s has fewer than {FITTED} settled edges before it")
        if compared[-1] >= edges.size:
            raise MeasureError(f"kick {number} at {centre:.6g} s has fewer than {COMPARED} edges after it")
        if number + 1 < starts.size and edges[compared[-1]] >= starts[number + 1]:
            raise MeasureError(f"kick {number + 1} comes before the edges that read kick {number}")
        lowest = after + SKIPPED

        # line through the edges before the kick, about the last of them, with the alternation known
        cycles = fitted - fitted[-1]
        period, last = np.polyfit(cycles, edges[fitted] - alternation * sign[fitted], 1)
        predicted = last + period * (compared - fitted[-1]) + alternation * sign[compared]
        delay = float(np.mean(edges[compared] - predicted))
        phases.append(((centre - last) / period) % 1.0)
        shifts.append(-2 * math.pi * delay / period)
    return np.array(phases), np.array(shifts)


def steady_run(folder, header, netlist, band, fine, vdd, prop=tuning.PROP_REST, points=BIAS_POINTS):
    """The DCO from rest without kicks, with the ring's voltages at `points` phases of its last whole cycle."""
    probes = ("ck",) + tuple(f"xdco.{node}" for node in RING)
    wave = tuning.simulate(folder, header, netlist, band, fine, vdd, STEADY_STOP, probes, prop, step=STEP)
    edges = rising_edges(wave["time"], wave["ck"], vdd / 2)
    edges = edges[edges >= SETTLE]
    offset, period, _ = edge_line(edges)
    reference = offset + period * (edges.size - 2)
    if reference + period > wave["time"][-1]:
        raise MeasureError("the steady run ends inside its last cycle")
    phases = np.arange(points) / points
    bias = {node: np.interp(reference + phases * period, wave["time"], wave[node]) for node in RING}
    return Steady(period, reference, phases, bias)


def plan(charge):
    """The kicks in order: a1 at its phases, then vring at its own."""
    kicks = [Kick("a1", (index + 0.5) / A1_KICKS, charge) for index in range(A1_KICKS)]
    return kicks + [Kick("vring", (index + 0.5) / VRING_KICKS, charge) for index in range(VRING_KICKS)]


def kick_times(kicks, steady):
    """Centre of each kick (s), one every KICK_CYCLES cycles after the steady run's reference edge."""
    return np.array([steady.reference + (FIRST_CYCLE + KICK_CYCLES * number + kick.phase) * steady.period
                     for number, kick in enumerate(kicks)])


def kick_sources(kicks, centres):
    """PWL current sources that put each kick's charge into its ring node."""
    lines = []
    for node in dict.fromkeys(kick.node for kick in kicks):
        points = ["0 0"]
        for kick, centre in zip(kicks, centres):
            if kick.node != node:
                continue
            height = kick.charge / (2 * KICK_EDGE)
            start = centre - KICK_HALF_WIDTH
            points.append(f"{start:.9e} 0 {start + KICK_EDGE:.9e} {height:.6e} "
                          f"{start + 2 * KICK_EDGE:.9e} {height:.6e} {start + 3 * KICK_EDGE:.9e} 0")
        lines.append(f"ikick_{node} 0 xdco.{node} pwl(")
        lines += [f"+ {point}" for point in points]
        lines.append("+ )")
    return lines


def sensitivities(kicks, phases, shifts):
    """Sensitivity of each node from the kicks' phases and shifts."""
    result = {}
    for node in dict.fromkeys(kick.node for kick in kicks):
        own = [index for index, kick in enumerate(kicks) if kick.node == node]
        result[node] = Sensitivity(phases[own], shifts[own] / np.array([kicks[index].charge for index in own]))
    return result


def kick_run(folder, header, netlist, band, fine, vdd, steady, charge, prop=tuning.PROP_REST):
    """Sensitivity of a1 and vring (rad/C), and the period (s) before the first kick."""
    kicks = plan(charge)
    centres = kick_times(kicks, steady)
    stop = math.ceil((centres[-1] + (SKIPPED + COMPARED + 1) * steady.period) / 1e-10) * 1e-10
    wave = tuning.simulate(folder, header, netlist, band, fine, vdd, stop, ("ck",), prop, step=STEP,
                           sources=kick_sources(kicks, centres))
    edges = rising_edges(wave["time"], wave["ck"], vdd / 2)
    edges = edges[edges >= SETTLE]
    _, period, alternation = edge_line(edges[edges < centres[0] - KICK_HALF_WIDTH])
    phases, shifts = phase_shifts(edges, centres, alternation)
    return sensitivities(kicks, phases, shifts), period


def rising_phase(phases, voltages, share=0.25):
    """Phase at which a node rises through `share` of its swing."""
    phases = np.asarray(phases, float)
    voltages = np.asarray(voltages, float)
    level = voltages.min() + share * (voltages.max() - voltages.min())
    following = np.roll(voltages, -1)
    index = np.nonzero((voltages < level) & (following >= level))[0]
    if index.size != 1:
        raise MeasureError(f"the node rises through {share:.0%} of its swing {index.size} times a cycle")
    index = index[0]
    step = (np.roll(phases, -1)[index] - phases[index]) % 1.0
    return (phases[index] + step * (level - voltages[index]) / (following[index] - voltages[index])) % 1.0


def check_sign(sensitivity, phases, voltages):
    """A charge that raises a node early in its rise must advance the phase."""
    early = rising_phase(phases, voltages)
    value = float(periodic_interp(sensitivity.phases, sensitivity.values, early))
    if not value > 0:
        raise MeasureError(f"charge early in the rise of the node at phase {early:.3f} gives {value:.3g} rad/C")
    return early, value


def gamma_rms(sensitivity, swing_charge, points=1000):
    """Rms of the normalised impulse sensitivity, s(x) times the swing charge."""
    grid = np.arange(points) / points
    values = periodic_interp(sensitivity.phases, sensitivity.values, grid)
    return float(swing_charge * np.sqrt(np.mean(values ** 2)))
