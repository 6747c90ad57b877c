import math

import numpy as np
import pytest

from gista import measure


def square(period, duty, cycles, points=400, delay=0.0):
    time = np.linspace(0, cycles * period, cycles * points + 1)
    phase = ((time - delay) / period) % 1.0
    return time, np.where(phase < duty, 0.7, 0.0)


def test_crossings_of_a_sine():
    time = np.linspace(0, 0.9e-9, 9001)
    value = np.sin(2 * math.pi * 2e9 * time)
    rises = measure.crossings(time, value, 0.0, "rise")
    falls = measure.crossings(time, value, 0.0, "fall")
    assert rises == pytest.approx([0.5e-9], abs=1e-13)
    assert falls == pytest.approx([0.25e-9, 0.75e-9], abs=1e-13)


def test_crossings_reject_bad_input():
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 1], [0, 1, 2], 0.5)
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 1], [0, 1], 0.5, "both")


def test_duty_tells_high_from_low():
    time, value = square(200e-12, 0.3, 20, delay=10e-12)
    assert measure.duty_pct(time, value, 0.35) == pytest.approx(30.0, abs=0.2)
    assert measure.duty_pct(time, 0.7 - value, 0.35) == pytest.approx(70.0, abs=0.2)


def test_duty_needs_edges():
    time = np.linspace(0, 1e-9, 100)
    with pytest.raises(measure.MeasureError):
        measure.duty_pct(time, np.zeros_like(time), 0.35)


def test_frequency_of_5ghz_edges():
    edges = np.arange(41) * 200e-12 + 3e-12
    assert measure.frequency(edges) == pytest.approx(5e9, rel=1e-9)
    with pytest.raises(measure.MeasureError):
        measure.frequency([1e-9])


@pytest.mark.parametrize("delta", [0.2e-12, 2e-12])
def test_spur_of_known_modulation(delta):
    period, f_ref = 200e-12, 250e6
    index = np.arange(16 * 20 + 1)
    edges = index * period + delta * np.sin(2 * math.pi * f_ref * index * period + 0.4)
    beta = 2 * math.pi * delta / period
    assert measure.spur_dbc(edges, f_ref) == pytest.approx(20 * math.log10(beta / 2), abs=0.1)


def test_spur_ignores_other_tones_and_needs_whole_periods():
    period, f_ref = 200e-12, 250e6
    index = np.arange(16 * 20 + 1)
    edges = index * period + 2e-12 * np.sin(2 * math.pi * 2 * f_ref * index * period)
    assert measure.spur_dbc(edges, f_ref) < -70
    with pytest.raises(measure.MeasureError):
        measure.spur_dbc(edges[:-10], f_ref)


def test_power_of_a_constant_current():
    time = np.linspace(0, 10e-9, 101)
    current = np.full_like(time, 10e-3)
    assert measure.power_mw(time, current, 0.7, 1e-9, 9e-9) == pytest.approx(7.0, rel=1e-6)
    with pytest.raises(measure.MeasureError):
        measure.power_mw(time, -current, 0.7, 1e-9, 9e-9)
    with pytest.raises(measure.MeasureError):
        measure.power_mw(time, current, 0.7, 1e-9, 11e-9)


def test_read_columns(tmp_path):
    path = tmp_path / "wave.txt"
    time = np.linspace(0, 1e-9, 11)
    np.savetxt(path, np.column_stack([time, time * 2, time, time * 3]))
    columns = measure.read_columns(path, ["a", "b"])
    assert columns["b"] == pytest.approx(time * 3)
    with pytest.raises(measure.MeasureError):
        measure.read_columns(path, ["a"])
    with pytest.raises(measure.MeasureError):
        measure.read_columns(tmp_path / "missing.txt", ["a"])
    path.write_text("0 1 2\nx y z\n")
    with pytest.raises(measure.MeasureError):
        measure.read_columns(path, ["a"])


def test_read_columns_of_one_time_scale_with_names(tmp_path):
    path = tmp_path / "wave.txt"
    time = np.linspace(0, 1e-9, 11)
    lines = ["time v(a) v(b)"] + [f"{t:.6e} {2 * t:.6e} {3 * t:.6e}" for t in time]
    path.write_text("\n".join(lines) + "\n")
    columns = measure.read_columns(path, ["a", "b"])
    assert columns["a"] == pytest.approx(2 * time)
    assert columns["b"] == pytest.approx(3 * time)
    path.write_text("\n".join(["time v(a)"] + lines[1:]) + "\n")
    with pytest.raises(measure.MeasureError):
        measure.read_columns(path, ["a", "b"])


HEADER = "edge,time_ps,reading,bb,gear,fine_locked,integral,band,fine,prop,n\n"


def write_log(path, gears, shifts=(), locked_from=None):
    lines = [HEADER]
    for edge, gear in enumerate(gears):
        n = 19 if edge in shifts else 20
        locked = int(locked_from is not None and edge >= locked_from)
        lines.append(f"{edge},{4000 * edge},3,0,{gear},{locked},131072,15,128,16,{n}\n")
    path.write_text("".join(lines))


def test_loop_figures(tmp_path):
    path = tmp_path / "ctrl_log.csv"
    gears = [1, 1, 1, 2, 1, 2, 2, 2] + [2] * 32
    write_log(path, gears, shifts=(0, 4), locked_from=9)
    rows = measure.read_controller_log(path)
    figures = measure.loop_figures(rows, 40, 20)
    assert figures == {"locked": 1, "fine_gear_cycle": 5, "accel_cycles": 2}


def test_loop_figures_of_a_run_that_drops_out(tmp_path):
    path = tmp_path / "ctrl_log.csv"
    write_log(path, [2] * 39 + [1], locked_from=4)
    figures = measure.loop_figures(measure.read_controller_log(path), 40, 20)
    assert figures["locked"] == 0 and figures["fine_gear_cycle"] == 40
    with pytest.raises(measure.MeasureError):
        measure.loop_figures(measure.read_controller_log(path), 41, 20)


def test_controller_log_must_be_whole(tmp_path):
    path = tmp_path / "ctrl_log.csv"
    path.write_text(HEADER.replace(",n\n", "\n") + "0,0,3,0,2,1,0,15,128,16\n")
    with pytest.raises(measure.MeasureError):
        measure.read_controller_log(path)
    path.write_text(HEADER + "0,0,3,0,two,1,0,15,128,16,20\n")
    with pytest.raises(measure.MeasureError):
        measure.read_controller_log(path)
    path.write_text(HEADER + "0,0,3,0,2,1,0,15,128,16,20\n2,8000,3,0,2,1,0,15,128,16,20\n")
    with pytest.raises(measure.MeasureError):
        measure.read_controller_log(path)
    with pytest.raises(measure.MeasureError):
        measure.read_controller_log(tmp_path / "none.csv")


def ladder(overlaps):
    """Bands of 100 MHz fine span whose overlap with the next band is given, in percent."""
    settings, low = {}, 3e9
    for band, overlap in enumerate(overlaps + [None]):
        settings[band, 0], settings[band, 1] = low, low + 100e6
        if overlap is not None:
            low = low + 100e6 - overlap * 1e6
    return settings


def test_band_range_picks_the_least_overlap_wherever_it_lies():
    assert measure.band_range(ladder([40, 20, 35])) == pytest.approx((3e9, 3e9 + 3 * 100e6 - 95e6 + 100e6, 20))
    assert measure.band_range(ladder([20, 40, 35]))[2] == pytest.approx(20)
    assert measure.band_range(ladder([40, 35, 20]))[2] == pytest.approx(20)


def test_band_range_sees_a_gap_as_negative_overlap():
    assert measure.band_range(ladder([30, -10]))[2] == pytest.approx(-10)


def test_band_range_needs_every_setting():
    settings = ladder([30, 30])
    del settings[1, 1]
    with pytest.raises(measure.MeasureError):
        measure.band_range(settings)
    settings = ladder([30, 30])
    settings[2, 0] = 0.0
    with pytest.raises(measure.MeasureError):
        measure.band_range(settings)
    with pytest.raises(measure.MeasureError):
        measure.band_range({(0, 0): 3e9, (0, 1): 3.1e9})


def test_last_edges_take_the_end_of_the_run():
    edges = np.arange(10) * 1e-9
    assert measure.last_edges(edges, 3, 7.5e-9) == pytest.approx([5e-9, 6e-9, 7e-9])
    assert measure.last_edges(edges, 2, 9.5e-9) == pytest.approx([8e-9, 9e-9])
    with pytest.raises(measure.MeasureError):
        measure.last_edges(edges, 4, 2.5e-9)


def test_capture_phases_take_the_nearest_fbc_edge_with_its_sign():
    ref = [10e-9, 14e-9, 18e-9]
    fbc = [9.7e-9, 13.9e-9, 14.1e-9, 18.25e-9]
    phases = measure.capture_phases(ref, fbc)
    assert phases == pytest.approx([-300e-12, -100e-12, 250e-12], abs=1e-15)
    late = measure.capture_phases([14e-9], [13.8e-9, 14.05e-9])
    assert late[0] == pytest.approx(50e-12, abs=1e-15)
    with pytest.raises(measure.MeasureError):
        measure.capture_phases([], fbc)


def test_boundary_distance_of_known_phases():
    period = 200e-12
    assert measure.boundary_distance(300e-12, period) == pytest.approx(0.0, abs=1e-18)
    assert measure.boundary_distance(-95e-12, period) == pytest.approx(5e-12)
    assert measure.boundary_distance(0.0, period) == pytest.approx(100e-12)
    assert measure.boundary_distance(-640e-12, period) == pytest.approx(140e-12)
    with pytest.raises(measure.MeasureError):
        measure.boundary_distance(10e-12, 0.0)


def test_settled_needs_both_a_small_error_and_reversals():
    dither = [0, 1] * 8
    assert measure.settled(40.0, 240.0, dither) == 1
    assert measure.settled(-239.0, 240.0, dither) == 1
    assert measure.settled(-241.0, 240.0, dither) == 0
    assert measure.settled(480.0, 240.0, dither) == 0
    assert measure.settled(10.0, 240.0, [0] * 8 + [1] * 8) == 0
    assert measure.settled(10.0, 240.0, [0, 1, 1, 0, 0, 1, 1, 0, 1]) == 1
    assert measure.settled(10.0, 240.0, [0, 1, 1, 0, 0, 1, 1, 1, 1]) == 0
    with pytest.raises(measure.MeasureError):
        measure.settled(10.0, 240.0, [0, 2, 1])
    with pytest.raises(measure.MeasureError):
        measure.settled(10.0, 0.0, dither)


def pulses(time, starts, widths, ramp=4e-12):
    """0 to 0.7 V pulses with straight ramps, so that their mid-level crossings are exact."""
    points_t, points_v = [time[0]], [0.0]
    for start, width in zip(starts, widths):
        points_t += [start - ramp / 2, start + ramp / 2, start + width - ramp / 2, start + width + ramp / 2]
        points_v += [0.0, 0.7, 0.7, 0.0]
    return np.interp(time, points_t + [time[-1]], points_v + [0.0])


def test_whole_cycle_frequency_takes_whole_divider_periods():
    # a 5 GHz clock whose period moves by 0.2 % with the level of its divide-by-20 output
    periods = np.array([200.2e-12 if (index // 10) % 2 else 199.8e-12 for index in range(200)])
    rises = 0.1e-9 + np.concatenate([[0.0], np.cumsum(periods)])
    time = np.arange(0, rises[-1] + 0.2e-9, 1e-12)
    clock = pulses(time, rises[:-1], periods / 2)
    divided = pulses(time, rises[5:-20:20] + 30e-12, rises[15:-10:20] - rises[5:-20:20])
    found = measure.whole_cycle_frequency(time, clock, time, divided, 0.35, 2e-9)
    assert found == pytest.approx(1 / 200e-12, rel=1e-6)
    # part of a divider period reads the level it happens to cover
    assert measure.frequency(measure.crossings(time, clock, 0.35)[40:50]) == pytest.approx(1 / 199.8e-12, rel=1e-6)
    with pytest.raises(measure.MeasureError):
        measure.whole_cycle_frequency(time, clock, time, divided, 0.35, rises[-30])
