import math

import numpy as np
import pytest

from gista import model, plant

BUILD = model.ROOT / "build" / "test_model_noise"
COUNT = 262144


@pytest.fixture(scope="module")
def binary():
    sources = [model.ROOT / "model" / name for name in ("gista_model_pkg.sv", "dco.sv")]
    return model.verilator(BUILD, "tb_dco_noise", [*sources, model.ROOT / "tests" / "model" / "tb_dco_noise.sv"],
                           "tb_dco_noise")


def periods(binary, tmp_path, jitter, flicker):
    parameters = tmp_path / "params.txt"
    plant.write(parameters, plant.parameters())
    edges = tmp_path / "edges.txt"
    model.run(binary, tmp_path, [f"+params={parameters}", f"+edges={edges}", f"+count={COUNT}",
                                 f"+dco_jitter={jitter:.6e}", f"+dco_flicker={flicker:.6e}"], "run.log")
    return np.diff(np.loadtxt(edges) * 1e-12)[16:]


def test_white_jitter_sets_the_period_spread(binary, tmp_path):
    values = periods(binary, tmp_path, 100e-15, 0.0)
    assert np.std(values) == pytest.approx(100e-15, rel=0.02)


def test_flicker_gives_frequency_noise_of_h_over_f(binary, tmp_path):
    h = 1e10
    values = periods(binary, tmp_path, 0.0, h)
    mean = np.mean(values)
    frequency = 1.0 / values - 1.0 / mean
    # single-sided psd of the frequency deviation, one sample a period, averaged over eight segments
    segments = frequency[: len(frequency) // 8 * 8].reshape(8, -1)
    window = np.hanning(segments.shape[1])
    spectra = np.abs(np.fft.rfft(segments * window, axis=1)) ** 2
    density = 2.0 * mean * np.mean(spectra, axis=0) / np.sum(window ** 2)
    offsets = np.fft.rfftfreq(segments.shape[1], mean)
    for offset in (5e6, 50e6, 500e6):
        band = (offsets > offset / 1.5) & (offsets < offset * 1.5)
        assert np.mean(density[band]) * offset == pytest.approx(h, rel=0.35)


def test_negative_noise_stops_the_model(binary, tmp_path):
    with pytest.raises(model.MeasureError):
        periods(binary, tmp_path, -1e-15, 0.0)
