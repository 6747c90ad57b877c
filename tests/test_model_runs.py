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


def weighted(fine_weights=None, prop_unit=2e-5, bow=0.0, anchor=100, offset=0.0):
    values = {"dco_hz_b07_f000": 1 / 210e-12, "dco_hz_b07_f255": 1 / 185e-12,
              "dco_hz_b08_f000": 1 / 199e-12, "dco_hz_b08_f255": 1 / 174e-12, "dco_prop_band": 7}
    weights = fine_weights or [2 ** bit / 255 for bit in range(8)]
    values.update({f"dco_fine_weight{bit}": weight for bit, weight in enumerate(weights)}, dco_fine_bow=bow,
                  dco_fine_anchor=anchor, dco_fine_anchor_offset=offset)
    values.update({f"dco_prop_weight{bit}": prop_unit * 2 ** bit for bit in range(6)})
    return values


def test_the_dco_frequency_follows_the_bits_weights():
    values = weighted()
    assert model.dco_frequency(values, 7, 0) == pytest.approx(1 / 210e-12)
    assert model.dco_frequency(values, 7, 255) == pytest.approx(1 / 185e-12)
    assert model.dco_frequency(values, 7, 51) == pytest.approx(1 / (210e-12 - 25e-12 * 51 / 255))

    # bit 7 with twice its binary weight takes 256 of 383 parts of the span
    heavy = weighted([2 ** bit / 255 for bit in range(7)] + [256 / 255])
    assert model.dco_frequency(heavy, 7, 128) == pytest.approx(1 / (210e-12 - 25e-12 * 256 / 383))
    assert model.dco_frequency(heavy, 7, 127) == pytest.approx(1 / (210e-12 - 25e-12 * 127 / 383))

    # a bow takes (x + b x^2) / (1 + b) of the span at x = 128/255
    bowed = weighted(bow=0.04)
    x = 128 / 255
    assert model.dco_frequency(bowed, 7, 128) == pytest.approx(1 / (210e-12 - 25e-12 * (x + 0.04 * x * x) / 1.04))
    assert model.dco_frequency(bowed, 7, 255) == pytest.approx(1 / 185e-12)

    # the anchor's tent adds its offset at the anchor, half of it halfway to either end, none at the ends
    anchored = weighted(anchor=100, offset=0.002)
    assert model.dco_frequency(anchored, 7, 100) == pytest.approx(1 / (210e-12 - 25e-12 * (100 / 255 + 0.002)))
    assert model.dco_frequency(anchored, 7, 50) == pytest.approx(1 / (210e-12 - 25e-12 * (50 / 255 + 0.001)))
    assert model.dco_frequency(anchored, 7, 255) == pytest.approx(1 / 185e-12)
    assert model.dco_frequency(anchored, 7, 0) == pytest.approx(1 / 210e-12)


def test_the_prop_bits_step_about_the_rest_code_and_scale_with_the_span():
    values = weighted()
    rest = model.dco_frequency(values, 7, 128)
    assert model.dco_frequency(values, 7, 128, 40) / rest - 1 == pytest.approx(8 * 2e-5)
    assert model.dco_frequency(values, 7, 128, 0) / rest - 1 == pytest.approx(-32 * 2e-5)
    # band 8's span is 210/185 against 199/174 of the weight band
    scale = (199 / 174 - 1) / (210 / 185 - 1)
    rest = model.dco_frequency(values, 8, 128)
    assert model.dco_frequency(values, 8, 128, 36) / rest - 1 == pytest.approx(4 * 2e-5 * scale)


def test_a_dco_frequency_without_its_parameters_or_codes_fails():
    values = weighted()
    with pytest.raises(MeasureError):
        model.dco_frequency(values, 9, 128)
    with pytest.raises(MeasureError):
        model.dco_frequency(values, 7, 256)
    with pytest.raises(MeasureError):
        model.dco_frequency(values, 7, 128, 64)
    del values["dco_prop_weight3"]
    with pytest.raises(MeasureError):
        model.dco_frequency(values, 7, 128)
