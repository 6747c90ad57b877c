#!/usr/bin/env python3
"""Fine bank linearity and prop steps near 5.0 GHz, at the corner's wire load and at twice it."""

import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gista import sim, tuning  # noqa: E402
from gista.measure import MeasureError  # noqa: E402

TARGET_HZ = 5.0e9
WIRE_FACTORS = (1, 2)
FINE_BITS = 8
FINE_MID = 128
PROP_STEP = 12
PROP_UNIT = 2e-5

# the search's 1.2 ns window resolves about 80 ppm, 0.4 LSB at ff, so every setting here is timed
# over 3.2 ns
LINEARITY_STOP = 4.2e-9


def carries():
    """Fine codes on both sides of every major carry, from 0 -> 1 to 127 -> 128."""
    return [(2 ** bit - 1, 2 ** bit) for bit in range(FINE_BITS)]


def settings(band):
    """(band, fine, prop) of every measured setting: the carries, the ends, the prop steps and the next band."""
    codes = [(band, 0, tuning.PROP_REST)]
    for below, above in carries():
        for fine in (below, above):
            if (band, fine, tuning.PROP_REST) not in codes:
                codes.append((band, fine, tuning.PROP_REST))
    codes.append((band, 2 ** FINE_BITS - 1, tuning.PROP_REST))
    for prop in (tuning.PROP_REST - PROP_STEP, tuning.PROP_REST + PROP_STEP):
        codes.append((band, FINE_MID, prop))
    codes.append((band + 1, 0, tuning.PROP_REST))
    return codes


def linearity(frequency):
    """Mean LSB (Hz) and the DNL (LSB) of each major carry, from fine code to Hz at prop rest."""
    top = 2 ** FINE_BITS - 1
    lsb = (frequency[top] - frequency[0]) / top
    if not lsb > 0:
        raise MeasureError("the fine bank does not raise the frequency")
    return lsb, {above: (frequency[above] - frequency[below]) / lsb - 1 for below, above in carries()}


def prop_steps_ppm(low, rest, high):
    """Steps from prop at rest to rest + 12 and to rest - 12, in ppm of the frequency at rest."""
    return 1e6 * (high - rest) / rest, 1e6 * (rest - low) / rest


def figures(codes, frequencies, factor):
    """Figures at `factor` times the wire load, from the settings and their frequencies."""
    if len(frequencies) != len(codes):
        raise MeasureError(f"{len(frequencies)} frequencies for {len(codes)} settings")
    if not all(math.isfinite(value) and value > 0 for value in frequencies):
        raise MeasureError("a setting has no valid frequency")
    by_code = dict(zip(codes, frequencies))
    band = codes[0][0]
    fine = {code[1]: value for code, value in by_code.items() if code[0] == band and code[2] == tuning.PROP_REST}
    lsb, dnl = linearity(fine)
    rest = fine[FINE_MID]
    low = by_code[band, FINE_MID, tuning.PROP_REST - PROP_STEP]
    high = by_code[band, FINE_MID, tuning.PROP_REST + PROP_STEP]
    up, down = prop_steps_ppm(low, rest, high)
    span = fine[2 ** FINE_BITS - 1] - fine[0]
    overlap = 100 * (fine[2 ** FINE_BITS - 1] - by_code[band + 1, 0, tuning.PROP_REST]) / span
    ideal = 1e6 * PROP_STEP * PROP_UNIT
    return {
        f"dnl_max_lsb_w{factor}": max(abs(value) for value in dnl.values()),
        **{f"dnl_{code}_lsb_w{factor}": value for code, value in dnl.items()},
        f"lsb_ppm_w{factor}": 1e6 * lsb / rest,
        f"span_ppm_w{factor}": 1e6 * span / rest,
        f"overlap_pct_w{factor}": overlap,
        f"prop_up_ppm_w{factor}": up,
        f"prop_down_ppm_w{factor}": down,
        f"prop_unit_ppm_w{factor}": (up + down) / (2 * PROP_STEP),
        f"prop_up_of_ideal_w{factor}": up / ideal,
        f"prop_down_of_ideal_w{factor}": down / ideal,
    }


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    vdd = float(os.environ["SIGNOFF_VDD"])
    cwire = float(os.environ["SIGNOFF_CWIRE"])

    # the loop's band, then every setting from rest in a run of its own
    found = {}
    band, _, _, _, _ = tuning.search(folder, header, netlist, vdd, TARGET_HZ, found)
    band = min(band, tuning.BANDS - 2)
    codes = settings(band)
    print(f"band = {band}")

    worst = []
    for factor in WIRE_FACTORS:
        frequencies = []
        for code in codes:
            run = folder / f"w{factor}_b{code[0]:02d}_f{code[1]:03d}_p{code[2]:02d}"
            frequencies.append(tuning.frequency_at(run, header, netlist, *code[:2], vdd, code[2],
                                                   None if factor == 1 else factor * cwire,
                                                   LINEARITY_STOP))
        figures_here = figures(codes, frequencies, factor)
        for name, value in figures_here.items():
            print(f"{name} = {value:.4f}")
        worst.append(figures_here[f"dnl_max_lsb_w{factor}"])
    print(f"dnl_max_lsb = {max(worst):.4f}")
    sim.print_cpu()


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, MeasureError, KeyError, OSError) as error:
        print(f"fine bank bench failed: {error}", file=sys.stderr)
        sys.exit(1)
