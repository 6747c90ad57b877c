import math

import numpy as np
import pytest

from gista.measure import MeasureError
from gista.noise import loop

RATE = loop.REF_HZ


def test_white_sequence_integrates_to_its_share_of_the_band():
    samples = 1e-12 * np.random.default_rng(3).standard_normal(65536)
    whole = loop.integrated_jitter(samples, low=RATE * 4 / 65536, high=RATE / 2)
    half = loop.integrated_jitter(samples, low=RATE / 4, high=RATE / 2)
    assert whole == pytest.approx(1e-12, rel=0.02)
    assert half == pytest.approx(1e-12 / math.sqrt(2), rel=0.03)


def test_tone_counts_only_inside_the_band():
    count = 65536
    index = np.arange(count)
    tone = 2e-12 * np.sin(2 * math.pi * 1000 * index / count)
    frequency = 1000 * RATE / count
    assert loop.integrated_jitter(tone, low=frequency / 2, high=frequency * 2) == pytest.approx(2e-12 / math.sqrt(2), rel=0.01)
    assert loop.integrated_jitter(tone, low=frequency * 2, high=RATE / 2) < 0.01e-12


def test_short_record_fails():
    with pytest.raises(MeasureError):
        loop.integrated_jitter(np.zeros(1000))


def test_transfer_of_a_known_filter_and_its_direction():
    count = 4096
    bins = np.array([10, 40, 200])
    drive = loop.stimulus(count, bins, 1e-12, count, 0, seed=2)
    spectrum = np.fft.rfft(drive)
    gain = 1.0 / (1.0 + 1j * np.arange(len(spectrum)) / 40.0)
    response = np.fft.irfft(spectrum * gain, count)
    measured = loop.transfer(response, drive, bins)
    assert np.abs(measured) == pytest.approx(np.abs(gain[bins]), rel=1e-9)
    assert np.angle(measured[1]) == pytest.approx(-math.pi / 4, abs=1e-9)
    assert np.abs(loop.transfer(drive, response, bins))[2] == pytest.approx(1 / abs(gain[200]), rel=1e-9)


def test_transfer_needs_drive_at_every_tone():
    with pytest.raises(MeasureError):
        loop.transfer(np.ones(64), np.zeros(64), np.array([3]))


def second_order(frequencies, natural, damping):
    s = 2j * math.pi * np.asarray(frequencies)
    wn = 2 * math.pi * natural
    return (2 * damping * wn * s + wn ** 2) / (s ** 2 + 2 * damping * wn * s + wn ** 2)


def test_bandwidth_and_peaking_of_a_known_loop():
    frequencies = np.geomspace(0.1e6, 100e6, 400)
    exact = second_order(frequencies, 2e6, 0.7071)
    # closed form for the type-2 loop: w3dB = wn sqrt(1 + 2z^2 + sqrt((1 + 2z^2)^2 + 1))
    z = 0.7071
    expected = 2e6 * math.sqrt(1 + 2 * z * z + math.sqrt((1 + 2 * z * z) ** 2 + 1))
    bandwidth, peaking = loop.bandwidth_and_peaking(frequencies, exact)
    assert bandwidth == pytest.approx(expected, rel=0.005)
    assert peaking == pytest.approx(20 * math.log10(np.max(np.abs(exact))), abs=0.01)
    assert 1.5 < peaking < 2.5


def test_peaking_is_the_largest_gain_wherever_it_lies():
    frequencies = np.array([1e6, 2e6, 4e6, 8e6, 16e6])
    early = np.array([1.3, 1.1, 1.0, 0.5, 0.2])
    late = np.array([1.0, 1.1, 1.3, 0.5, 0.2])
    assert loop.bandwidth_and_peaking(frequencies, early)[1] == pytest.approx(20 * math.log10(1.3))
    assert loop.bandwidth_and_peaking(frequencies, late)[1] == pytest.approx(20 * math.log10(1.3))
    assert loop.bandwidth_and_peaking(frequencies, late)[0] > 4e6


def test_a_gain_that_never_falls_fails():
    with pytest.raises(MeasureError):
        loop.bandwidth_and_peaking([1e6, 2e6, 4e6], [1.0, 0.9, 0.8])
    with pytest.raises(MeasureError):
        loop.bandwidth_and_peaking([1e6, 4e6, 2e6], [1.0, 0.9, 0.1])


def test_tone_bins_are_distinct_and_inside_the_record():
    bins = loop.tone_bins()
    assert len(set(bins)) == loop.TONES and bins[0] >= 1 and bins[-1] < loop.RECORD_CYCLES // 2
    with pytest.raises(MeasureError):
        loop.tone_bins(record=256, count=40)


def rows_for(errors, start):
    """Log rows of a loop whose fbc edge k lies errors[k] after the grid; row k + 1 holds edge k's phase."""
    edges = np.arange(start - 2, start + len(errors) + 2)
    delay = 30e-12
    ref = loop.FIRST_EDGE_S + loop.REF_PERIOD_S * edges + delay
    fbc_error = np.zeros(len(edges))
    fbc_error[2:2 + len(errors)] = errors
    fbc = loop.FIRST_EDGE_S + loop.REF_PERIOD_S * edges + fbc_error
    phase = np.concatenate([[0.0], (fbc - ref)[:-1]])
    return {"cycle": edges.astype(float), "time_ps": ref * 1e12, "phase_ps": phase * 1e12,
            "fine_locked": np.ones(len(edges))}


def test_feedback_deviation_pairs_each_edge_with_the_next_row():
    errors = 1e-12 * np.sin(np.arange(64) / 3.0)
    rows = rows_for(errors, 100)
    measured = loop.feedback_deviation(rows, 100, 64)
    assert measured == pytest.approx(loop.detrend(errors), abs=1e-17)


def test_feedback_deviation_fails_on_a_missing_row():
    rows = rows_for(np.zeros(32), 50)
    keep = np.ones(len(rows["cycle"]), dtype=bool)
    keep[10] = False
    gapped = {name: values[keep] for name, values in rows.items()}
    with pytest.raises(MeasureError):
        loop.feedback_deviation(gapped, 50, 32)


def test_noise_plusargs_need_every_source():
    good = {"dco_jitter": 50e-15, "dco_flicker": 1e8, "fbc_jitter": 40e-15}
    assert loop.noise_plusargs(good) == ["+dco_jitter=5.000000e-14", "+dco_flicker=1.000000e+08",
                                         "+fbc_jitter=4.000000e-14"]
    with pytest.raises(MeasureError):
        loop.noise_plusargs({"dco_jitter": 50e-15, "dco_flicker": 1e8})
    with pytest.raises(MeasureError):
        loop.noise_plusargs({**good, "fbc_jitter": -1.0})
    with pytest.raises(MeasureError):
        loop.noise_plusargs({**good, "dco_flicker": float("nan")})


def test_density_of_white_samples_is_flat_at_its_level():
    samples = 1e-12 * np.random.default_rng(8).standard_normal(65536)
    frequency, density = loop.time_error_density(samples)
    assert np.mean(density) == pytest.approx(2 * 1e-24 / RATE, rel=0.03)
    assert frequency[0] > 0 and frequency[-1] == pytest.approx(RATE / 2)
    with pytest.raises(MeasureError):
        loop.time_error_density(np.zeros(100))


def test_a_record_must_hold_fine_lock_throughout():
    rows = rows_for(np.zeros(64), 100)
    loop.check_held(rows, 100, 64)
    rows["fine_locked"][30] = 0
    with pytest.raises(MeasureError):
        loop.check_held(rows, 100, 64)
    with pytest.raises(MeasureError):
        loop.check_held(rows, 100, 200)


def write_log(path, rows):
    names = list(rows)
    lines = [",".join(names)] + [",".join(f"{rows[name][k]:.6f}" for name in names) for k in range(len(rows["cycle"]))]
    path.write_text("\n".join(lines) + "\n")


def test_the_record_is_read_back_from_a_model_log(tmp_path, monkeypatch):
    monkeypatch.setattr(loop, "SETTLE_CYCLES", 8)
    monkeypatch.setattr(loop, "RECORD_CYCLES", 32)
    errors = 1e-12 * np.cos(np.arange(48) / 2.0)
    rows = rows_for(errors, 100)
    rows["fine_locked"][:5] = 0
    write_log(tmp_path / "noise.csv", rows)

    # rows start at edge 98, so edge 103 carries the first fine lock and the record starts 4 edges later
    start, measured = loop.held_record(loop.read_log(tmp_path / "noise.csv"))
    assert start == 107
    assert measured == pytest.approx(loop.detrend(errors[7:39]), abs=2e-17)
    assert measured != pytest.approx(loop.detrend(errors[5:37]), abs=2e-17)

    rows["fine_locked"][20] = 0
    write_log(tmp_path / "lost.csv", rows)
    with pytest.raises(MeasureError):
        loop.held_record(loop.read_log(tmp_path / "lost.csv"))
    (tmp_path / "garbled.csv").write_text("cycle,time_ps,phase_ps\n1,2,3\n")
    with pytest.raises(MeasureError):
        loop.read_log(tmp_path / "garbled.csv")
    with pytest.raises(MeasureError):
        loop.read_log(tmp_path / "missing.csv")
