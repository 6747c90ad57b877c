"""Noise currents into a1 and vring at the ring's bias points over one cycle, from .noise.

The ASAP7 model cards set no noise parameters of their own, so BSIM-CMG's defaults (NOIA 6.25e39
and the rest) set both the thermal and the flicker noise, and every figure made from these
spectra is an estimate on default coefficients.
"""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from gista import sim, tuning
from gista.measure import MeasureError

OUTPUTS = ("a1", "vring")
LOWEST_HZ = 1e3
DECADES = 8
PER_DECADE = 10

# every bank switch passes its capacitor fully at 1 GHz
ADMITTANCE_HZ = 1e9


@dataclass
class BiasNoise:
    """Single-sided noise current spectra split as white + flicker / f at each bias phase."""
    phases: np.ndarray
    white: dict
    flicker: dict
    capacitance: np.ndarray


def frequencies():
    """The .noise grid (Hz)."""
    return LOWEST_HZ * 10.0 ** (np.arange(DECADES * PER_DECADE + 1) / PER_DECADE)


def noise_deck(header, netlist, band, fine, vdd, bias, prop=tuning.PROP_REST):
    """The DCO with its ring held at each bias point in turn, for the noise current into a1 and vring.

    With every ring node held, nothing behind the ck and ckb buffers reaches a1 or vring, so the
    clock fanout is left out. Its latches would need gmin and source stepping at every operating
    point, about 8 s each at ss.
    """
    points = len(bias["a1"])
    lines = [
        "dco ring held at its bias points for .noise",
        f'.include "{header}"',
        f'.include "{netlist}"',
        "vdd vdd 0 {vdd}",
        "ven en 0 {vdd}",
        *tuning.dco_codes(band, fine, vdd, prop),
        f"xdco en {tuning.dco_ports()} ck ckb vdd 0 dco",
        "cw_ck ck 0 {cwire*wire_scale*cscale}",
        "cw_ckb ckb 0 {cwire*wire_scale*cscale}",
        *[f"vforce_{node} xdco.{node} 0 dc {bias[node][0]:.6f}" + (" ac 1" if node == "a1" else "")
          for node in bias],
        *[f"hsense_{output} sense_{output} 0 vforce_{output} 1" for output in OUTPUTS],
        # KLU breaks .noise
        ".options sparse",
        ".control",
    ]
    grid = f"dec {PER_DECADE} {LOWEST_HZ:g} {LOWEST_HZ * 10 ** DECADES:g}"
    for point in range(points):
        lines += [f"alter vforce_{node} dc = {bias[node][point]:.6f}" for node in bias]
        lines += [f"ac lin 1 {ADMITTANCE_HZ:g} {ADMITTANCE_HZ:g}",
                  f"wrdata admittance_{point:02d}.txt i(vforce_a1)",
                  "destroy all"]
        for output in OUTPUTS:
            lines += [f"noise v(sense_{output}) vforce_a1 {grid}",
                      "setplot previous",
                      f"wrdata noise_{output}_{point:02d}.txt onoise_spectrum",
                      "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_spectrum(path):
    """Single-sided noise current spectrum (A²/Hz) from a wrdata file of onoise_spectrum (A/√Hz through 1 ohm)."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise sim.SimulationError(f"cannot read the noise spectrum {path}: {error}") from None
    expected = frequencies()
    if data.shape != (expected.size, 2):
        raise sim.SimulationError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, not {expected.size} of 2")
    if not np.allclose(data[:, 0], expected, rtol=1e-6, atol=0):
        raise sim.SimulationError(f"{path}: the frequencies are not the .noise grid")
    if not np.all(np.isfinite(data[:, 1])) or not np.all(data[:, 1] > 0):
        raise sim.SimulationError(f"{path}: the noise density is not finite and positive everywhere")
    return data[:, 1] ** 2


def read_capacitance(path):
    """Capacitance (F) at a1 from the current of its forcing source at ADMITTANCE_HZ."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise sim.SimulationError(f"cannot read the admittance {path}: {error}") from None
    if data.shape != (1, 3) or not math.isclose(data[0, 0], ADMITTANCE_HZ, rel_tol=1e-6):
        raise sim.SimulationError(f"{path}: not one complex current at {ADMITTANCE_HZ:g} Hz")
    # the source's current flows into its positive node, against the current into the ring
    capacitance = -data[0, 2] / (2 * math.pi * ADMITTANCE_HZ)
    if not capacitance > 0:
        raise sim.SimulationError(f"{path}: a1 does not load its source as a capacitance")
    return capacitance


def split(frequency, density, top):
    """White level (A²/Hz) and flicker coefficient K (A²) of density ≈ white + K / f, up to `top` Hz.

    The fit weighs every point by its own level, so each decade counts alike, and neither part
    may go negative.
    """
    frequency = np.asarray(frequency, float)
    density = np.asarray(density, float)
    used = frequency <= top
    if np.count_nonzero(used) < 4:
        raise MeasureError(f"fewer than four noise points up to {top:.3g} Hz")
    basis = np.column_stack([np.ones(np.count_nonzero(used)), 1 / frequency[used]]) / density[used, None]
    target = np.ones(np.count_nonzero(used))
    (white, flicker), *_ = np.linalg.lstsq(basis, target, rcond=None)
    if white < 0:
        white, flicker = 0.0, float(np.linalg.lstsq(basis[:, 1:], target, rcond=None)[0][0])
    elif flicker < 0:
        white, flicker = float(np.linalg.lstsq(basis[:, :1], target, rcond=None)[0][0]), 0.0
    return float(white), float(flicker)


def bias_noise(folder, header, netlist, band, fine, vdd, steady, top, prop=tuning.PROP_REST):
    """Noise of a1 and vring and the capacitance at a1 at each of the steady run's bias phases.

    `top` (Hz) is the highest frequency of the white and flicker fit.
    """
    folder = Path(folder)
    for stale in [*folder.glob("noise_*.txt"), *folder.glob("admittance_*.txt")]:
        stale.unlink()
    log = sim.run_ngspice(noise_deck(header, netlist, band, fine, vdd, steady.bias, prop), folder)
    if "Using KLU" in log:
        raise sim.SimulationError(f"{folder}: .noise ran on KLU")
    points = steady.phases.size
    white = {output: np.zeros(points) for output in OUTPUTS}
    flicker = {output: np.zeros(points) for output in OUTPUTS}
    capacitance = np.zeros(points)
    for point in range(points):
        capacitance[point] = read_capacitance(folder / f"admittance_{point:02d}.txt")
        for output in OUTPUTS:
            density = read_spectrum(folder / f"noise_{output}_{point:02d}.txt")
            white[output][point], flicker[output][point] = split(frequencies(), density, top)
    return BiasNoise(steady.phases, white, flicker, capacitance)


def swing_charge(voltages, capacitances):
    """Charge (C) that takes a node once from its low to its high level over a sampled cycle."""
    voltages = np.asarray(voltages, float)
    capacitances = np.asarray(capacitances, float)
    steps = np.abs(np.roll(voltages, -1) - voltages)
    return float(0.5 * np.sum(0.5 * (capacitances + np.roll(capacitances, -1)) * steps))
