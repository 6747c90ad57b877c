#!/usr/bin/env python3
"""Output duty cycle of drv inside the loop's clock fanout, over fixed mismatch seeds."""

import csv
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from gista import sim, tuning  # noqa: E402
from gista.measure import MeasureError  # noqa: E402

TARGET_HZ = 5.0e9
SEEDS = range(1, 21)
SIGMA_MV = 12.0
DUTY_STOP = 2.6e-9
DUTY_SETTLE = 1.0e-9


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    vdd = float(os.environ["SIGNOFF_VDD"])
    cells = netlist.read_text()

    # code search without mismatch, as in the loop bench
    band, fine, _, _, f_code = tuning.search(folder, header, netlist, vdd, TARGET_HZ)

    # fixed mismatch seeds, one after another
    duties = []
    for seed in SEEDS:
        copy = folder / f"cells_seed{seed:02d}.spice"
        copy.write_text(sim.add_mismatch(cells, np.random.default_rng(seed), SIGMA_MV))
        wave = tuning.simulate(folder / f"seed{seed:02d}", header, copy, band, fine, vdd, DUTY_STOP, ("ck", "xload.out"))
        duty, f_seed = sim.clock(wave["time"], wave["out"], vdd / 2, DUTY_SETTLE)
        duties.append((seed, duty, f_seed))

    with open(folder / "duty_by_seed.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["seed", "duty_pct", "f_ghz"])
        writer.writerows((seed, f"{duty:.3f}", f"{f_seed / 1e9:.4f}") for seed, duty, f_seed in duties)

    values = [duty for _, duty, _ in duties]
    print(f"duty_min_pct = {min(values):.3f}")
    print(f"duty_max_pct = {max(values):.3f}")
    print(f"code_band = {band}")
    print(f"code_fine = {fine}")
    print(f"f_ghz = {f_code / 1e9:.4f}")
    sim.print_cpu()


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, MeasureError, KeyError, OSError) as error:
        print(f"driver bench failed: {error}", file=sys.stderr)
        sys.exit(1)
