#!/usr/bin/env python3
"""Cold starts and the preset-error sweep of the model bench on the synthetic plants of gista/plant.py
(scales 0.65, 1.0 and 1.5), with no transistor run; one line of results for each plant."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gista import model, plant  # noqa: E402
from gista.measure import MeasureError  # noqa: E402

SCALES = (0.65, 1.0, 1.5)
LARGEST = 176


def main():
    folder = ROOT / "build" / "model_sweep"
    binary = model.build_harness(folder / "build")
    for scale in SCALES:
        runs = folder / f"scale_{scale:.2f}"
        runs.mkdir(parents=True, exist_ok=True)
        parameters = runs / "plant.params"
        plant.write(parameters, plant.parameters(scale=scale))
        rows = model.cold_starts(binary, runs, parameters) + model.preset_sweep(binary, runs, parameters, LARGEST)
        worst, failed = model.lock_summary(rows)
        unheld = [row for row in rows if row["result"] == 0 and not row["held"]]
        locked = [row["lock_s"] for row in rows if row["result"] == 0]
        print(f"scale {scale:.2f}: {len(rows)} starts, {len(failed)} never locked, {len(unheld)} lost lock "
              f"after the bring-up, slowest lock {max(locked) * 1e6:.2f} us")
        for row in failed + unheld:
            print(f"  {row['name']}: result {row['result']}, held {row['held']}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"model sweep failed: {error}", file=sys.stderr)
        sys.exit(1)
