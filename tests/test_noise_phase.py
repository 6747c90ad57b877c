import math

import numpy as np
import pytest

from gista.noise import phase

CARRIER = 5e9


def white_fm(h0, start=1e3, stop=1e9, per_decade=10):
    offset = np.logspace(math.log10(start), math.log10(stop), int(round(per_decade * math.log10(stop / start))) + 1)
    return offset, phase.white_fm_level(offset, h0)


def test_white_fm_integrates_to_its_closed_form():
    # 1 ps of period jitter at 5 GHz gives h0 = 2 (1e-12)² (5e9)³ = 2.5e5 rad² Hz
    h0 = phase.white_fm_from_period_jitter(1e-12, CARRIER)
    assert h0 == pytest.approx(2.5e5)
    offset, level = white_fm(h0)

    # sqrt(2.5e5 (1e-4 - 1e-8)) / (2 pi 5e9) by hand
    expected = 1.59147e-10
    assert phase.white_fm_jitter(h0, 1e4, 1e8, CARRIER) == pytest.approx(expected, rel=1e-4)
    assert phase.rms_jitter(offset, phase.to_dbc(level), 1e4, 1e8, CARRIER) == pytest.approx(expected, rel=0.01)
    assert phase.rms_jitter(offset, level, 1e4, 1e8, CARRIER, unit="linear") == pytest.approx(expected, rel=0.01)


def test_limits_between_samples_stay_exact():
    offset, level = white_fm(3.0e4, per_decade=3)
    low, high = 2.7e4, 6.1e7
    assert phase.rms_jitter(offset, level, low, high, CARRIER, unit="linear") == pytest.approx(
        phase.white_fm_jitter(3.0e4, low, high, CARRIER), rel=1e-9)


def test_the_lower_limit_sets_white_fm_jitter():
    offset, level = white_fm(2.5e5)
    from_10k = phase.rms_jitter(offset, level, 1e4, 1e8, CARRIER, unit="linear")
    from_100k = phase.rms_jitter(offset, level, 1e5, 1e8, CARRIER, unit="linear")
    assert from_100k / from_10k == pytest.approx(math.sqrt((1e-5 - 1e-8) / (1e-4 - 1e-8)), rel=0.01)
    assert from_100k / from_10k == pytest.approx(0.3162, abs=0.002)


def test_period_jitter_of_white_fm_from_its_phase_spectrum():
    # phase variance over one period: the integral of 2 S_phi (1 - cos 2 pi f T) with S_phi = h0 / f²
    h0 = 4.0e5
    period = 1 / CARRIER
    frequency = np.linspace(0, 2000 * CARRIER, 4_000_001)
    argument = 2 * np.pi * frequency * period
    kernel = np.where(frequency > 0, (1 - np.cos(argument)) / np.where(frequency > 0, frequency, 1) ** 2,
                      2 * np.pi ** 2 * period ** 2)
    variance = 2 * h0 * (np.trapezoid(kernel, frequency) + 1 / frequency[-1])
    sigma = math.sqrt(variance) / (2 * math.pi * CARRIER)
    assert phase.white_fm_from_period_jitter(sigma, CARRIER) == pytest.approx(h0, rel=0.01)


def test_white_phase_floor():
    offset = np.logspace(3, 9, 61)
    level = np.full(offset.shape, 1e-14)
    expected = math.sqrt(2 * 1e-14 * (1e8 - 1e4)) / (2 * math.pi * CARRIER)
    assert phase.white_phase_jitter(1e-14, 1e4, 1e8, CARRIER) == pytest.approx(expected, rel=1e-12)
    assert phase.rms_jitter(offset, phase.to_dbc(level), 1e4, 1e8, CARRIER) == pytest.approx(expected, rel=1e-9)
    assert phase.to_dbc(1e-14) == pytest.approx(-140.0)


def test_timing_noise_per_sample_as_a_floor():
    # 100 fs drawn afresh at 250 MHz, referred to 5 GHz, is all found again up to 125 MHz
    level = phase.white_phase_level(100e-15, 250e6, CARRIER)
    assert level == pytest.approx((2 * math.pi * CARRIER * 100e-15) ** 2 / 250e6)
    assert phase.white_phase_jitter(level, 0, 125e6, CARRIER) == pytest.approx(100e-15, rel=1e-12)


def test_figure_of_merit():
    assert phase.fom_db(1e-12, 10e-3) == pytest.approx(-230.0)
    assert phase.fom_db(5e-12, 32e-3) == pytest.approx(-210.969, abs=1e-3)
    assert phase.fom_db(2e-12, 10e-3) == pytest.approx(-230.0 + 20 * math.log10(2))
    with pytest.raises(phase.PhaseNoiseError):
        phase.fom_db(0.0, 10e-3)


def test_bad_spectra_fail():
    offset, level = white_fm(2.5e5)
    with pytest.raises(phase.PhaseNoiseError):
        phase.rms_jitter(offset, level, 1e2, 1e8, CARRIER, unit="linear")
    with pytest.raises(phase.PhaseNoiseError):
        phase.rms_jitter(offset, level, 1e4, 1e10, CARRIER, unit="linear")
    with pytest.raises(phase.PhaseNoiseError):
        phase.rms_jitter(offset[::-1], level[::-1], 1e4, 1e8, CARRIER, unit="linear")
    broken = level.copy()
    broken[20] = np.nan
    with pytest.raises(phase.PhaseNoiseError):
        phase.rms_jitter(offset, broken, 1e4, 1e8, CARRIER, unit="linear")
    broken[20] = 0.0
    with pytest.raises(phase.PhaseNoiseError):
        phase.rms_jitter(offset, broken, 1e4, 1e8, CARRIER, unit="linear")
    with pytest.raises(phase.PhaseNoiseError):
        phase.rms_jitter(offset, level, 1e4, 1e8, CARRIER, unit="dB")
    with pytest.raises(phase.PhaseNoiseError):
        phase.rms_jitter(offset[:1], level[:1], 1e4, 1e8, CARRIER, unit="linear")
