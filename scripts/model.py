#!/usr/bin/env python3
"""Model bench: the block parameters of the real-number model measured on transistors at this corner,
and the C bring-up run on the Verilator model with them."""

import math
import os
import statistics
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gista import fit, model, sim  # noqa: E402
from gista.measure import MeasureError  # noqa: E402
from gista.noise import budget, loop  # noqa: E402

PRINTED_BANDS = (0, 31)


def printed(name):
    """Every parameter is printed except the table, of which only bands 0 and 31 at their fine ends are."""
    match = fit.TABLE_NAME.match(name)
    if match is None:
        return True
    return int(match.group(1)) in PRINTED_BANDS and int(match.group(2)) in (0, fit.FINE_TOP)


def measure(folder, header, netlist, vdd):
    """Measure the block parameters in FOLDER/fit, write FOLDER/model.params and print them."""
    folder = Path(folder)
    values = fit.corner_parameters(folder / "fit", header, netlist, vdd)
    fit.write_parameters(folder / "model.params", values)
    for name, value in values.items():
        if printed(name):
            print(f"fit_{name} = {value:.9g}")
    return values


def model_runs(folder, parameters):
    """The bring-up on the Verilator model: cold starts, the preset sweep, the range and search
    cases; prints the model's figures."""
    runs = folder / "model_runs"
    runs.mkdir(parents=True, exist_ok=True)
    binary = model.build_harness(folder / "model_build")

    starts = model.cold_starts(binary, runs, parameters)
    band_code = max(1, round(statistics.median(row["band_code"] for row in starts)))
    sweep = model.preset_sweep(binary, runs, parameters, band_code)
    worst, failed = model.lock_summary(starts + sweep)
    unheld = [row for row in starts + sweep if row["result"] == 0 and not row["held"]]
    for row in failed + unheld:
        print(f"cold start {row['name']} did not lock and hold: result {row['result']}")
    nominal = [row for row in starts if row["error"] == 0]
    slowest = max(starts + sweep, key=lambda row: row["lock_s"] if row["result"] == 0 else 1.0)
    print(f"cold_starts = {len(starts) + len(sweep)}")
    print(f"cold_start_failures = {len(failed) + len(unheld)}")
    if worst is not None and not unheld:
        print(f"lock_time_us = {worst * 1e6:.3f}")
    print(f"slowest_start = {slowest['name']}")
    print(f"lock_time_nominal_us = {max(row['lock_s'] for row in nominal if row['result'] == 0) * 1e6:.3f}")
    print(f"bringup_locked = {int(all(row['result'] == 0 and row['held'] for row in nominal))}")

    result, error, state = model.range_case(binary, runs, parameters)
    print(f"range_result = {result}")
    print(f"bringup_range_error = {int(result == 1 and error == 1 and state == 7)}")
    probe, state, error = model.search_case(binary, runs, parameters)
    print(f"search_probe_ghz = {probe / 1e9:.4f}")
    print(f"search_probe_all_ghz = {max(row['probe_hz'] for row in starts + sweep) / 1e9:.4f}")
    return binary


def jitter_transfer(folder, binary, parameters, noise):
    """Bandwidth and peaking of fine gear at the tracking pair, with the corner's noise in the model."""
    runs = folder / "closed_loop"
    runs.mkdir(parents=True, exist_ok=True)
    result = loop.closed_loop(binary, runs, parameters, noise.model_noise(), noise.ref_jitter)
    for frequency, gain in zip(result["frequencies"], result["gains"]):
        print(f"transfer_{frequency / 1e6:.3f}mhz_db = {20 * math.log10(abs(gain)):.2f}")
    print(f"tone_rms_ps = {result['amplitude_s'] * (len(result['gains']) / 2) ** 0.5 * 1e12:.4f}")
    print(f"detector_rms_ps = {result['detector_rms_s'] * 1e12:.4f}")
    print(f"closed_loop_jitter_ps = {result['jitter_s'] * 1e12:.4f}")
    print(f"bw_mhz = {result['bandwidth_hz'] / 1e6:.3f}")
    print(f"peaking_db = {result['peaking_db']:.3f}")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    vdd = float(os.environ["SIGNOFF_VDD"])
    measure(folder, header, netlist, vdd)
    binary = model_runs(folder, folder / "model.params")
    noise = budget.corner_noise(folder / "noise", header, netlist, vdd)
    print(f"noise_dco_jitter_fs = {noise.oscillator.dco_jitter * 1e15:.3f}")
    print(f"noise_dco_flicker_hz2 = {noise.oscillator.dco_flicker:.4g}")
    print(f"noise_sigma_det_fs = {noise.detector_jitter * 1e15:.2f}")
    print(f"noise_sigma_ref_fs = {noise.ref_jitter * 1e15:.2f}")
    jitter_transfer(folder, binary, folder / "model.params", noise)
    sim.print_cpu("simulator")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, MeasureError, KeyError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
