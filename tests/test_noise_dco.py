import math
import re

import numpy as np
import pytest

from gista import measure, sim, tuning
from gista.measure import MeasureError
from gista.noise import dco, isf, sources

PERIOD = 200e-12
ALTERNATION = 40e-15


def edge_train(centres, jumps, count, drift=2e-19, offset=1e-9):
    """Rising edges with alternate periods, a slow frequency drift, and a jump after each kick.

    The first edge after a kick takes half the jump, as an edge that a kick reaches late.
    """
    index = np.arange(count)
    edges = offset + PERIOD * index + ALTERNATION * (-1.0) ** index + drift * index ** 2
    moved = edges.copy()
    for centre, jump in zip(centres, jumps):
        after = np.nonzero(edges > centre)[0]
        moved[after[0]] += jump / 2
        moved[after[1:]] += jump
    return moved


def test_kick_read_out_finds_each_jump_and_its_phase():
    phases = [0.13, 0.62, 0.97, 0.41, 0.05]
    jumps = [-600e-15, 250e-15, 900e-15, -80e-15, 400e-15]
    centres = [1e-9 + PERIOD * (8 + isf.KICK_CYCLES * number + phase) for number, phase in enumerate(phases)]
    edges = edge_train(centres, jumps, 40)
    found, shifts = isf.phase_shifts(edges, centres, ALTERNATION)

    # each phase is read against the edges as the earlier kicks and the drift have left them
    expected = []
    for number, (phase, centre) in enumerate(zip(phases, centres)):
        last = 8 + isf.KICK_CYCLES * number
        line = 1e-9 + PERIOD * last + 2e-19 * last ** 2 + sum(jumps[:number])
        expected.append((centre - line) / (PERIOD + 4e-19 * last))
    assert found == pytest.approx(expected, abs=2e-4)
    assert found != pytest.approx(phases, abs=2e-4)
    # a jump to later edges is a phase lag
    assert shifts == pytest.approx([-2 * math.pi * jump / PERIOD for jump in jumps], rel=0.01)


def test_the_alternation_is_fitted_on_steady_edges():
    edges = edge_train([], [], 12, drift=0.0)
    offset, period, alternation = isf.edge_line(edges)
    assert (offset, period, alternation) == pytest.approx((1e-9, PERIOD, ALTERNATION), rel=1e-9)
    with pytest.raises(MeasureError):
        isf.edge_line(edges[:3])


def test_kicks_without_room_between_them_fail():
    edges = edge_train([], [], 40)
    with pytest.raises(MeasureError):
        isf.phase_shifts(edges, [1e-9 + 8.5 * PERIOD, 1e-9 + 10.5 * PERIOD], ALTERNATION)
    with pytest.raises(MeasureError):
        isf.phase_shifts(edges, [1e-9 + 0.5 * PERIOD], ALTERNATION)
    with pytest.raises(MeasureError):
        isf.phase_shifts(edges, [1e-9 + 37.5 * PERIOD], ALTERNATION)


def test_the_plan_leaves_room_for_every_read_out():
    steady = isf.Steady(PERIOD, 1e-9, np.zeros(0), {})
    kicks = isf.plan(1e-15)
    centres = isf.kick_times(kicks, steady)
    assert [kick.node for kick in kicks] == ["a1"] * isf.A1_KICKS + ["vring"] * isf.VRING_KICKS
    assert [kick.charge for kick in kicks] == pytest.approx([1e-15] * len(kicks))
    edges = edge_train(centres, np.zeros(len(kicks)), isf.FIRST_CYCLE + isf.KICK_CYCLES * len(kicks) + 4)
    found, shifts = isf.phase_shifts(edges, centres, ALTERNATION)
    assert found == pytest.approx([kick.phase for kick in kicks], abs=2e-4)
    assert np.max(np.abs(shifts)) < 1e-4


def pulses(lines):
    """Times and values of the PWL points of each kick source."""
    sources_found = {}
    for line in lines:
        if line.startswith("ikick_"):
            name = line.split()[0]
            sources_found[name] = []
        elif line.startswith("+ ") and line != "+ )":
            sources_found[name] += [float(word) for word in line[2:].split()]
    return {name: (np.array(values[0::2]), np.array(values[1::2])) for name, values in sources_found.items()}


def area(time, current):
    return float(np.sum(0.5 * (current[1:] + current[:-1]) * np.diff(time)))


def test_each_kick_carries_its_charge_into_its_node():
    kicks = [isf.Kick("a1", 0.2, 1.5e-15), isf.Kick("vring", 0.7, 0.8e-15), isf.Kick("a1", 0.9, 3e-15)]
    centres = [2e-9, 3e-9, 4e-9]
    lines = isf.kick_sources(kicks, centres)
    assert lines[0] == "ikick_a1 0 xdco.a1 pwl("
    assert "ikick_vring 0 xdco.vring pwl(" in lines
    found = pulses(lines)
    time, current = found["ikick_a1"]
    first = time < 3e-9
    assert area(time[first], current[first]) == pytest.approx(1.5e-15, rel=1e-6)
    assert area(time[~first], current[~first]) == pytest.approx(3e-15, rel=1e-6)
    assert np.sum(time[first] * current[first]) / np.sum(current[first]) == pytest.approx(2e-9, rel=1e-9)
    time, current = found["ikick_vring"]
    assert area(time, current) == pytest.approx(0.8e-15, rel=1e-6)


def test_sine_sensitivity_has_its_known_gamma_rms():
    phases = np.sort(np.random.default_rng(3).uniform(0, 1, 40))
    swing = 100e-15
    sensitivity = isf.Sensitivity(phases, np.sin(2 * math.pi * phases) / swing)
    assert isf.gamma_rms(sensitivity, swing) == pytest.approx(1 / math.sqrt(2), rel=0.01)
    assert isf.gamma_rms(isf.Sensitivity(phases, 3 * np.sin(2 * math.pi * phases) / swing), swing) == pytest.approx(
        3 / math.sqrt(2), rel=0.01)


def test_charge_early_in_a_rise_must_advance_the_phase():
    # the node rises from phase 0 to 0.5 and passes a quarter of its swing at 1/6
    phases = np.arange(20) / 20
    voltages = 0.25 - 0.25 * np.cos(2 * math.pi * phases)
    advance = isf.Sensitivity(phases, np.sin(2 * math.pi * phases) + 0.1)
    early, value = isf.check_sign(advance, phases, voltages)
    assert early == pytest.approx(1 / 6, abs=0.01) and value > 0
    with pytest.raises(MeasureError):
        isf.check_sign(isf.Sensitivity(phases, -advance.values), phases, voltages)
    with pytest.raises(MeasureError):
        isf.check_sign(advance, phases, 0.5 - voltages)


def test_white_noise_with_constant_sensitivity_has_the_closed_form():
    s, white = 4e12, 3e-22
    phases = np.arange(20) / 20
    sensitivity = isf.Sensitivity(np.sort(np.random.default_rng(1).uniform(0, 1, 25)), np.full(25, s))
    coefficient = dco.white_coefficient(sensitivity, phases, np.full(20, white))
    level = dco.single_sideband(coefficient, 0.0, 1e6)
    assert level == pytest.approx(s ** 2 * white / (2 * math.pi * 1e6) ** 2 / 2, rel=0.01)


def test_flicker_noise_with_constant_sensitivity_has_the_closed_form():
    s, flicker = 4e12, 7e-16
    phases = np.arange(20) / 20
    sensitivity = isf.Sensitivity(phases + 0.013, np.full(20, s))
    h = dco.flicker_coefficient(sensitivity, phases, np.full(20, flicker))
    assert dco.single_sideband(0.0, h, 1e6) == pytest.approx(s ** 2 * flicker / 1e6 / (2 * math.pi * 1e6) ** 2 / 2,
                                                             rel=0.01)


def test_cyclostationary_noise_weighs_the_sensitivity_at_each_phase():
    # s = s0 sin, white = w0 (1 + sin) and K = k0 (1 + sin)², so mean(s² w) = s0² w0 / 2
    # and mean(s sqrt(K)) = s0 sqrt(k0) / 2
    s0, w0, k0 = 5e12, 2e-22, 6e-16
    phases = np.arange(200) / 200
    wave = np.sin(2 * math.pi * phases)
    sensitivity = isf.Sensitivity(phases, s0 * wave)
    white = dco.white_coefficient(sensitivity, phases, w0 * (1 + wave))
    flicker = dco.flicker_coefficient(sensitivity, phases, k0 * (1 + wave) ** 2)
    assert white == pytest.approx(s0 ** 2 * w0 / 2 / (2 * math.pi) ** 2, rel=0.01)
    assert flicker == pytest.approx((s0 * math.sqrt(k0) / 2) ** 2 / (2 * math.pi) ** 2, rel=0.01)
    # a symmetric sensitivity on a constant flicker level converts none of it
    assert dco.flicker_coefficient(sensitivity, phases, np.full(200, k0)) < 1e-6 * flicker


def test_the_ring_counts_six_nodes_and_vring_once():
    phases = np.arange(20) / 20
    ring = isf.Sensitivity(phases, np.full(20, 2e12))
    supply = isf.Sensitivity(phases, np.full(20, 1e12))
    noise = sources.BiasNoise(phases, {"a1": np.full(20, 1e-22), "vring": np.full(20, 4e-22)},
                              {"a1": np.full(20, 1e-16), "vring": np.full(20, 9e-16)}, np.full(20, 2e-13))
    white, flicker = dco.combine({"a1": ring, "vring": supply}, noise)
    scale = (2 * math.pi) ** 2
    assert white["ring_thermal"] == pytest.approx(6 * 4e24 * 1e-22 / scale, rel=1e-9)
    assert white["vring_thermal"] == pytest.approx(1e24 * 4e-22 / scale, rel=1e-9)
    assert flicker["ring_flicker"] == pytest.approx(6 * 4e24 * 1e-16 / scale, rel=1e-9)
    assert flicker["vring_flicker"] == pytest.approx(1e24 * 9e-16 / scale, rel=1e-9)
    assert white["ring_flicker"] == flicker["ring_thermal"] == 0.0


def test_period_jitter_and_back_are_exact():
    level, f0 = 10 ** -10, 5e9
    jitter = dco.jitter_from_white(level, 1e6, f0)
    assert jitter == pytest.approx(math.sqrt(1e12 * 1e-10 / 1.25e29), rel=1e-12)
    assert dco.white_from_jitter(jitter, 1e6, f0) == pytest.approx(level, rel=1e-12)
    assert dco.white_from_jitter(jitter, 1e7, f0) == pytest.approx(level / 100, rel=1e-12)


def test_flicker_fm_coefficient_gives_l_of_h_over_2_f_cubed():
    assert dco.single_sideband(0.0, 3e8, 1e6) == pytest.approx(3e8 / 2e18, rel=1e-12)
    assert dco.single_sideband(2e3, 0.0, 1e5) == pytest.approx(2e3 / 2e10, rel=1e-12)


def test_split_recovers_white_and_flicker():
    frequency = sources.frequencies()
    white, flicker = sources.split(frequency, 2e-22 + 7e-16 / frequency, 5e9)
    assert white == pytest.approx(2e-22, rel=1e-6)
    assert flicker == pytest.approx(7e-16, rel=1e-6)
    assert sources.split(frequency, np.full(frequency.size, 3e-22), 5e9) == pytest.approx((3e-22, 0.0), abs=1e-30)
    white, flicker = sources.split(frequency, 5e-16 / frequency, 5e9)
    assert white == pytest.approx(0.0, abs=1e-30) and flicker == pytest.approx(5e-16, rel=1e-6)


def write_spectrum(path, values):
    np.savetxt(path, np.column_stack([sources.frequencies(), values]))


def test_a_spectrum_reads_as_a_power_density(tmp_path):
    path = tmp_path / "noise.txt"
    write_spectrum(path, np.full(sources.frequencies().size, 2e-11))
    assert sources.read_spectrum(path) == pytest.approx(np.full(sources.frequencies().size, 4e-22))


def test_a_missing_or_garbled_spectrum_fails(tmp_path):
    size = sources.frequencies().size
    with pytest.raises(sim.SimulationError):
        sources.read_spectrum(tmp_path / "absent.txt")
    short = tmp_path / "short.txt"
    np.savetxt(short, np.column_stack([sources.frequencies()[:40], np.full(40, 1e-11)]))
    with pytest.raises(sim.SimulationError):
        sources.read_spectrum(short)
    for bad in (np.nan, 0.0, -1e-11):
        path = tmp_path / "bad.txt"
        values = np.full(size, 1e-11)
        values[17] = bad
        write_spectrum(path, values)
        with pytest.raises(sim.SimulationError):
            sources.read_spectrum(path)
    words = tmp_path / "words.txt"
    words.write_text("Error: no such vector onoise_spectrum\n")
    with pytest.raises(sim.SimulationError):
        sources.read_spectrum(words)
    shifted = tmp_path / "shifted.txt"
    np.savetxt(shifted, np.column_stack([sources.frequencies() * 1.1, np.full(size, 1e-11)]))
    with pytest.raises(sim.SimulationError):
        sources.read_spectrum(shifted)


@pytest.mark.filterwarnings("ignore:loadtxt")
def test_capacitance_from_the_forcing_current(tmp_path):
    path = tmp_path / "admittance.txt"
    omega = 2 * math.pi * sources.ADMITTANCE_HZ
    path.write_text(f"{sources.ADMITTANCE_HZ:.10e} -1.4e-03 {-200e-15 * omega:.10e}\n")
    assert sources.read_capacitance(path) == pytest.approx(200e-15, rel=1e-9)
    path.write_text(f"{sources.ADMITTANCE_HZ:.10e} -1.4e-03 {200e-15 * omega:.10e}\n")
    with pytest.raises(sim.SimulationError):
        sources.read_capacitance(path)
    path.write_text("")
    with pytest.raises(sim.SimulationError):
        sources.read_capacitance(path)
    with pytest.raises(sim.SimulationError):
        sources.read_capacitance(tmp_path / "absent.txt")


def test_swing_charge_of_a_sampled_sine():
    phases = np.arange(20) / 20
    voltages = 0.3 + 0.25 * np.cos(2 * math.pi * phases)
    assert sources.swing_charge(voltages, np.full(20, 200e-15)) == pytest.approx(200e-15 * 0.5, rel=1e-9)


def test_noise_deck_holds_the_ring_and_reads_both_currents():
    bias = {node: np.linspace(0.1, 0.5, 3) for node in isf.RING}
    deck = sources.noise_deck("h.spice", "n.spice", 21, 128, 0.7, bias)
    assert "vforce_a1 xdco.a1 0 dc 0.100000 ac 1" in deck
    assert "vforce_vring xdco.vring 0 dc 0.100000" in deck
    assert ".options sparse" in deck and "klu" not in deck.lower()
    assert "alter vforce_b3 dc = 0.500000" in deck
    assert len(re.findall(r"^noise v\(sense_a1\) vforce_a1 dec 10 1000 1e\+11$", deck, re.M)) == 3
    assert len(re.findall(r"^noise v\(sense_vring\) ", deck, re.M)) == 3
    assert "wrdata noise_vring_02.txt onoise_spectrum" in deck
    assert "ck_load" not in deck


def test_the_tuning_deck_takes_the_kicks_and_the_step():
    lines = isf.kick_sources([isf.Kick("a1", 0.3, 1e-15)], [2e-9])
    deck = tuning.tuning_deck("h.spice", "n.spice", 21, 128, 0.7, 2.5e-9, ("ck",), step=isf.STEP, sources=lines)
    assert "tran 1p 2.5e-09 0 1p uic" in deck
    assert deck.index("ikick_a1 0 xdco.a1 pwl(") < deck.index(".save v(ck)")
    assert "xload ck ckb vdd 0 ck_load" in deck


def fake_noise_run(missing=None, log="Using SPARSE 1.3 as Direct Linear Solver\n"):
    """A stand-in for ngspice that writes every output of the noise deck except `missing`."""
    def run(deck, folder, name="run"):
        omega = 2 * math.pi * sources.ADMITTANCE_HZ
        frequency = sources.frequencies()
        for point in range(len(re.findall(r"^ac lin", deck, re.M))):
            (folder / f"admittance_{point:02d}.txt").write_text(f"{sources.ADMITTANCE_HZ:.10e} -1e-3 {-2e-13 * omega:.10e}\n")
            for output, white in (("a1", 2e-22), ("vring", 1.3e-21)):
                name = f"noise_{output}_{point:02d}.txt"
                if name != missing:
                    write_spectrum(folder / name, np.sqrt((point + 1) * white + 6e-16 / frequency))
        return log
    return run


def test_bias_noise_reads_every_point(tmp_path, monkeypatch):
    steady = isf.Steady(PERIOD, 1e-9, np.arange(4) / 4, {node: np.full(4, 0.3) for node in isf.RING})
    monkeypatch.setattr(sim, "run_ngspice", fake_noise_run())
    noise = sources.bias_noise(tmp_path, "h.spice", "n.spice", 21, 128, 0.7, steady, 5e9)
    assert noise.white["a1"] == pytest.approx([2e-22, 4e-22, 6e-22, 8e-22], rel=1e-6)
    assert noise.white["vring"] == pytest.approx([1.3e-21, 2.6e-21, 3.9e-21, 5.2e-21], rel=1e-6)
    assert noise.flicker["vring"] == pytest.approx(np.full(4, 6e-16), rel=1e-6)
    assert noise.capacitance == pytest.approx(np.full(4, 2e-13), rel=1e-9)


def test_a_point_without_noise_output_fails_even_after_an_earlier_run(tmp_path, monkeypatch):
    steady = isf.Steady(PERIOD, 1e-9, np.arange(4) / 4, {node: np.full(4, 0.3) for node in isf.RING})
    monkeypatch.setattr(sim, "run_ngspice", fake_noise_run())
    sources.bias_noise(tmp_path, "h.spice", "n.spice", 21, 128, 0.7, steady, 5e9)
    monkeypatch.setattr(sim, "run_ngspice", fake_noise_run(missing="noise_vring_02.txt"))
    with pytest.raises(sim.SimulationError):
        sources.bias_noise(tmp_path, "h.spice", "n.spice", 21, 128, 0.7, steady, 5e9)
    monkeypatch.setattr(sim, "run_ngspice", fake_noise_run(log="Using KLU as Direct Linear Solver\n"))
    with pytest.raises(sim.SimulationError):
        sources.bias_noise(tmp_path, "h.spice", "n.spice", 21, 128, 0.7, steady, 5e9)


def test_the_script_prints_l_in_dbc_and_jitter_in_fs():
    import importlib.util
    from pathlib import Path

    spec = importlib.util.spec_from_file_location("noise", Path(__file__).parent.parent / "scripts" / "noise.py")
    script = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(script)

    phases = np.arange(4) / 4
    white = dict.fromkeys(dco.SOURCES, 0.0)
    flicker = dict.fromkeys(dco.SOURCES, 0.0)
    white["ring_thermal"] = 2e-10 * 1e12
    flicker["ring_flicker"] = 2e6
    white["vring_thermal"] = 2e-12 * 1e12
    flicker["vring_flicker"] = 2e8
    result = dco.DcoNoise(
        f0=5e9, band=21, fine=128, prop=16, white=white, flicker=flicker, dco_jitter=30e-15, dco_flicker=2e8,
        kick_charge=1.5e-15, swing_charge=100e-15, sign=(0.5, 1e13),
        gamma_rms=0.9, sensitivity={}, noise=None, frequency=phases, levels={})
    values = script.figures(result)
    assert values["l_ring_thermal_1mhz_dbc"] == pytest.approx(-100.0, abs=1e-9)
    assert values["l_ring_thermal_10mhz_dbc"] == pytest.approx(-120.0, abs=1e-9)
    assert values["l_vring_flicker_10mhz_dbc"] == pytest.approx(10 * math.log10(2e8 / 2e21), abs=1e-9)
    assert values["l_vring_thermal_1mhz_dbc"] == pytest.approx(-120.0, abs=1e-9)
    assert values["l_total_1mhz_dbc"] == pytest.approx(10 * math.log10(1e-10 + 1e-12 + 1e-12 + 1e-10), abs=1e-9)
    assert values["dco_jitter_fs"] == pytest.approx(30.0)
    assert values["kick_share_pct"] == pytest.approx(1.5)
    assert not any("linearity" in name for name in values)


def test_rising_edges_follow_a_curved_edge():
    # a sine crosses 0.5 V away from its steepest point, where straight lines between samples err
    period = 200e-12
    time = np.cumsum(np.r_[0.0, np.random.default_rng(2).uniform(0.6e-12, 1.0e-12, 2000)])
    value = 0.35 + 0.35 * np.sin(2 * math.pi * time / period)
    edges = isf.rising_edges(time, value, 0.5)
    exact = period / (2 * math.pi) * math.asin(0.15 / 0.35) + period * np.arange(edges.size)
    linear = measure.crossings(time, value, 0.5, "rise")
    assert edges.size == linear.size > 5
    assert np.max(np.abs(edges - exact)) < 0.02e-15
    assert np.max(np.abs(linear - exact)) > 20 * np.max(np.abs(edges - exact))
    assert isf.rising_edges(time, 0.7 - value, 0.2) == pytest.approx(
        period / 2 - period / (2 * math.pi) * math.asin(0.15 / 0.35) + period * np.arange(edges.size), abs=0.02e-15)
