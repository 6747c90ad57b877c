import importlib.util
from pathlib import Path

import pytest

from gista import tuning
from gista.measure import MeasureError

spec = importlib.util.spec_from_file_location("fine_bank", Path(__file__).parent.parent / "scripts" / "fine_bank.py")
fine_bank = importlib.util.module_from_spec(spec)
spec.loader.exec_module(fine_bank)

BAND = 20
F0 = 4.8e9
LSB = 1.6e6


def bank(error_at=None, error=0.0):
    """Frequencies of a linear bank, with `error` LSB added from code `error_at` upwards."""
    return {code: F0 + LSB * code + (error * LSB if error_at is not None and code >= error_at else 0.0)
            for code in range(256)}


def test_a_linear_bank_has_no_dnl():
    lsb, dnl = fine_bank.linearity(bank())
    assert lsb == pytest.approx(LSB)
    assert list(dnl) == [1, 2, 4, 8, 16, 32, 64, 128]
    assert max(abs(value) for value in dnl.values()) == pytest.approx(0.0, abs=1e-9)


def test_a_wide_step_at_the_middle_carry_is_positive_dnl():
    # 127 -> 128 is 1.6 LSB wide; the mean LSB over the bank grows by 0.6/255
    lsb, dnl = fine_bank.linearity(bank(128, 0.6))
    assert lsb == pytest.approx(LSB * (1 + 0.6 / 255))
    assert dnl[128] == pytest.approx(1.6 / (1 + 0.6 / 255) - 1, rel=1e-9)
    assert dnl[64] < 0


def test_a_narrow_step_is_negative_dnl():
    _, dnl = fine_bank.linearity(bank(16, -0.7))
    assert dnl[16] == pytest.approx(0.3 / (1 - 0.7 / 255) - 1, rel=1e-9)


def test_a_bank_that_falls_fails():
    falling = {code: F0 - LSB * code for code in range(256)}
    with pytest.raises(MeasureError):
        fine_bank.linearity(falling)


def test_prop_steps_have_their_signs():
    up, down = fine_bank.prop_steps_ppm(5e9 * (1 - 240e-6), 5e9, 5e9 * (1 + 120e-6))
    assert up == pytest.approx(120, rel=1e-6)
    assert down == pytest.approx(240, rel=1e-6)


def test_settings_cover_every_carry_the_ends_prop_and_the_next_band():
    codes = fine_bank.settings(BAND)
    fine = [code[1] for code in codes if code[0] == BAND and code[2] == tuning.PROP_REST]
    assert fine[0] == 0 and fine[-1] == 255
    for below, above in fine_bank.carries():
        assert fine.index(below) + 1 == fine.index(above)
    assert (BAND, 128, tuning.PROP_REST - 12) in codes and (BAND, 128, tuning.PROP_REST + 12) in codes
    assert (BAND + 1, 0, tuning.PROP_REST) in codes
    assert len(set(codes)) == len(codes)


def frequencies_of(codes):
    linear = bank()
    values = []
    for band, fine, prop in codes:
        value = linear[fine] if band == BAND else F0 + 200 * LSB
        values.append(value * (1 + 20e-6 * (prop - tuning.PROP_REST)))
    return values


def test_figures_of_a_linear_bank():
    codes = fine_bank.settings(BAND)
    found = fine_bank.figures(codes, frequencies_of(codes), 2)
    assert found["dnl_max_lsb_w2"] == pytest.approx(0.0, abs=1e-6)
    rest = F0 + 128 * LSB
    assert found["lsb_ppm_w2"] == pytest.approx(1e6 * LSB / rest, rel=1e-6)
    assert found["overlap_pct_w2"] == pytest.approx(100 * (255 - 200) / 255, rel=1e-6)
    assert found["prop_up_ppm_w2"] == pytest.approx(240, rel=1e-3)
    assert found["prop_down_ppm_w2"] == pytest.approx(240, rel=1e-3)
    assert found["prop_up_of_ideal_w2"] == pytest.approx(1.0, rel=1e-3)
    assert found["prop_unit_ppm_w2"] == pytest.approx(20, rel=1e-3)


def test_a_missing_or_garbled_setting_fails():
    codes = fine_bank.settings(BAND)
    values = frequencies_of(codes)
    with pytest.raises(MeasureError):
        fine_bank.figures(codes, values[:-1], 1)
    with pytest.raises(MeasureError):
        fine_bank.figures(codes, values[:5] + [float("nan")] + values[6:], 1)
    with pytest.raises(MeasureError):
        fine_bank.figures(codes, values[:5] + [0.0] + values[6:], 1)


def test_the_worst_dnl_is_found_in_either_order():
    codes = fine_bank.settings(BAND)
    for wide, narrow in ((64, 8), (8, 64)):
        linear = bank()
        values = []
        for band, fine, prop in codes:
            value = linear[fine] + (0.45 * LSB if fine >= wide else 0.0) - (0.2 * LSB if fine >= narrow else 0.0)
            values.append(value if band == BAND else F0 + 200 * LSB)
        found = fine_bank.figures(codes, values, 1)
        assert found["dnl_max_lsb_w1"] == pytest.approx(found[f"dnl_{wide}_lsb_w1"])
        assert found[f"dnl_{wide}_lsb_w1"] > 0.4 and found[f"dnl_{narrow}_lsb_w1"] < -0.15
