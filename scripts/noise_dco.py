#!/usr/bin/env python3
"""DCO phase noise by source at one corner (estimates on BSIM-CMG's default noise coefficients)."""

import math
import os
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from gista import sim  # noqa: E402
from gista.measure import MeasureError  # noqa: E402
from gista.noise import dco  # noqa: E402

OFFSETS = {"1mhz": 1e6, "10mhz": 1e7, "100mhz": 1e8}


def figures(result):
    """Every printed figure of one estimate, by name."""
    values = {
        "f0_ghz": result.f0 / 1e9,
        "code_band": result.band,
        "code_fine": result.fine,
        "code_prop": result.prop,
    }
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
        "isf_linearity_a1_pct": 100 * result.linearity["a1"],
        "isf_linearity_vring_pct": 100 * result.linearity["vring"],
        "isf_sign_phase": result.sign[0],
        "isf_sign_rad_per_fc": result.sign[1] * 1e-15,
    })
    return values


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    vdd = float(os.environ["SIGNOFF_VDD"])

    result = dco.estimate(folder, header, netlist, vdd)
    for name, value in figures(result).items():
        print(f"{name} = {value:.6g}")
    sim.print_cpu()
    used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"cpu minutes: {sum(usage.ru_utime + usage.ru_stime for usage in used) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, MeasureError, KeyError, OSError) as error:
        print(f"dco noise bench failed: {error}", file=sys.stderr)
        sys.exit(1)
