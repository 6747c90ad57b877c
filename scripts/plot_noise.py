"""Phase noise by source and the model's closed loop from make phase-noise: doc/plots/phase_noise_CORNER.png."""

import argparse
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

LABELS = {"ring_thermal": "ring, thermal", "ring_flicker": "ring, flicker", "vring_thermal": "header, thermal",
          "vring_flicker": "header, flicker", "detector": "detector (white, no loop)",
          "reference": "reference edge (white, no loop)", "open_loop_total": "DCO and edges, no loop"}


def read_tables(path):
    """The open-loop table and the closed-loop table of a phase_noise.csv."""
    text = [line for line in Path(path).read_text().splitlines() if not line.startswith("#")]
    blank = text.index("")
    tables = []
    for block in (text[:blank], text[blank + 1:]):
        names = block[0].split(",")
        values = np.array([[float(cell) for cell in line.split(",")] for line in block[1:]])
        tables.append({name: values[:, index] for index, name in enumerate(names)})
    return tables


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="ss")
    parser.add_argument("table", nargs="?", help="phase_noise.csv (default build/phase_noise/CORNER/phase_noise.csv)")
    options = parser.parse_args()
    path = Path(options.table) if options.table else ROOT / "build" / "phase_noise" / options.corner / "phase_noise.csv"
    open_loop, closed = read_tables(path)

    figure, axes = plt.subplots(figsize=(6.4, 4.4), dpi=100)
    for name, label in LABELS.items():
        style = "k--" if name == "open_loop_total" else "-"
        axes.semilogx(open_loop["offset_hz"], open_loop[name], style, label=label, lw=1.2)
    axes.semilogx(closed["offset_hz"], closed["closed_loop_model"], "k-", lw=1.8, label="closed loop (model)")
    axes.axvspan(10e3, 125e6, color="0.93", zorder=0)
    axes.set_xlim(1e3, 1e9)
    axes.set_ylim(-180, -40)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L (dBc/Hz)")
    axes.set_title(f"Phase noise by source at {options.corner}, estimate (noise bench, schematic and model)", fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    out = ROOT / "doc" / "plots" / f"phase_noise_{options.corner}.png"
    figure.savefig(out)
    print(out)


if __name__ == "__main__":
    main()
