#!/usr/bin/env python3
"""Phase noise by source and the model's closed-loop total at one corner, and the loop's own dither,
from a run folder of the noise bench (make phase-noise). Every figure is an estimate on BSIM-CMG's
default noise coefficients."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gista import sim  # noqa: E402
from gista.measure import MeasureError  # noqa: E402
from gista.noise import budget, loop  # noqa: E402

HARNESS = Path("model_build") / "obj_gista_harness" / "gista_harness"


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", help="the noise bench's run folder, as spec/noise/CORNER of a signoff sim")
    parser.add_argument("out", help="folder for phase_noise.csv and the noiseless run")
    options = parser.parse_args(arguments)
    bench, out = Path(options.bench).resolve(), Path(options.out).resolve()

    # the bench's own record, model and parameters
    levels = budget.read_open_loop(bench / "open_loop.json")
    _, error = loop.held_record(loop.read_log(bench / "closed_loop" / "noise.csv"))
    binary = bench / HARNESS
    if not binary.exists():
        raise MeasureError(f"{binary} was not built")

    # same loop, every noise source off
    out.mkdir(parents=True, exist_ok=True)
    dither = loop.noiseless_jitter(binary, out, bench / "model.params")

    frequency, density = loop.time_error_density(error)
    budget.write_phase_noise(out / "phase_noise.csv", levels, frequency, density)
    print("estimate: model closed loop, 10 kHz to 125 MHz")
    print(f"rj_ps = {loop.integrated_jitter(error) * 1e12:.4f}")
    print(f"dither_ps = {dither * 1e12:.4f}")
    print(out / "phase_noise.csv")
    sim.print_cpu("simulator")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError) as error:
        print(f"phase noise failed: {error}", file=sys.stderr)
        sys.exit(1)
