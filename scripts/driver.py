#!/usr/bin/env python3
"""Output duty cycle of drv on the DCO's own clocks, over fixed mismatch seeds."""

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

# search runs are short because only ck's period is needed
SEARCH_STOP = 2.5e-9
SEARCH_SETTLE = 1.0e-9
DUTY_STOP = 3.5e-9
DUTY_SETTLE = 1.5e-9


def deck(header, netlist, band, fine, stop, vdd):
    return "\n".join([
        f"driver bench at band {band} fine {fine}",
        f'.include "{header}"',
        f'.include "{netlist}"',
        "vdd vdd 0 {vdd}",
        "",
        "* the ring starts from rest when en rises",
        "ven en 0 pwl(0 0 20p 0 40p {vdd})",
        *tuning.dco_codes(band, fine, vdd),
        "",
        f"x1 en {tuning.dco_ports()} ck ckb vdd 0 dco",
        "x2 ck ckb out vdd 0 drv",
        "cw_ck ck 0 {cwire*cscale}",
        "cw_ckb ckb 0 {cwire*cscale}",
        "cl out 0 {20f*cscale}",
        "",
        ".save v(ck) v(out)",
        ".control",
        f"tran 1p {stop:.4g}",
        "wrdata wave.txt v(ck) v(out)",
        ".endc",
        ".end",
        "",
    ])


def simulate(folder, header, netlist, band, fine, stop, vdd):
    sim.run_ngspice(deck(header, netlist, band, fine, stop, vdd), folder)
    return sim.read_wrdata(Path(folder) / "wave.txt", ["ck", "out"], stop=stop)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    vdd = float(os.environ["SIGNOFF_VDD"])
    cells = netlist.read_text()

    # code search without mismatch
    found = {}

    def frequency(code):
        if code not in found:
            band, fine = code
            wave = simulate(folder / f"search_b{band}_f{fine}", header, netlist, band, fine, SEARCH_STOP, vdd)
            found[code] = sim.clock(wave["time"], wave["ck"], vdd / 2, SEARCH_SETTLE)[1]
        return found[code]

    band, fine, _, _ = tuning.preset_code(lambda band, fine: frequency((band, fine)), TARGET_HZ)
    f_hz = frequency((band, fine))

    # fixed mismatch seeds, one after another
    duties = []
    for seed in SEEDS:
        copy = folder / f"cells_seed{seed:02d}.spice"
        copy.write_text(sim.add_mismatch(cells, np.random.default_rng(seed), SIGMA_MV))
        wave = simulate(folder / f"seed{seed:02d}", header, copy, band, fine, DUTY_STOP, vdd)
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
    print(f"f_ghz = {f_hz / 1e9:.4f}")
    sim.print_cpu()


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, MeasureError, KeyError, OSError) as error:
        print(f"driver bench failed: {error}", file=sys.stderr)
        sys.exit(1)
