import numpy as np
import pytest

from gista import tuning
from gista.measure import MeasureError


def model(band, fine):
    """A ring whose band step is 4 % and whose fine span is 1.45 band steps."""
    return 2.5e9 * 1.04 ** band * (1 + 0.058 * fine / 255)


def test_preset_code_lands_near_the_target():
    band, fine, low, high = tuning.preset_code(model, 5.0e9)
    assert low <= 5.0e9 <= high
    assert model(band, fine) == pytest.approx(5.0e9, rel=0.002)
    assert (low, high) == (model(band, 0), model(band, 255))


def test_preset_code_counts_codes_upwards():
    slow = tuning.preset_code(model, 4.0e9)
    fast = tuning.preset_code(model, 6.0e9)
    assert (slow[0], slow[1]) < (fast[0], fast[1])


def test_a_target_outside_every_band_fails():
    with pytest.raises(MeasureError):
        tuning.preset_code(model, 20e9)
    with pytest.raises(MeasureError):
        tuning.preset_code(model, 1e9)


def test_runs_are_few():
    calls = []

    def counted(band, fine):
        calls.append((band, fine))
        return model(band, fine)

    tuning.preset_code(counted, 5.0e9)
    assert len(set(calls)) <= 11


def test_the_band_alone_needs_no_fine_refinement(monkeypatch, tmp_path):
    for target in (4.0e9, 5.0e9, 6.0e9):
        runs = []

        def simulated(folder, header, netlist, band, fine, vdd, cwire=None):
            runs.append((band, fine, cwire))
            return bowed(band, fine)

        monkeypatch.setattr(tuning, "frequency_at", simulated)
        band, low, high = tuning.search_band(tmp_path, "header", "netlist", 0.7, target)
        assert band == tuning.preset_code(bowed, target)[0]
        assert (low, high) == (bowed(band, 0), bowed(band, tuning.FINE_TOP))
        assert all(cwire is None for _, _, cwire in runs)
        runs = [(band, fine) for band, fine, _ in runs]
        assert len(runs) == len(set(runs))
        assert all(fine in (0, tuning.FINE_MID, tuning.FINE_TOP) for _, fine in runs)

        searched = []
        monkeypatch.setattr(tuning, "frequency_at", lambda *args, **keys: searched.append(args[3:5]) or bowed(*args[3:5]))
        assert tuning.search(tmp_path, "header", "netlist", 0.7, target)[0] == band
        assert set(runs) < set(searched)
    with pytest.raises(MeasureError):
        tuning.search_band(tmp_path, "header", "netlist", 0.7, 20e9)

    # the wire load reaches every run of the search
    loads = []
    monkeypatch.setattr(tuning, "frequency_at", lambda *args, cwire=None: loads.append(cwire) or bowed(*args[3:5]))
    tuning.search_band(tmp_path, "header", "netlist", 0.7, 5.0e9, cwire=0.3e-15)
    assert loads and all(cwire == 0.3e-15 for cwire in loads)


def capacitive(band, fine):
    """A ring whose fine bank removes equal capacitors, so its period falls linearly with the code."""
    return 1 / (1 / (2.5e9 * 1.04 ** band) - 0.055 / (2.5e9 * 1.04 ** band) * fine / 255)


def test_preset_code_of_a_capacitive_bank_lands_within_one_code():
    band, fine, _, _ = tuning.preset_code(capacitive, 5.0e9)
    step = capacitive(band, fine + 1) - capacitive(band, fine)
    assert abs(capacitive(band, fine) - 5.0e9) <= step


def bowed(band, fine):
    """A bank whose period bows away from a straight line, so the first guess misses."""
    share = fine / 255
    return 2.5e9 * 1.04 ** band / (1 - 0.04 * share - 0.03 * share * share)


def test_the_refinement_mends_a_bowed_bank():
    band, fine, _, _ = tuning.preset_code(bowed, 5.0e9)
    step = bowed(band, min(fine + 1, 255)) - bowed(band, fine)
    assert abs(bowed(band, fine) - 5.0e9) <= 1.5 * step


def test_code_sources_put_bit_0_first():
    lines = tuning.code_sources("band", 5, 5, 0.7)
    assert lines == ["vband0 band0 0 0.7", "vband1 band1 0 0", "vband2 band2 0 0.7", "vband3 band3 0 0", "vband4 band4 0 0"]
    prop = [line for line in tuning.dco_codes(0, 255, 0.7) if line.startswith("vprop")]
    assert [line.split()[-1] for line in prop] == ["0", "0", "0", "0", "0", "0.7"]
    assert tuning.dco_ports().split()[0] == "band0" and tuning.dco_ports().split()[-1] == "prop5"


def alternating_clock(short, long, cycles):
    """A 0.7 V clock whose periods alternate between `short` and `long`, with 5 ps linear edges."""
    time, value, start = [0.0], [0.0], 10e-12
    for cycle in range(cycles):
        period = short if cycle % 2 == 0 else long
        time += [start, start + 5e-12, start + period / 2, start + period / 2 + 5e-12]
        value += [0.0, 0.7, 0.7, 0.0]
        start += period
    return np.array(time), np.array(value)


def test_even_frequency_cancels_alternate_periods():
    time, value = alternating_clock(199e-12, 201e-12, 11)
    assert tuning.even_frequency(time, value, 0.35, 0.0) == pytest.approx(5e9, rel=1e-9)
    time, value = alternating_clock(201e-12, 199e-12, 12)
    assert tuning.even_frequency(time, value, 0.35, 0.0) == pytest.approx(5e9, rel=1e-9)


def test_even_frequency_needs_three_edges():
    time, value = alternating_clock(200e-12, 200e-12, 6)
    with pytest.raises(MeasureError):
        tuning.even_frequency(time, value, 0.35, 1.0e-9)


def test_tuning_deck_loads_ck_and_writes_the_probes():
    deck = tuning.tuning_deck("h.spice", "n.spice", 3, 100, 0.7, 2e-9, ("ck", "xload.out"))
    assert "xload ck ckb vdd 0 ck_load" in deck
    assert f'.include "{tuning.LOADS}"' in deck
    assert "wrdata wave.txt v(ck) v(xload.out)" in deck
    assert "vband0 band0 0 0.7" in deck and "vband2 band2 0 0" in deck
    assert "tran 3.83p 2e-09 0 3.83p uic" in deck


def test_the_search_deck_starts_as_the_loop_does():
    deck = tuning.tuning_deck("h.spice", "n.spice", 22, 124, 0.7, 12e-9, loop_start=True)
    lines = {line.split()[0]: line for line in deck.splitlines() if line[:1] in "vA"}
    written = f"{tuning.WRITTEN_AT:.6e}"
    assert lines["vband4"].startswith(f"vband4 band4_source 0 pwl(0 0 {written}")
    assert lines["vfine7"].startswith(f"vfine7 fine7_source 0 pwl(0 0.7 {written}")
    assert lines["vprop5"] == "vprop5 prop5_source 0 pwl(0 0.7)"
    assert lines["ven"].startswith(f"ven en 0 pwl(0 0 {tuning.ENABLED_AT:.6e}")
    assert "Acodes_out" in lines and all(model in deck for model in tuning.BRIDGES)
    plain = tuning.tuning_deck("h.spice", "n.spice", 22, 124, 0.7, 2e-9)
    assert "bridge" not in plain and "vband4 band4 0 0.7" in plain


def test_a_search_run_is_timed_after_the_loop_s_enable(monkeypatch, tmp_path):
    # a ring at 4.9 GHz until SEARCH_SETTLE after the enable and at 5.0 GHz after it
    def simulated(folder, header, netlist, band, fine, vdd, stop, probes, prop, cwire, loop_start=False):
        assert loop_start and stop == pytest.approx(tuning.ENABLED_AT + tuning.SEARCH_STOP)
        change = tuning.ENABLED_AT + tuning.SEARCH_SETTLE
        time = np.arange(0, stop, 0.5e-12)
        phase = np.where(time < change, time * 4.9e9, change * 4.9e9 + (time - change) * 5.0e9)
        return {"time": time, "ck": 0.35 + 0.35 * np.sin(2 * np.pi * phase - np.pi / 2)}

    monkeypatch.setattr(tuning, "simulate", simulated)
    found = tuning.frequency_at(tmp_path, "h", "n", 22, 124, 0.7)
    assert found == pytest.approx(5.0e9, rel=2e-4)
