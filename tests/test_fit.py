import importlib.util
import math
import re
from pathlib import Path

import numpy as np
import pytest

from gista import fit, measure
from gista.measure import MeasureError

ROOT = Path(__file__).parent.parent


def load_script(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "scripts" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def some_parameters():
    values = {fit.table_name(band, fine): 2.0e9 + band * 1e8 + fine * 1e5 for band, fine in fit.model_codes()}
    values.update({f"dco_fine_weight{bit}": 2 ** bit / 255 for bit in range(8)}, dco_fine_bow=0.04,
                  dco_fine_anchor=128, dco_fine_anchor_offset=1e-3)
    values.update({f"dco_prop_weight{bit}": 1.25e-5 * 2 ** bit for bit in range(6)})
    values.update(dco_prop_unit=1.25e-5, dco_prop_band=15, dco_start_s=1.08e-10, presc_delay_s=2.36e-11,
                  mmd_delay_s=2.236e-10, fbc_delay_s=5.12e-11, detector_offset_s=7.3e-14,
                  refrx_delay_s=5.38e-11, resolution_s=9.3e-14, window_period_s=2e-10)
    values.update({f"window_bound{k}_s": (k - 2.5) * 200e-12 + 1e-13 * k for k in range(6)})
    return values


# parameter file

def test_parameter_file_round_trip(tmp_path):
    values = some_parameters()
    fit.write_parameters(tmp_path / "model.params", values)
    back = fit.read_parameters(tmp_path / "model.params", fit.model_names())
    assert set(back) == set(values)
    for name, value in values.items():
        assert back[name] == pytest.approx(value, rel=1e-11)
    assert isinstance(back["dco_prop_band"], int)
    assert len(fit.model_names()) == 32 * 2 + 17 + 16


def test_parameter_lines_are_name_and_value(tmp_path):
    fit.write_parameters(tmp_path / "p", {"dco_start_s": 1.08e-10, "dco_prop_band": 15})
    lines = (tmp_path / "p").read_text().splitlines()
    assert lines[0].startswith("#")
    assert lines[1:] == ["dco_start_s 1.08e-10", "dco_prop_band 15"]


def test_a_missing_parameter_fails(tmp_path):
    values = some_parameters()
    del values["window_bound3_s"]
    fit.write_parameters(tmp_path / "p", values)
    with pytest.raises(MeasureError, match="window_bound3_s"):
        fit.read_parameters(tmp_path / "p", fit.model_names())
    with pytest.raises(MeasureError):
        fit.read_parameters(tmp_path / "absent", [])


@pytest.mark.parametrize("line", [
    "dco_start_s 1e-10",
    "dco_start_s fast",
    "dco_start_s nan",
    "dco_start_s 1e-10 s",
    "dco_startup_s 1e-10",
    "dco_hz_b5_f000 2e9",
    "dco_prop_band 15.5",
    "dco_start_s=1e-10",
])
def test_a_repeated_or_garbled_line_fails(tmp_path, line):
    fit.write_parameters(tmp_path / "p", {"dco_start_s": 1e-10, "dco_hz_b05_f000": 2e9, "dco_prop_band": 15})
    with open(tmp_path / "p", "a") as stream:
        stream.write(line + "\n")
    with pytest.raises(MeasureError):
        fit.read_parameters(tmp_path / "p", ["dco_start_s"])


def test_writing_refuses_unknown_names_and_non_numbers(tmp_path):
    with pytest.raises(MeasureError):
        fit.write_parameters(tmp_path / "p", {"dco_speed": 1.0})
    with pytest.raises(MeasureError):
        fit.write_parameters(tmp_path / "p", {"dco_start_s": math.inf})
    with pytest.raises(MeasureError):
        fit.write_parameters(tmp_path / "p", {"dco_prop_band": 15.5})


def test_the_model_table_and_the_loop_set():
    codes = fit.model_codes()
    assert len(codes) == len(set(codes)) == 32 * 2
    assert (15, 128) not in codes and (0, 0) in codes and (31, 255) in codes
    names = fit.loop_names(21)
    assert fit.table_name(21, 0) in names and fit.table_name(21, 255) in names
    assert len([name for name in names if name.startswith("dco_hz")]) == 2
    assert "dco_fine_weight7" in names and "dco_prop_weight5" in names and "dco_fine_weight8" not in names
    assert "detector_offset_s" in names and "dco_start_s" in names and "window_period_s" in names


def test_the_model_bench_prints_the_end_bands_only():
    model = load_script("model")
    assert model.printed("dco_hz_b00_f000") and model.printed("dco_hz_b31_f255")
    assert not model.printed("dco_hz_b15_f000")
    assert not model.printed("dco_hz_b15_f255")
    assert model.printed("window_bound0_s") and model.printed("dco_prop_band") and model.printed("dco_fine_weight3")


def test_the_loop_prints_the_boundaries_in_ps():
    loop = load_script("loop")
    values = {f"window_bound{k}_s": (k - 2.5) * 200e-12 for k in range(6)}
    values["detector_offset_s"] = -0.12e-12
    lines = loop.model_figures(values)
    assert lines[0] == "model_bound0_ps = -500.000"
    assert lines[5] == "model_bound5_ps = 500.000"
    assert lines[6] == "model_detector_offset_ps = -0.120"


# edges

def clock(period, cycles, delay, step=4e-12, edge=25e-12):
    """A 0.7 V clock sampled every `step`, with smooth edges whose mid-level rises fall at delay + k period."""
    time = np.arange(0, cycles * period, step)
    phase = (time - delay) / period
    value = 0.35 + 0.35 * np.tanh(np.sin(2 * math.pi * phase) * period / (2 * math.pi * edge) * 2.2)
    return time, value


def test_refined_edges_are_closer_than_a_straight_line():
    time, value = clock(200e-12, 12, 37e-12)
    truth = 37e-12 + 200e-12 * np.arange(12)
    refined = fit.rises(time, value, 0.35)
    straight = measure.crossings(time, value, 0.35, "rise")
    assert refined.size == straight.size == 12
    assert np.max(np.abs(refined - truth)) < 5e-15
    assert np.max(np.abs(refined - truth)) < np.max(np.abs(straight - truth)) / 2
    falls = fit.edges(time, value, 0.35, "fall")
    assert falls == pytest.approx(truth[:falls.size] + 100e-12, abs=5e-15)


def test_a_delay_is_taken_from_the_latest_cause_before_it():
    causes = 20e-12 + 200e-12 * np.arange(20)
    effects = causes[1::2] + 23e-12
    assert fit.delays(causes, effects, 100e-12) == pytest.approx(23e-12, abs=1e-18)
    # an effect earlier than its cause would read as 177 ps after the one before, past the limit
    with pytest.raises(MeasureError):
        fit.delays(causes, causes[1::2] - 23e-12, 100e-12)
    with pytest.raises(MeasureError):
        fit.delays(causes[5:], causes[:3] + 1e-12, 100e-12)
    with pytest.raises(MeasureError):
        fit.delays([], effects, 100e-12)


def test_settled_frequency_skips_the_start_and_evens_out_alternate_periods():
    periods = [400e-12, 300e-12] + [199e-12, 201e-12] * 8
    rise_times = np.cumsum([0.0] + periods)
    assert fit.settled_frequency(rise_times, 2, 2) == pytest.approx(5e9, rel=1e-12)
    assert fit.settled_frequency(rise_times, 2, 12) == pytest.approx(5e9, rel=1e-12)
    assert fit.settled_frequency(rise_times, 0, 2) < 4e9
    with pytest.raises(MeasureError):
        fit.settled_frequency(rise_times, 2, 3)
    with pytest.raises(MeasureError):
        fit.settled_frequency(rise_times[:5], 2, 4)


def binary_bank(rest=5.0e9, unit=1.9e-5, lsb=5.4e-4, errors=None, bow=0.0):
    """Frequencies of a weight run's codes and of a prop run's, for a bank with binary weights and a
    bow, prop bit 2 off by `errors`."""
    fine = {}
    period_zero = 1 / (rest * (1 - 128 * lsb))
    for code in fit.FINE_WEIGHT_CODES:
        share = (code / 255 + bow * (code / 255) ** 2) / (1 + bow)
        fine[code] = 1 / (period_zero * (1 - 255 * lsb * share))
    prop = {}
    for code in set(fit.PROP_WEIGHT_CODES):
        steps = sum(((code >> bit & 1) - (fit.PROP_REST >> bit & 1)) * 2 ** bit for bit in range(6))
        extra = (errors or 0.0) * ((code >> 2 & 1) - (fit.PROP_REST >> 2 & 1))
        prop[code] = fine[128] * (1 + unit * steps + extra)
    return [fine[128]] + [fine[code] for code in fit.FINE_WEIGHT_CODES], [prop[code] for code in fit.PROP_WEIGHT_CODES]


def test_bit_weights_of_a_binary_bank():
    found, prop = binary_bank()
    codes = fit.weight_codes(128)
    weights = fit.prop_weights([prop])
    assert codes[0] == (128, fit.PROP_REST) and len(codes) == 1 + 10
    bottom, top, values = fit.dco_weights(codes, found, weights)
    assert [values[f"dco_fine_weight{bit}"] for bit in range(8)] == pytest.approx([2 ** bit / 255 for bit in range(8)])
    assert [values[f"dco_prop_weight{bit}"] for bit in range(6)] == pytest.approx([1.9e-5 * 2 ** bit for bit in range(6)],
                                                                                  rel=1e-9)
    assert values["dco_prop_unit"] == pytest.approx(1.9e-5, rel=1e-9)
    assert values["dco_fine_bow"] == pytest.approx(0.0, abs=1e-12)
    assert values["dco_fine_anchor"] == 128 and values["dco_fine_anchor_offset"] == pytest.approx(0.0, abs=1e-12)
    assert bottom == found[1] and top == found[-1]

    # a bank bowed so that its single bits add up to 3 % short gives the bow back and binary weights
    bowed, _ = binary_bank(bow=0.043)
    _, _, values = fit.dco_weights(codes, bowed, weights)
    assert values["dco_fine_bow"] == pytest.approx(0.043, rel=1e-6)
    assert [values[f"dco_fine_weight{bit}"] for bit in range(8)] == pytest.approx([2 ** bit / 255 for bit in range(8)],
                                                                                  rel=1e-6)
    assert values["dco_fine_anchor_offset"] == pytest.approx(0.0, abs=1e-9)

    # a first code 2e-3 of the span off the bits and the bow is carried as the anchor's offset
    shifted = list(bowed)
    share = (128 / 255 + 0.043 * (128 / 255) ** 2) / 1.043 + 2e-3
    low, high = 1 / shifted[1], 1 / shifted[-1]
    shifted[0] = 1 / (low - share * (low - high))
    _, _, values = fit.dco_weights(codes, shifted, weights)
    assert values["dco_fine_anchor_offset"] == pytest.approx(2e-3, rel=1e-6)
    bent, _ = binary_bank(bow=-0.03)
    _, _, values = fit.dco_weights(codes, bent, weights)
    assert values["dco_fine_bow"] == pytest.approx(-0.03, rel=1e-6)

    # bit 2 of the prop bank 4 ppm strong shows in its own weight alone
    _, skewed = binary_bank(errors=4e-6)
    skewed_weights = fit.prop_weights([skewed])
    assert skewed_weights[2] == pytest.approx(4 * 1.9e-5 + 4e-6, rel=1e-9)
    assert skewed_weights[1] == pytest.approx(2 * 1.9e-5, rel=1e-9)


def test_prop_weights_take_each_bit_against_the_rests_beside_it():
    assert list(fit.PROP_WEIGHT_CODES[::2]) == [fit.PROP_REST] * 7
    assert list(fit.PROP_WEIGHT_CODES[1::2]) == [33, 34, 36, 40, 48, 0]

    # a ring slowing by 2e-5 a code, as at ss, leaves every weight as it is
    _, prop = binary_bank()
    drifting = [value * (1 - 2e-5 * index) for index, value in enumerate(prop)]
    assert fit.prop_weights([drifting]) == pytest.approx([1.9e-5 * 2 ** bit for bit in range(6)], rel=1e-6)

    # one rest code read 10 ppm fast moves only the two bits beside it, each by half
    bumped = list(prop)
    bumped[4] *= 1 + 1e-5
    weights = fit.prop_weights([bumped])
    assert weights[1] == pytest.approx(2 * 1.9e-5 - 0.5e-5, rel=1e-3)
    assert weights[2] == pytest.approx(4 * 1.9e-5 - 0.5e-5, rel=1e-3)
    assert weights[0] == pytest.approx(1.9e-5, rel=1e-6) and weights[5] == pytest.approx(32 * 1.9e-5, rel=1e-6)
    with pytest.raises(MeasureError, match="13 prop codes"):
        fit.prop_weights([prop[:12]])


def test_prop_weights_are_the_mean_of_the_runs():
    # bit 0 held by the time grid in one run (no step) and twice as strong in the other
    _, prop = binary_bank()
    held = list(prop)
    held[1] = (held[0] + held[2]) / 2
    strong = list(prop)
    strong[1] = prop[1] * (1 + 1.9e-5)
    weights = fit.prop_weights([held, strong])
    assert weights[0] == pytest.approx(1.9e-5, rel=1e-3)
    assert weights[3] == pytest.approx(8 * 1.9e-5, rel=1e-6)
    assert fit.prop_weights([strong, held]) == pytest.approx(weights, rel=1e-12)
    with pytest.raises(MeasureError, match="prop bit"):
        fit.prop_weights([held])
    with pytest.raises(MeasureError, match="no prop runs"):
        fit.prop_weights([])


def test_a_bank_that_falls_or_a_short_list_fails():
    _, falling_prop = binary_bank(unit=-1.9e-5)
    with pytest.raises(MeasureError, match="prop bit"):
        fit.prop_weights([falling_prop])
    codes = fit.weight_codes(128)
    falling, prop = binary_bank(lsb=-5.4e-4)
    weights = fit.prop_weights([prop])
    with pytest.raises(MeasureError, match="fine bank"):
        fit.dco_weights(codes, falling, weights)
    with pytest.raises(MeasureError):
        fit.dco_weights(codes, [1e9] * 3, weights)
    found, _ = binary_bank()
    with pytest.raises(MeasureError, match="prop weights"):
        fit.dco_weights(codes, found, weights[:5])


def test_segments_are_planned_from_their_guesses():
    segments = [(128, 32, 2), (128, 4, 12), (0, 32, 2)]
    times, stop = fit.plan_segments(segments, [5e9, 5e9, 4.8e9], allowance=0.2e-9)
    assert times[0] == fit.EN_AT
    assert times[1] - times[0] == pytest.approx(0.2e-9 + 4 / (fit.SLACK * 5e9))
    assert times[2] - times[1] == pytest.approx((2 + 12 + fit.CHANGE_MARGIN) / (fit.SLACK * 5e9))
    assert stop - times[2] == pytest.approx((2 + 2 + fit.CHANGE_MARGIN) / (fit.SLACK * 4.8e9))
    settled, _ = fit.plan_segments(segments, [5e9, 5e9, 4.8e9], allowance=0.2e-9, settle=10e-9)
    assert settled[1] - settled[0] == pytest.approx(times[1] - times[0] + 10e-9)


def ring(changes, stop, start_delay, step=2e-12):
    """en rising at EN_AT and a clock whose rises start `start_delay` later, its period set by
    each (time, period) of `changes`."""
    time = np.arange(0, stop, step)
    en = np.interp(time, [0, fit.EN_AT, fit.EN_AT + fit.EN_EDGE, stop], [0, 0, 0.7, 0.7])
    rise_times, at, index = [], fit.EN_AT + fit.EN_EDGE / 2 + start_delay, 0
    while at < stop:
        rise_times.append(at)
        while index + 1 < len(changes) and changes[index + 1][0] <= at:
            index += 1
        at += changes[index][1]
    # straight edges 10 ps long around each rise and fall, so that the crossings are exact
    ck = np.interp(time, *edges_of(rise_times, stop))
    return time, ck, en


def edges_of(rise_times, stop):
    points_t, points_v = [0.0], [0.0]
    for first, second in zip(rise_times, rise_times[1:]):
        middle = (first + second) / 2
        points_t += [first - 5e-12, first + 5e-12, middle - 5e-12, middle + 5e-12]
        points_v += [0.0, 0.7, 0.7, 0.0]
    return points_t + [stop], points_v + [0.0]


def test_segment_frequencies_of_a_known_ring():
    times = [fit.EN_AT, 2.0e-9, 4.0e-9]
    segments = [(0, 16, 2), (255, 16, 4), (128, 16, 2)]
    time, ck, en = ring([(0, 250e-12), (2.0e-9, 200e-12), (4.0e-9, 225e-12)], 5.5e-9, 120e-12)
    found, rough, start, _ = fit.segment_frequencies(time, ck, en, 0.7, times, 5.5e-9, segments)
    assert start == pytest.approx(120e-12, abs=0.2e-12)
    assert found[0] == pytest.approx(4e9, rel=1e-6)
    assert found[1] == pytest.approx(5e9, rel=1e-6)
    assert found[2] == pytest.approx(1 / 225e-12, rel=1e-6)

    # a window too short for its rises reads None with a rough frequency
    short = [(0, 16, 2), (255, 16, 12)]
    found, rough, _, _ = fit.segment_frequencies(time, ck, en, 0.7, [fit.EN_AT, 2.0e-9], 3.0e-9, short)
    assert found[1] is None and rough[1] == pytest.approx(5e9, rel=1e-3)


def smooth_ring(periods, step, stop, start_delay=120e-12, edge=30e-12, en_at=fit.EN_AT):
    """en rising at `en_at` and a clock with smooth edges whose period is each (time, period) of
    `periods` from that time on, its mid-level rises at whole cycles of its phase."""
    time = np.arange(0, stop, step)
    en = np.interp(time, [0, en_at, en_at + fit.EN_EDGE, stop], [0, 0, 0.7, 0.7])
    first = en_at + fit.EN_EDGE / 2 + start_delay
    bounds = [first] + [at for at, _ in periods[1:]] + [stop]
    phase = np.zeros_like(time)
    cycles = 0.0
    for (lower, upper), (_, period) in zip(zip(bounds, bounds[1:]), periods):
        inside = (time >= lower) & (time < upper)
        phase[inside] = cycles + (time[inside] - lower) / period
        cycles += (upper - lower) / period
    phase[time < first] = 0.0
    ck = 0.35 + 0.35 * np.tanh(np.sin(2 * math.pi * phase) * 200e-12 / (2 * math.pi * edge) * 2.2)
    ck[time < first] = 0.0
    return time, ck, en


def test_a_settled_run_reads_both_periods_and_the_step_to_1_ppm():
    segments = [(128, 32, fit.HOLD_PERIODS), (128, 33, fit.HOLD_PERIODS)]
    first, second = 200.0e-12, 200.0e-12 / (1 + 19e-6)
    times, stop = fit.plan_segments(segments, [5e9, 5e9], settle=fit.SETTLE)
    # the code change reaches the ring one edge time after the plan sets it
    time, ck, en = smooth_ring([(0, first), (times[1] + fit.CODE_EDGE, second)], fit.LOOP_STEP, stop)
    found, _, start, _ = fit.segment_frequencies(time, ck, en, 0.7, times, stop, segments, fit.SETTLE)
    assert start == pytest.approx(120e-12, abs=fit.LOOP_STEP)
    assert 1 / found[0] == pytest.approx(first, rel=1e-6)
    assert 1 / found[1] == pytest.approx(second, rel=1e-6)
    assert found[1] / found[0] - 1 == pytest.approx(19e-6, abs=1e-6)

    # the first segment is timed only after the settling time: a ring 1e-3 slow before it reads the same
    early = fit.EN_AT + fit.SETTLE / 2
    time, ck, en = smooth_ring([(0, first * 1.001), (early, first), (times[1] + fit.CODE_EDGE, second)],
                               fit.LOOP_STEP, stop)
    found, _, _, _ = fit.segment_frequencies(time, ck, en, 0.7, times, stop, segments, fit.SETTLE)
    assert 1 / found[0] == pytest.approx(first, rel=1e-6)


def test_a_run_too_short_for_its_periods_fails(tmp_path, monkeypatch):
    segments = [(128, 32, fit.HOLD_PERIODS), (0, 32, fit.HOLD_PERIODS)]
    _, planned = fit.plan_segments(segments, [5e9, 5e9], settle=fit.SETTLE, en_at=fit.ENABLED_AT)

    # the ring stops 10.5 ns after its start, before the second code has its periods
    def wave(path, names, stop=None):
        time, ck, en = smooth_ring([(0, 200e-12)], fit.LOOP_STEP, stop, en_at=fit.ENABLED_AT)
        ck[time > fit.ENABLED_AT + 10.5e-9] = 0.0
        return {"time": time, "ck": ck, "en": en}

    runs = []
    monkeypatch.setattr(fit.sim, "run_ngspice", lambda deck, folder: runs.append(deck) or "")
    monkeypatch.setattr(fit.sim, "read_wrdata", wave)
    with pytest.raises(MeasureError, match="did not fit"):
        fit.settled_run(tmp_path / "w", "h.spice", "n.spice", 0.7, 20, [(128, 32), (0, 32)], [5e9, 5e9])
    assert len(runs) == fit.ATTEMPTS
    assert f"tran {fit.LOOP_STEP:.4e}" in runs[0]
    assert planned > fit.ENABLED_AT + fit.SETTLE + 80 * 200e-12

    # the same ring that runs on to the end of its plan gives both codes
    def running(path, names, stop=None):
        time, ck, en = smooth_ring([(0, 200e-12)], fit.LOOP_STEP, stop, en_at=fit.ENABLED_AT)
        return {"time": time, "ck": ck, "en": en}

    monkeypatch.setattr(fit.sim, "read_wrdata", running)
    found, drift, _ = fit.settled_run(tmp_path / "v", "h.spice", "n.spice", 0.7, 20, [(128, 32), (0, 32)], [5e9, 5e9])
    assert found == pytest.approx([5e9, 5e9], rel=1e-6)
    assert drift == pytest.approx(0.0, abs=0.01e-6 / 1e-9)


def test_a_drifting_ring_is_taken_back_to_the_first_code():
    # two codes 100 ppm apart on a ring that slows 1.3 ppm a nanosecond; the repeat of the first
    # code measures the drift, and the second code reads 100 ppm above the first at the first's time
    centres = [20e-9, 30e-9, 40e-9]
    drift = -1.3e-6 / 1e-9
    found = [5e9 * (1 + drift * (centre - 20e-9)) * factor for centre, factor in zip(centres, (1, 1 + 100e-6, 1))]
    corrected, measured = fit.drift_corrected(found, centres)
    assert measured == pytest.approx(drift, rel=1e-6)
    assert corrected[1] / corrected[0] - 1 == pytest.approx(100e-6, abs=1e-9)
    # read without the correction, the step would be 13 ppm short
    assert found[1] / found[0] - 1 == pytest.approx(100e-6 - 13e-6, abs=0.1e-6)
    with pytest.raises(MeasureError):
        fit.drift_corrected(found[:2], centres[:2])


def test_a_settled_run_starts_as_the_loop_writes_its_codes():
    deck = fit.dco_deck("h.spice", "n.spice", 22, [(fit.ENABLED_AT, 124, 32), (20e-9, 0, 40)], fit.LOOP_STEP, 30e-9,
                        0.7, written=True)
    lines = {line.split()[0]: line for line in deck.splitlines() if line[:1] in "vA"}
    written = f"{fit.WRITTEN_AT:.6e}"
    # band 15 (01111) becomes 22 (10110) at the write, fine 128 becomes 124, prop holds 32, every bit
    # through the loop's bridges
    assert lines["vband0"].startswith("vband0 band0_source 0 pwl(0 0.7 " + written)
    assert lines["vband4"].startswith("vband4 band4_source 0 pwl(0 0 " + written)
    assert lines["vband1"] == "vband1 band1_source 0 pwl(0 0.7)"
    assert lines["vfine7"].startswith("vfine7 fine7_source 0 pwl(0 0.7 " + written)
    assert lines["vfine2"].startswith("vfine2 fine2_source 0 pwl(0 0 " + written)
    assert lines["vprop5"] == "vprop5 prop5_source 0 pwl(0 0.7)"
    assert lines["vprop3"].startswith("vprop3 prop3_source 0 pwl(0 0 2.000000e-08 0")
    assert lines["ven"] == f"ven en 0 pwl(0 0 {fit.ENABLED_AT:.6e} 0 {fit.ENABLED_AT + fit.EN_EDGE:.6e} {{vdd}})"
    outputs = re.search(r"\] \[([^]]*)\] bridge_out$", lines["Acodes_out"]).group(1).split()
    assert outputs[0] == "band0" and outputs[-1] == "prop5" and len(outputs) == 19
    assert all(model in deck for model in fit.BRIDGES)
    assert fit.WRITTEN_AT < fit.ENABLED_AT
    plain = fit.dco_deck("h.spice", "n.spice", 22, [(fit.EN_AT, 124, 32)], fit.LOOP_STEP, 3e-9, 0.7)
    assert "vband1 band1 0 pwl(0 0.7)" in plain and "vband0 band0 0 pwl(0 0)" in plain and "bridge" not in plain


def test_the_period_guess_is_straight_in_the_period():
    assert fit.period_guess(4e9, 5e9, 0) == pytest.approx(4e9)
    assert fit.period_guess(4e9, 5e9, 255) == pytest.approx(5e9)
    assert 1 / fit.period_guess(4e9, 5e9, 51) == pytest.approx(250e-12 - 50e-12 * 51 / 255)


# divider path

def divider_wave(presc=23e-12, mmd=224e-12, opening=17e-12, buffer=34e-12, receiver=54e-12, mc_high=False):
    """Divider edges on a 1 ps grid: ck at 5 GHz, q rising `presc` after every other ck rise, fb
    rising `mmd` after the q rise before it, tap 6 `opening` after the next-but-two ck fall and fbc
    `buffer` after tap 6, and ref `receiver` after the crossing of refp and refn."""
    stop = 4.7e-9
    time = np.arange(0, stop, 1e-12)
    ck_rises = 20e-12 + 200e-12 * np.arange(24)

    def pulses(starts, width):
        value = np.zeros_like(time)
        for start in starts:
            value += np.interp(time, [start - 2e-12, start + 2e-12, start + width - 2e-12, start + width + 2e-12],
                               [0, 0.7, 0.7, 0], left=0, right=0)
        return value

    q_rises = ck_rises[::2] + presc
    fb_rise = q_rises[9] + mmd
    fall = ck_rises[ck_rises > fb_rise][2] + 100e-12
    tap = fall + opening
    crossing = 4.3e-9
    refp = 0.35 + 0.075 * np.tanh((time - crossing) / 5e-12)
    return {
        "time": time,
        "ck": pulses(ck_rises, 100e-12),
        "q": pulses(q_rises, 200e-12),
        "mc": np.full_like(time, 0.7 if mc_high else 0.0),
        "fb": pulses([fb_rise], 2e-9),
        "tap6": pulses([tap], 2e-9),
        "fbc": pulses([tap + buffer], 2e-9),
        "ref": pulses([crossing + receiver], 2e-9),
        "refp": refp,
        "refn": 0.7 - refp,
    }


def test_path_delays_of_known_edges():
    found = fit.path_delays(divider_wave(), 0.7, 3.0e-9)
    assert found["presc_delay_s"] == pytest.approx(23e-12, abs=0.05e-12)
    assert found["mmd_delay_s"] == pytest.approx(224e-12, abs=0.05e-12)
    assert found["fbc_delay_s"] == pytest.approx(51e-12, abs=0.05e-12)
    assert found["refrx_delay_s"] == pytest.approx(54e-12, abs=0.05e-12)


def test_a_slow_fbc_buffer_still_counts_from_the_fall_that_opened_tap_6():
    found = fit.path_delays(divider_wave(buffer=95e-12), 0.7, 3.0e-9)
    assert found["fbc_delay_s"] == pytest.approx(112e-12, abs=0.05e-12)


def test_a_divider_that_swallows_fails():
    with pytest.raises(MeasureError, match="divide by 2"):
        fit.path_delays(divider_wave(mc_high=True), 0.7, 3.0e-9)


def test_a_divider_without_its_edges_fails():
    wave = divider_wave()
    wave["fbc"] = np.zeros_like(wave["time"])
    with pytest.raises(MeasureError):
        fit.path_delays(wave, 0.7, 3.0e-9)


# window and detector

def capture_wave(offset, skew, levels):
    """A capture run's waveforms: fb at FB_AT, ref rising `offset` after it at the source and
    `skew` after fbc at the pins, and s0..s5 and bb at `levels` when read."""
    stop = fit.FB_AT + offset + fit.HOLD
    time = np.arange(0, stop, 1e-12)
    ref_at = fit.FB_AT + offset + 60e-12

    def step(at):
        return np.interp(time, [at - 5e-12, at + 5e-12], [0.0, 0.7])

    wave = {"time": time, "fb": step(fit.FB_AT + 2e-12), "fbc": step(ref_at - skew), "ref": step(ref_at)}
    wave["fbc"] = np.maximum(wave["fbc"], np.interp(time, [0, 2e-12, 4e-12], [0, 0.7, 0]))
    for net, level in zip(("s0", "s1", "s2", "s3", "s4", "s5", "bb"), levels):
        wave[net] = np.full_like(time, level)
    return wave


def test_a_capture_reads_its_skew_and_levels():
    levels = [0.7, 0.7, 0.2, 0.0, 0.0, 0.0, 0.0]
    skew, read = fit.capture_reading(capture_wave(0.55e-9, -100.3e-12, levels), 0.7, 0.55e-9)
    assert skew == pytest.approx(-100.3e-12, abs=0.01e-12)
    assert read == pytest.approx(levels)
    skew, _ = fit.capture_reading(capture_wave(0.75e-9, 99.7e-12, levels), 0.7, 0.75e-9)
    assert skew == pytest.approx(99.7e-12, abs=0.01e-12)


def test_a_capture_without_fbc_fails():
    wave = capture_wave(0.55e-9, -100e-12, [0.0] * 7)
    wave["fbc"] = np.zeros_like(wave["time"])
    with pytest.raises(MeasureError):
        fit.capture_reading(wave, 0.7, 0.55e-9)


def test_the_reading_must_be_a_run_of_high_bits():
    fit.thermometer([0.7, 0.7, 0.3, 0.0, 0.0, 0.0, 0.7], 0.7, 2)
    fit.thermometer([0.7, 0.7, 0.7, 0.0, 0.0, 0.0, 0.3], 0.7, 2.5)
    with pytest.raises(MeasureError):
        fit.thermometer([0.7, 0.7, 0.0, 0.0, 0.0, 0.0, 0.3], 0.7, 2.5)
    with pytest.raises(MeasureError):
        fit.thermometer([0.7, 0.0, 0.3, 0.0, 0.0, 0.0, 0.0], 0.7, 2)
    with pytest.raises(MeasureError):
        fit.thermometer([0.7, 0.7, 0.3, 0.7, 0.0, 0.0, 0.0], 0.7, 2)


def sigmoid(crossing, width=0.1e-12, high=0.7):
    calls = []

    def level(offset):
        calls.append(offset)
        return high / (1 + math.exp(min(-(offset - crossing) / width, 500)))

    return level, calls


@pytest.mark.parametrize("guess", [-101.3e-12, -99.2e-12, -104e-12, -95e-12])
def test_a_search_brackets_a_smooth_crossing(guess):
    level, calls = sigmoid(-100.23e-12)
    low, high, samples, slope = fit.crossing_search(level, guess, 1e-12, 0.1e-12, 0.7)
    assert low <= -100.23e-12 <= high
    assert high - low <= 0.1e-12
    assert len(calls) <= 9
    assert slope == pytest.approx(1 / 0.1e-12, rel=0.5)


def test_a_search_brackets_a_hard_decision():
    calls = []

    def level(offset):
        calls.append(offset)
        return 0.7 if offset > 0.37e-12 else 0.0

    low, high, _, _ = fit.crossing_search(level, 0.0, 1e-12, 0.1e-12, 0.7)
    assert low <= 0.37e-12 < high and high - low <= 0.1e-12
    assert len(calls) <= 7


def test_a_search_fails_on_a_falling_level_or_no_crossing():
    level, _ = sigmoid(0.0)
    with pytest.raises(MeasureError):
        fit.crossing_search(lambda offset: 0.7 - level(offset), -0.5e-12, 1e-12, 0.1e-12, 0.7)
    with pytest.raises(MeasureError):
        fit.crossing_search(lambda offset: 0.0, 0.0, 1e-12, 0.1e-12, 0.7)
