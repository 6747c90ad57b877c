import importlib.util
from pathlib import Path

import pytest

from gista import fit, tuning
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


def test_settings_cover_every_carry_the_ends_and_each_prop_bit():
    codes = fine_bank.settings()
    assert codes[0] == (128, tuning.PROP_REST)
    assert codes[:3] == [(128, tuning.PROP_REST), (128, 0), (128, 63)]
    fine = [code for code, prop in codes[3:]]
    assert all(prop == tuning.PROP_REST for _, prop in codes[3:])
    assert fine[0] == 0 and fine[-1] == 255 and fine == sorted(set(fine))
    for below, above in fine_bank.carries():
        assert fine.index(below) + 1 == fine.index(above)


def frequencies_of(codes, unit=20e-6, errors=None):
    """A linear bank, with (code from, LSB) steps of `errors` added, and a binary prop bank of `unit`."""
    linear = bank()
    values = []
    for fine, prop in codes:
        value = linear[fine] + sum(size * LSB for start, size in (errors or ()) if fine >= start)
        values.append(value * (1 + unit * (prop - tuning.PROP_REST)))
    return values


def test_figures_of_a_linear_bank():
    codes = fine_bank.settings()
    found = fine_bank.figures(codes, frequencies_of(codes), 2)
    assert found["dnl_max_lsb_w2"] == pytest.approx(0.0, abs=1e-6)
    rest = F0 + 128 * LSB
    assert found["lsb_ppm_w2"] == pytest.approx(1e6 * LSB / rest, rel=1e-6)
    assert found["span_ppm_w2"] == pytest.approx(255e6 * LSB / rest, rel=1e-6)
    assert found["prop_unit_ppm_w2"] == pytest.approx(20, rel=1e-9)
    assert fine_bank.figures(codes, frequencies_of(codes, unit=13e-6), 1)["prop_unit_ppm_w1"] == pytest.approx(13)
    # on the period a linear bank in frequency gives the low bits a little more than their share
    assert found["fine_weight7_lsb_w2"] == pytest.approx(128, rel=0.1)
    assert found["fine_weight0_lsb_w2"] == pytest.approx(1, rel=0.2)


def test_a_missing_or_garbled_setting_fails():
    codes = fine_bank.settings()
    values = frequencies_of(codes)
    with pytest.raises(MeasureError):
        fine_bank.figures(codes, values[:-1], 1)
    with pytest.raises(MeasureError):
        fine_bank.figures(codes, values[:5] + [float("nan")] + values[6:], 1)
    with pytest.raises(MeasureError):
        fine_bank.figures(codes, values[:5] + [0.0] + values[6:], 1)
    with pytest.raises(MeasureError):
        fine_bank.figures(codes, frequencies_of(codes, unit=-20e-6), 1)


def test_the_worst_dnl_is_found_in_either_order():
    codes = fine_bank.settings()
    for wide, narrow in ((64, 8), (8, 64)):
        found = fine_bank.figures(codes, frequencies_of(codes, errors=[(wide, 0.45), (narrow, -0.2)]), 1)
        assert found["dnl_max_lsb_w1"] == pytest.approx(found[f"dnl_{wide}_lsb_w1"])
        assert found[f"dnl_{wide}_lsb_w1"] > 0.4 and found[f"dnl_{narrow}_lsb_w1"] < -0.15
