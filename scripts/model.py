#!/usr/bin/env python3
"""Model bench: the block parameters of the real-number model, measured on transistors at this corner."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gista import fit, sim  # noqa: E402
from gista.measure import MeasureError  # noqa: E402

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


def main():
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    vdd = float(os.environ["SIGNOFF_VDD"])
    measure(folder, header, netlist, vdd)
    sim.print_cpu()


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, MeasureError, KeyError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
