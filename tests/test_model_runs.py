import pytest

from gista import model
from gista.measure import MeasureError


def write(path, text):
    path.write_text(text)
    return path


def test_read_csv_takes_named_columns(tmp_path):
    path = write(tmp_path / "log.csv", "time_ps,phase_ps,found\n100.0,-2.5,1\n4100.0,3.25,0\n")
    rows = model.read_csv(path, ["phase_ps", "found"])
    assert rows == [{"phase_ps": -2.5, "found": 1.0}, {"phase_ps": 3.25, "found": 0.0}]


@pytest.mark.parametrize("text", ["", "time_ps,found\n1,1\n", "time_ps,phase_ps,found\n1,x,1\n",
                                  "time_ps,phase_ps,found\n1,2\n"])
def test_read_csv_fails_on_a_bad_log(tmp_path, text):
    with pytest.raises(MeasureError):
        model.read_csv(write(tmp_path / "log.csv", text), ["time_ps", "phase_ps", "found"])


def test_read_csv_fails_on_a_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        model.read_csv(tmp_path / "absent.csv", ["time_ps"])


def test_error_is_the_largest_difference_as_a_share_of_the_step():
    transistors = [300e-12, 100e-12, 10e-12]
    assert model.error_pct([300e-12, 130e-12, 10e-12], transistors, 300e-12) == pytest.approx(10.0)
    assert model.error_pct([300e-12, 100e-12, -20e-12], transistors, 300e-12) == pytest.approx(10.0)
    assert model.error_pct([240e-12, 100e-12, 25e-12], transistors, 300e-12) == pytest.approx(20.0)
    assert model.error_pct(transistors, [240e-12, 100e-12, 25e-12], 300e-12) == pytest.approx(20.0)


@pytest.mark.parametrize("model_phases, step", [([1e-12], 300e-12), ([], 300e-12), ([1e-12, 2e-12], 0.0)])
def test_error_fails_on_unequal_runs_or_no_step(model_phases, step):
    with pytest.raises(MeasureError):
        model.error_pct(model_phases, [1e-12, 2e-12] if model_phases != [] else [], step)


def test_phase_at_takes_the_nearest_edge_and_needs_fbc():
    phases = [{"time_ps": 14052.0, "phase_ps": 300.0, "found": 1.0},
              {"time_ps": 18052.0, "phase_ps": 120.0, "found": 1.0},
              {"time_ps": 22052.0, "phase_ps": 0.0, "found": 0.0}]
    assert model.phase_at(phases, 18.0e-9) == pytest.approx(120e-12)
    assert model.phase_at(phases, 14.1e-9) == pytest.approx(300e-12)
    with pytest.raises(MeasureError):
        model.phase_at(phases, 22.0e-9)
    with pytest.raises(MeasureError):
        model.phase_at(phases, 30.0e-9)


def test_lock_summary_takes_the_worst_and_fails_on_a_start_that_never_locked():
    rows = [{"result": 0, "lock_s": 2.1e-6}, {"result": 0, "lock_s": 2.6e-6}, {"result": 0, "lock_s": 1.9e-6}]
    worst, failed = model.lock_summary(rows)
    assert worst == pytest.approx(2.6e-6) and failed == []
    worst, failed = model.lock_summary(list(reversed(rows)))
    assert worst == pytest.approx(2.6e-6)
    worst, failed = model.lock_summary(rows + [{"result": 3, "lock_s": -1.0}])
    assert worst is None and len(failed) == 1
    with pytest.raises(MeasureError):
        model.lock_summary([])


def test_boundaries_move_together_and_nothing_else():
    values = {f"window_bound{k}_s": (k - 2.5) * 200e-12 for k in range(6)}
    values["detector_offset_s"] = 0.3e-12
    moved = model.shifted_boundaries(values, 20e-12)
    assert all(moved[f"window_bound{k}_s"] == pytest.approx(values[f"window_bound{k}_s"] + 20e-12) for k in range(6))
    assert moved["detector_offset_s"] == values["detector_offset_s"]
    assert values["window_bound0_s"] == pytest.approx(-500e-12)


def test_table_frequency_interpolates_on_the_period():
    values = {"dco_hz_b07_f128": 5.0e9, "dco_hz_b07_f160": 1 / 196e-12, "dco_hz_b08_f128": 9.9e9}
    assert model.table_frequency(values, 7, 128) == pytest.approx(5.0e9)
    assert model.table_frequency(values, 7, 144) == pytest.approx(1 / 198e-12)
    assert model.table_frequency(values, 7, 152) == pytest.approx(1 / 197e-12)
    with pytest.raises(MeasureError):
        model.table_frequency(values, 7, 200)
    with pytest.raises(MeasureError):
        model.table_frequency(values, 9, 128)


def test_scaled_table_moves_one_band_only():
    values = {"dco_hz_b07_f128": 5.0e9, "dco_hz_b08_f128": 6.0e9, "dco_prop_unit": 2e-5}
    scaled = model.scaled_table(values, 7, 0.9994)
    assert scaled["dco_hz_b07_f128"] == pytest.approx(4.997e9)
    assert scaled["dco_hz_b08_f128"] == 6.0e9 and scaled["dco_prop_unit"] == 2e-5
    with pytest.raises(MeasureError):
        model.scaled_table(values, 7, 0.0)
