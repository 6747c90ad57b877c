"""Range figures of the dco bench, from the settings that its run printed."""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gista.measure import MeasureError, band_range  # noqa: E402

SETTING = re.compile(r"^setting (\S+) (\S+) (\S+) (\S+)\s*$", re.M)
TARGET_POWER_HZ = 6.0e9


def read_settings(text):
    """(band, side) to (Hz, supply current in A) from the lines the bench echoed."""
    settings = {}
    for band, side, frequency, current in SETTING.findall(text):
        try:
            key = (int(float(band)), int(float(side)))
            settings[key] = (float(frequency), float(current))
        except ValueError:
            raise MeasureError(f"garbled setting line: {band} {side} {frequency} {current}") from None
    if len(settings) != 64:
        raise MeasureError(f"the run printed {len(settings)} of 64 settings")
    return settings


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "0.7"))
    settings = read_settings((folder / "run.log").read_text())
    frequencies = {key: value[0] for key, value in settings.items()}
    lowest, highest, overlap = band_range(frequencies)
    for (band, side), frequency in sorted(frequencies.items()):
        print(f"f_b{band:02d}_{'hi' if side else 'lo'}_ghz = {frequency / 1e9:.5f}")
    nearest = min(settings, key=lambda key: abs(settings[key][0] - TARGET_POWER_HZ))
    print(f"fmin_ghz = {lowest / 1e9:.5f}")
    print(f"fmax_ghz = {highest / 1e9:.5f}")
    print(f"overlap_pct = {overlap:.3f}")
    print(f"power_mw = {1e3 * vdd * settings[nearest][1]:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError) as error:
        print(f"dco range failed: {error}", file=sys.stderr)
        sys.exit(1)
