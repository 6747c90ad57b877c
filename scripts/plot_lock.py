"""Lock transient of the transistor loop at tt from its run folder: doc/plots/lock_tt.png."""

import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gista import measure  # noqa: E402

GEAR_NAMES = ["coarse", "acceleration", "fine"]


def phase_errors(folder, vdd):
    """fbc rise less ref rise at each reference edge, in ps (positive: feedback late)."""
    wave = measure.read_columns(folder / "loop_phase.txt", ["ref", "fb", "fbc", "bb", "en", "rstdiv"])
    refs = measure.crossings(wave["time"], wave["ref"], vdd / 2, "rise")
    fbcs = measure.crossings(wave["time"], wave["fbc"], vdd / 2, "rise")
    times, errors = [], []
    for ref in refs[refs > 2e-9]:
        near = fbcs[np.abs(fbcs - ref) < 2e-9]
        if near.size:
            times.append(ref)
            errors.append(1e12 * (near[np.argmin(np.abs(near - ref))] - ref))
    return np.array(times), np.array(errors)


def main():
    # the run of `make test`, else the run of `make loop`
    runs = [ROOT / "build/signoff/gista/spec/loop/tt/loop", ROOT / "build/signoff/gista.sim.loop/spec/loop/tt/loop"]
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else next((run for run in runs if run.exists()), runs[0])
    vdd = float(sys.argv[2]) if len(sys.argv) > 2 else 0.7
    rows = measure.read_controller_log(folder / "ctrl_log.csv")
    times, errors = phase_errors(folder, vdd)
    first = rows[0]["time_ps"] * 1e-12 - 4e-9

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.0), dpi=100, sharex=True)
    top.plot((times - first) * 250e6, errors, "o-", ms=3)
    top.axhspan(-100, 100, color="0.9", zorder=0, label="slice 3 at 5.0 GHz")
    top.set_ylabel("fbc minus ref (ps)")
    top.set_title("Transistor loop at tt, schematic (loop bench)")
    top.grid(True, alpha=0.3)
    top.legend(fontsize=8)

    edges = [row["edge"] for row in rows]
    bottom.step(edges, [row["integral"] / 1024 for row in rows], where="post", label="I (LSB)")
    for gear, name in enumerate(GEAR_NAMES):
        marked = [row["edge"] for row in rows if row["gear"] == gear]
        if marked:
            bottom.plot(marked, [rows[0]["integral"] / 1024 - 2 - gear] * len(marked), "|", ms=8, label=name)
    bottom.set_xlabel("reference cycle")
    bottom.set_ylabel("integral code")
    bottom.grid(True, alpha=0.3)
    bottom.legend(fontsize=8, ncol=2)
    figure.tight_layout()
    out = ROOT / "doc" / "plots" / "lock_tt.png"
    figure.savefig(out)
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
