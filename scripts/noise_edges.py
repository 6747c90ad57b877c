#!/usr/bin/env python3
"""Timing noise of the detector's decision and of the receiver's ref edge at one corner (estimates)."""

import os
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from gista import sim  # noqa: E402
from gista.noise import edges, fixture  # noqa: E402


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    vdd = float(os.environ["SIGNOFF_VDD"])

    detector, receiver = edges.measure(folder, header, netlist, vdd)

    print("estimates on BSIM-CMG's default noise coefficients, first order: each stage static at mid-transition")
    for label, budget in (("det", detector), ("ref", receiver)):
        print(f"sigma_{label}_fs = {budget.sigma * 1e15:.2f}")
        for part in budget.parts:
            print(f"{label}_{part.name}_fs = {part.sigma * 1e15:.2f}")
            print(f"{label}_{part.name}_noise_mv = {part.noise * 1e3:.3f}")
            print(f"{label}_{part.name}_slew_v_per_ns = {abs(part.slew) * 1e-9:.2f}")
        print(f"window_{label}_fs = {budget.window * 1e15:.2f}")
        print(f"largest part of the {budget.name}: {budget.largest().name}")

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(used.ru_utime + used.ru_stime) / 60:.2f}")
    sim.print_cpu()


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, edges.NoiseError, fixture.FixtureError, KeyError, OSError) as error:
        print(f"noise_edges bench failed: {error}", file=sys.stderr)
        sys.exit(1)
