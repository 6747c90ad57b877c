import importlib.util
from pathlib import Path

import pytest

from gista.measure import MeasureError

spec = importlib.util.spec_from_file_location("dco_range", Path(__file__).parent.parent / "scripts" / "dco_range.py")
dco_range = importlib.util.module_from_spec(spec)
spec.loader.exec_module(dco_range)


def log(lines):
    return "\n".join(["Circuit: dco band and fine range", *lines, "Note: done", ""])


def every_setting():
    return [f"setting {index // 2} {index % 2} {3e9 + 1e8 * index:.6e} 2.5e-03" for index in range(64)]


def test_reads_every_setting():
    settings = dco_range.read_settings(log(every_setting()))
    assert settings[31, 1] == (3e9 + 1e8 * 63, 2.5e-3)
    assert settings[0, 0][0] == 3e9


def test_a_missing_or_garbled_setting_fails():
    with pytest.raises(MeasureError):
        dco_range.read_settings(log(every_setting()[:-1]))
    lines = every_setting()
    lines[5] = "setting 2 1 nan-ish 2.5e-03"
    with pytest.raises(MeasureError):
        dco_range.read_settings(log(lines))
