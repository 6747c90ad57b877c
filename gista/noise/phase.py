"""Phase-noise arithmetic: integrated jitter, the usual closed forms and the jitter-power figure of merit.

L(f) is the single-sided phase noise at offset f from the carrier, in dBc/Hz or as a linear ratio
per hertz. The phase spectrum is S_phi(f) = 2 L(f) rad²/Hz, so the rms jitter over a band is
sigma = sqrt(2 ∫ L df) / (2 pi f0).

A white-FM oscillator has L(f) = h0 / (2 f²), where h0 = S_phi(f) f² (rad² Hz). Its period
jitter is sigma_c² = h0 / (2 f0³), so L(f) = f0³ sigma_c² / f².
"""

import math

import numpy as np


class PhaseNoiseError(ValueError):
    pass


def to_linear(level_dbc):
    return 10.0 ** (np.asarray(level_dbc, float) / 10.0)


def to_dbc(level):
    level = np.asarray(level, float)
    if np.any(level <= 0):
        raise PhaseNoiseError("a phase-noise level must be above zero to be given in dBc/Hz")
    return 10.0 * np.log10(level)


def _segment(f0, f1, y0, y1):
    """∫ y df from f0 to f1 for the power law through (f0, y0) and (f1, y1)."""
    ratio = f1 / f0
    slope = math.log(y1 / y0) / math.log(ratio)
    if abs(slope + 1.0) < 1e-9:
        return y0 * f0 * math.log(ratio)
    return y0 * f0 * (ratio ** (slope + 1.0) - 1.0) / (slope + 1.0)


def integrate_loglog(frequency, density, low, high):
    """∫ density df from `low` to `high`, the density a power law between samples.

    The frequencies must rise and the density be above zero; the band must lie inside the
    samples, because nothing is extrapolated.
    """
    frequency = np.asarray(frequency, float)
    density = np.asarray(density, float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise PhaseNoiseError("frequency and density must be equal arrays of two samples or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise PhaseNoiseError("frequency or density holds a value that is not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise PhaseNoiseError("frequencies must be above zero and rise")
    if np.any(density <= 0):
        raise PhaseNoiseError("the density must be above zero to be interpolated in log-log")
    if not low < high:
        raise PhaseNoiseError(f"the band {low:g} to {high:g} Hz is empty")
    if low < frequency[0] * (1 - 1e-12) or high > frequency[-1] * (1 + 1e-12):
        raise PhaseNoiseError(f"the band {low:g} to {high:g} Hz leaves the samples, {frequency[0]:g} to {frequency[-1]:g} Hz")

    low = max(low, frequency[0])
    high = min(high, frequency[-1])
    log_f = np.log(frequency)
    log_y = np.log(density)

    def at(point):
        return math.exp(np.interp(math.log(point), log_f, log_y))

    inner = (frequency > low) & (frequency < high)
    points = np.concatenate(([low], frequency[inner], [high]))
    values = np.concatenate(([at(low)], density[inner], [at(high)]))
    return sum(_segment(points[i], points[i + 1], values[i], values[i + 1]) for i in range(points.size - 1))


def rms_jitter(offset, level, low, high, carrier, unit="dBc"):
    """Rms jitter (s) of a carrier at `carrier` Hz from L(f) between `low` and `high` Hz.

    `unit` is "dBc" for dBc/Hz or "linear" for a ratio per hertz.
    """
    if unit == "dBc":
        level = to_linear(level)
    elif unit != "linear":
        raise PhaseNoiseError(f"unknown unit {unit!r}")
    if carrier <= 0:
        raise PhaseNoiseError("the carrier frequency must be above zero")
    return math.sqrt(2.0 * integrate_loglog(offset, level, low, high)) / (2.0 * math.pi * carrier)


def white_fm_level(offset, h0):
    """L(f) = h0 / (2 f²) of a white-FM oscillator, as a linear ratio per hertz."""
    return h0 / (2.0 * np.asarray(offset, float) ** 2)


def white_fm_jitter(h0, low, high, carrier):
    """Rms jitter (s) of a white-FM oscillator between `low` and `high` Hz."""
    if not 0 < low < high:
        raise PhaseNoiseError(f"the band {low:g} to {high:g} Hz is not a band")
    return math.sqrt(h0 * (1.0 / low - 1.0 / high)) / (2.0 * math.pi * carrier)


def white_fm_from_period_jitter(sigma_period, carrier):
    """h0 of a white-FM oscillator whose period jitter is `sigma_period` seconds rms."""
    return 2.0 * sigma_period ** 2 * carrier ** 3


def white_phase_level(sigma, rate, carrier):
    """Flat L (ratio per hertz, up to rate/2) of timing noise `sigma` seconds rms, drawn afresh `rate` times a second.

    Integrated to rate/2 it gives `sigma` back, because S_phi = 2 L holds the whole variance
    (2 pi carrier sigma)² in that band.
    """
    if rate <= 0:
        raise PhaseNoiseError("the sample rate must be above zero")
    return (2.0 * math.pi * carrier * sigma) ** 2 / rate


def white_phase_jitter(level, low, high, carrier):
    """Rms jitter (s) of a flat L (ratio per hertz) between `low` and `high` Hz."""
    if not 0 <= low < high:
        raise PhaseNoiseError(f"the band {low:g} to {high:g} Hz is not a band")
    return math.sqrt(2.0 * level * (high - low)) / (2.0 * math.pi * carrier)


def fom_db(sigma, power):
    """Jitter-power figure of merit, 10 log10((sigma / 1 s)² (power / 1 mW)), with power in watts."""
    if sigma <= 0 or power <= 0:
        raise PhaseNoiseError("jitter and power must be above zero")
    return 10.0 * math.log10(sigma ** 2 * power / 1e-3)
