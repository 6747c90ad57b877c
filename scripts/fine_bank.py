#!/usr/bin/env python3
"""Fine bank linearity, the fine bits' weights and the prop unit near 5.0 GHz, at the corner's wire load and at twice it."""

import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gista import fit, sim, tuning  # noqa: E402
from gista.measure import MeasureError  # noqa: E402

TARGET_HZ = 5.0e9
WIRE_FACTORS = (1, 2)
FINE_BITS = fit.FINE_BITS
FINE_MID = 128
PROP_CODES = (fit.PROP_REST, 0, 2 ** fit.PROP_BITS - 1)


def carries():
    """Fine codes on both sides of every major carry, from 0 -> 1 to 127 -> 128."""
    return [(2 ** bit - 1, 2 ** bit) for bit in range(FINE_BITS)]


def settings():
    """(fine, prop) of the settled run: prop at rest and at both ends at mid fine, where the ring
    settles first, then both sides of every carry and the ends at prop rest."""
    fine = sorted({0, 2 ** FINE_BITS - 1, *(code for pair in carries() for code in pair)})
    return [(FINE_MID, prop) for prop in PROP_CODES] + [(code, fit.PROP_REST) for code in fine]


def linearity(frequency):
    """Mean LSB (Hz) and the DNL (LSB) of each major carry, from fine code to Hz at prop rest."""
    top = 2 ** FINE_BITS - 1
    lsb = (frequency[top] - frequency[0]) / top
    if not lsb > 0:
        raise MeasureError("the fine bank does not raise the frequency")
    return lsb, {above: (frequency[above] - frequency[below]) / lsb - 1 for below, above in carries()}


def figures(codes, frequencies, factor):
    """Figures at `factor` times the wire load, from the settings of `settings()` and their frequencies."""
    if len(frequencies) != len(codes):
        raise MeasureError(f"{len(frequencies)} frequencies for {len(codes)} settings")
    if not all(math.isfinite(value) and value > 0 for value in frequencies):
        raise MeasureError("a setting has no valid frequency")
    count = len(PROP_CODES)
    rest, bottom, top = frequencies[:count]
    unit = (top - bottom) / ((2 ** fit.PROP_BITS - 1) * rest)
    if not unit > 0:
        raise MeasureError(f"the prop bank does not raise the frequency ({bottom:.6g} to {top:.6g} Hz)")
    fine = {code: value for (code, _), value in zip(codes[count:], frequencies[count:])}
    lsb, dnl = linearity(fine)
    rest = fine[FINE_MID]
    bits, bow = fit.fine_weights({code: fine[code] for code in fit.FINE_WEIGHT_CODES})
    span = fine[2 ** FINE_BITS - 1] - fine[0]
    return {
        f"dnl_max_lsb_w{factor}": max(abs(value) for value in dnl.values()),
        **{f"dnl_{code}_lsb_w{factor}": value for code, value in dnl.items()},
        f"lsb_ppm_w{factor}": 1e6 * lsb / rest,
        f"span_ppm_w{factor}": 1e6 * span / rest,
        f"prop_unit_ppm_w{factor}": 1e6 * unit,
        **{f"fine_weight{bit}_lsb_w{factor}": 255 * weight for bit, weight in enumerate(bits)},
        f"fine_bow_w{factor}": bow,
    }


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    vdd = float(os.environ["SIGNOFF_VDD"])
    cwire = float(os.environ["SIGNOFF_CWIRE"])

    # at each wire load the band the loop would use there, then one settled run of every setting
    codes = settings()
    found = {}
    for factor in WIRE_FACTORS:
        load = None if factor == 1 else factor * cwire
        band, low, high = tuning.search_band(folder / f"w{factor}_search", header, netlist, vdd, TARGET_HZ, load)
        print(f"band_w{factor} = {band}")
        guesses = [fit.period_guess(low, high, fine) for fine, _ in codes]
        frequencies, drift, _ = fit.settled_run(folder / f"w{factor}_b{band:02d}", header, netlist, vdd, band, codes,
                                                guesses, load)
        found[factor] = figures(codes, frequencies, factor)
        found[factor][f"drift_ppm_per_ns_w{factor}"] = drift * 1e-3
        for name, value in found[factor].items():
            print(f"{name} = {value:.4f}")
    units = [found[factor][f"prop_unit_ppm_w{factor}"] for factor in WIRE_FACTORS]
    print(f"prop_unit_change_pct = {100 * abs(units[1] / units[0] - 1):.3f}")
    print(f"dnl_max_lsb = {max(found[factor][f'dnl_max_lsb_w{factor}'] for factor in WIRE_FACTORS):.4f}")
    sim.print_cpu()


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, MeasureError, KeyError, OSError) as error:
        print(f"fine bank bench failed: {error}", file=sys.stderr)
        sys.exit(1)
