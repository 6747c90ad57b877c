"""Phase noise of the DCO at the loop's tracking point, by source, from kicks and .noise.

For white current noise S_w(x) on a node whose sensitivity is s(x) rad/C, the single-sided phase
noise is S_phi(f) = mean[s² S_w] / (2 pi f)², and for flicker noise K(x) / f it is
S_phi(f) = (mean[s sqrt(K)])² / f / (2 pi f)². L(f) is S_phi(f) / 2. Every figure is an estimate,
because the devices carry BSIM-CMG's default noise coefficients (see gista.noise.sources).
"""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from gista import tuning
from gista.measure import MeasureError
from gista.noise import isf, sources

TARGET_HZ = 5.0e9
FINE = tuning.FINE_MID
PROP = tuning.PROP_REST

# kicks of 1.5 % of a1's swing charge
KICK_SHARE = 0.015

# a1..a3 and b1..b3 are taken as six equal nodes by symmetry, so a1's noise counts six times.
# This is an approximation, because a1 also carries the fine bank and a3 and b3 carry no bank.
RING_NODES = 6

SOURCES = ("ring_thermal", "ring_flicker", "vring_thermal", "vring_flicker")
GRID_POINTS = 1000
FREQUENCY = np.logspace(3, 9, 61)


@dataclass
class DcoNoise:
    """Phase noise by source, as S_phi(f) = white / f² + flicker / f³ (single-sided, rad²/Hz), and L(f)."""
    f0: float
    band: int
    fine: int
    prop: int
    white: dict
    flicker: dict
    dco_jitter: float
    dco_flicker: float
    kick_charge: float
    swing_charge: float
    sign: tuple
    gamma_rms: float
    sensitivity: dict
    noise: sources.BiasNoise
    frequency: np.ndarray
    levels: dict

    def ssb(self, source, frequency):
        """L(f) of one source, or of all with source "total", in 1/Hz."""
        names = SOURCES if source == "total" else (source,)
        frequency = np.asarray(frequency, float)
        return sum(single_sideband(self.white[name], self.flicker[name], frequency) for name in names)


def _grid(points=GRID_POINTS):
    return np.arange(points) / points


def white_coefficient(sensitivity, bias_phases, white, points=GRID_POINTS):
    """a (rad²) of S_phi(f) = a / f² for white noise `white` (A²/Hz) at the bias phases."""
    grid = _grid(points)
    values = isf.periodic_interp(sensitivity.phases, sensitivity.values, grid)
    level = isf.periodic_interp(bias_phases, white, grid)
    return float(np.mean(values ** 2 * level) / (2 * math.pi) ** 2)


def flicker_coefficient(sensitivity, bias_phases, flicker, points=GRID_POINTS):
    """h (Hz²) of S_phi(f) = h / f³ for flicker noise K / f (K in A²) at the bias phases."""
    grid = _grid(points)
    values = isf.periodic_interp(sensitivity.phases, sensitivity.values, grid)
    coefficient = isf.periodic_interp(bias_phases, flicker, grid)
    return float(np.mean(values * np.sqrt(coefficient)) ** 2 / (2 * math.pi) ** 2)


def single_sideband(white, flicker, frequency):
    """L(f) (1/Hz) from the white and flicker coefficients of S_phi."""
    frequency = np.asarray(frequency, float)
    return (white / frequency ** 2 + flicker / frequency ** 3) / 2


def jitter_from_white(level, frequency, f0):
    """Period jitter (s rms a period) of white FM noise whose L is `level` (1/Hz) at `frequency`."""
    return math.sqrt(frequency ** 2 * level / f0 ** 3)


def white_from_jitter(jitter, frequency, f0):
    """L (1/Hz) at `frequency` of white FM noise with period jitter `jitter` (s rms)."""
    return jitter ** 2 * f0 ** 3 / frequency ** 2


def combine(sensitivity, noise):
    """White and flicker coefficients of S_phi for each source.

    The ring's pmos devices lie between vring and their nodes, so their noise is in both currents
    and is added here as if the two parts were independent.
    """
    white = {
        "ring_thermal": RING_NODES * white_coefficient(sensitivity["a1"], noise.phases, noise.white["a1"]),
        "ring_flicker": 0.0,
        "vring_thermal": white_coefficient(sensitivity["vring"], noise.phases, noise.white["vring"]),
        "vring_flicker": 0.0,
    }
    flicker = {
        "ring_thermal": 0.0,
        "ring_flicker": RING_NODES * flicker_coefficient(sensitivity["a1"], noise.phases, noise.flicker["a1"]),
        "vring_thermal": 0.0,
        "vring_flicker": flicker_coefficient(sensitivity["vring"], noise.phases, noise.flicker["vring"]),
    }
    return white, flicker


def estimate(folder, header, netlist, vdd):
    """The DCO's phase noise at the band `tuning.search_band` finds for 5.0 GHz, fine 128 and prop at rest.

    The kicks are sized from the capacitance that the .noise deck reads at a1, so .noise runs
    between the kick-free steady run and the kick run.
    """
    folder = Path(folder)
    band, _, _ = tuning.search_band(folder, header, netlist, vdd, TARGET_HZ)
    steady = isf.steady_run(folder / "steady", header, netlist, band, FINE, vdd, PROP)

    # white and flicker are split up to the carrier, above which the noise at a1 is no longer white
    noise = sources.bias_noise(folder / "noise", header, netlist, band, FINE, vdd, steady, 1 / steady.period, PROP)
    swing = sources.swing_charge(steady.bias["a1"], noise.capacitance)
    charge = KICK_SHARE * swing

    sensitivity, period = isf.kick_run(folder / "kicks", header, netlist, band, FINE, vdd, steady, charge, PROP)
    sign = isf.check_sign(sensitivity["a1"], steady.phases, steady.bias["a1"])
    white, flicker = combine(sensitivity, noise)

    f0 = 1 / period
    total_white = sum(white.values())
    if not total_white > 0:
        raise MeasureError("the DCO shows no white phase noise")
    return DcoNoise(
        f0=f0, band=band, fine=FINE, prop=PROP, white=white, flicker=flicker,
        dco_jitter=jitter_from_white(single_sideband(total_white, 0.0, 1e6), 1e6, f0),
        dco_flicker=sum(flicker.values()),
        kick_charge=charge, swing_charge=swing, sign=sign,
        gamma_rms=isf.gamma_rms(sensitivity["a1"], swing), sensitivity=sensitivity, noise=noise,
        frequency=FREQUENCY,
        levels={name: single_sideband(white[name], flicker[name], FREQUENCY) for name in SOURCES})
