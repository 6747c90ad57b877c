import importlib.util
import json
import math
from pathlib import Path

import numpy as np
import pytest

from gista.measure import MeasureError
from gista.noise import budget, dco, loop

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "plot_noise.py"


def levels():
    white = dict.fromkeys(dco.SOURCES, 0.0)
    flicker = dict.fromkeys(dco.SOURCES, 0.0)
    white["ring_thermal"] = 2e2
    flicker["ring_flicker"] = 2e6
    white["vring_thermal"] = 2e0
    flicker["vring_flicker"] = 2e8
    return budget.OpenLoop(5e9, white, flicker, 100e-15, 200e-15)


def test_open_loop_levels_of_each_source():
    table = levels().table([1e6, 1e7])
    assert table["ring_thermal"] == pytest.approx([1e-10, 1e-12], rel=1e-12)
    assert table["ring_flicker"] == pytest.approx([1e-12, 1e-15], rel=1e-12)
    assert table["vring_thermal"] == pytest.approx([1e-12, 1e-14], rel=1e-12)
    assert table["vring_flicker"] == pytest.approx([1e-10, 1e-13], rel=1e-12)
    detector = (2 * math.pi * 5e9 * 100e-15) ** 2 / loop.REF_HZ
    assert table["detector"] == pytest.approx([detector, detector], rel=1e-12)
    assert table["reference"] == pytest.approx([4 * detector, 4 * detector], rel=1e-12)


def test_levels_read_back_as_written(tmp_path):
    path = tmp_path / "open_loop.json"
    budget.write_open_loop(path, levels())
    assert budget.read_open_loop(path) == levels()


@pytest.mark.parametrize("change", [
    lambda data: data["white"].pop("vring_thermal"),
    lambda data: data.pop("ref_jitter_s"),
    lambda data: data.update(detector_jitter_s=-1e-15),
    lambda data: data["flicker"].update(ring_flicker="high"),
    lambda data: data.update(f0_hz=0.0),
])
def test_missing_or_garbled_levels_fail(tmp_path, change):
    path = tmp_path / "open_loop.json"
    budget.write_open_loop(path, levels())
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))
    with pytest.raises(MeasureError):
        budget.read_open_loop(path)
    path.write_text('{"f0_hz": 5e9, "white": ')
    with pytest.raises(MeasureError):
        budget.read_open_loop(path)
    with pytest.raises(MeasureError):
        budget.read_open_loop(tmp_path / "missing.json")


def test_phase_noise_table_holds_each_source_and_the_closed_loop(tmp_path):
    spec = importlib.util.spec_from_file_location("plot_noise", SCRIPT)
    plot = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(plot)

    path = tmp_path / "phase_noise.csv"
    density = np.array([4e-24, 1e-24, 0.0])
    budget.write_phase_noise(path, levels(), [1e5, 1e6, 1e7], density, offsets=[1e6, 1e7])
    open_loop, closed = plot.read_tables(path)
    assert open_loop["offset_hz"] == pytest.approx([1e6, 1e7])
    assert open_loop["ring_thermal"] == pytest.approx([-100.0, -120.0], abs=0.01)
    total = sum(levels().table([1e6]).values())[0]
    assert open_loop["open_loop_total"][0] == pytest.approx(10 * math.log10(total), abs=0.01)
    # the closed loop is L = (2 pi f0)^2 S_x / 2, and a bin with no power is left out
    assert closed["offset_hz"] == pytest.approx([1e5, 1e6])
    expected = [10 * math.log10((2 * math.pi * 5e9) ** 2 * value / 2) for value in density[:2]]
    assert closed["closed_loop_model"] == pytest.approx(expected, abs=0.01)
