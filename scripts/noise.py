#!/usr/bin/env python3
"""Noise bench: the corner's noise budget on transistors, then the real-number model's closed-loop
jitter with it at the tracking pair. Every figure is an estimate on BSIM-CMG's default noise
coefficients, because the ASAP7 cards set none of their own."""

import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gista import fit, model, sim  # noqa: E402
from gista.measure import MeasureError  # noqa: E402
from gista.noise import budget, dco, loop  # noqa: E402

OFFSETS = {"1mhz": 1e6, "10mhz": 1e7, "100mhz": 1e8}


def figures(result):
    """Every printed figure of the DCO's estimate, by name."""
    values = {"f0_ghz": result.f0 / 1e9, "code_band": result.band, "code_fine": result.fine, "code_prop": result.prop}
    for source in dco.SOURCES + ("total",):
        for name, offset in OFFSETS.items():
            values[f"l_{source}_{name}_dbc"] = 10 * math.log10(result.ssb(source, offset))
    values.update({
        "dco_jitter_fs": result.dco_jitter * 1e15,
        "dco_flicker_hz2": result.dco_flicker,
        "kick_fc": result.kick_charge * 1e15,
        "kick_share_pct": 100 * result.kick_charge / result.swing_charge,
        "swing_charge_fc": result.swing_charge * 1e15,
        "gamma_rms_a1": result.gamma_rms,
        "isf_sign_phase": result.sign[0],
        "isf_sign_rad_per_fc": result.sign[1] * 1e-15,
    })
    return values


def print_sources(noise):
    for name, value in figures(noise.oscillator).items():
        print(f"{name} = {value:.6g}")
    print(f"sigma_det_fs = {noise.detector_jitter * 1e15:.2f}")
    print(f"sigma_ref_fs = {noise.ref_jitter * 1e15:.2f}")
    print(f"sigma_det_static_fs = {noise.detector.sigma * 1e15:.2f}")
    print(f"sigma_ref_static_fs = {noise.receiver.sigma * 1e15:.2f}")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    vdd = float(os.environ["SIGNOFF_VDD"])

    noise = budget.corner_noise(folder / "sources", header, netlist, vdd)
    print_sources(noise)
    # levels for make phase-noise, which plots them beside the closed loop
    budget.write_open_loop(folder / "open_loop.json", noise.open_loop())
    power = budget.dco_power(folder / "power", header, netlist, noise.oscillator.band, noise.oscillator.fine, vdd)
    print(f"dco_power_mw = {power * 1e3:.3f}")

    values = fit.corner_parameters(folder / "fit", header, netlist, vdd)
    fit.write_parameters(folder / "model.params", values)
    binary = model.build_harness(folder / "model_build")
    runs = folder / "closed_loop"
    runs.mkdir(parents=True, exist_ok=True)
    result = loop.noise_run(binary, runs, folder / "model.params", noise.model_noise(), noise.ref_jitter)
    jitter = result["jitter_s"]

    print("estimate: model closed loop with the noise above, 10 kHz to 125 MHz")
    print(f"rj_ps = {jitter * 1e12:.4f}")
    print(f"detector_rms_ps = {result['detector_rms_s'] * 1e12:.4f}")
    print(f"fom_db = {budget.figure_of_merit(jitter, power):.2f}")
    sim.print_cpu("simulator")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, MeasureError, KeyError, OSError) as error:
        print(f"noise bench failed: {error}", file=sys.stderr)
        sys.exit(1)
