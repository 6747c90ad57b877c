"""DCO tuning curves at tt from the dco bench: doc/plots/dco_tuning_tt.png."""

import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^f_b(\d\d)_(lo|hi)_ghz = ([0-9.eE+-]+)$", re.M)
RUNS = ROOT / "build/signoff/gista.sim.dco/spec/dco"


def main():
    # --reuse plots the runs already in build/ without simulating again
    if "--reuse" not in sys.argv[1:]:
        done = subprocess.run(["signoff", "sim", "signoff/gista.toml", "dco", "--corner", "tt"], cwd=ROOT,
                              capture_output=True, text=True)
        if done.returncode != 0:
            print(done.stdout + done.stderr, file=sys.stderr)
            return 1
    logs = sorted(RUNS.glob("tt_temp_*/post.log"))
    if not logs:
        print(f"no dco runs under {RUNS}", file=sys.stderr)
        return 1
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for log in logs:
        found = {(int(band), end): float(value) for band, end, value in FIGURE.findall(log.read_text())}
        bands = sorted({band for band, _ in found})
        if len(bands) != 32 or any((band, end) not in found for band in bands for end in ("lo", "hi")):
            print(f"{log} holds no whole set of band frequencies", file=sys.stderr)
            return 1
        label = log.parent.name.replace("tt_temp_", "") + " C"
        axes.plot(bands, [found[band, "lo"] for band in bands], "o-", ms=3, label=f"fine 0, {label}")
        axes.plot(bands, [found[band, "hi"] for band in bands], "s--", ms=3, label=f"fine 255, {label}")
    axes.axhspan(4.0, 6.0, color="0.9", zorder=0)
    axes.set_xlabel("band code")
    axes.set_yscale("log")
    ticks = [2, 3, 4, 5, 6, 8, 10, 15]
    axes.set_yticks(ticks, [str(tick) for tick in ticks])
    axes.minorticks_off()
    axes.set_ylabel("frequency (GHz)")
    axes.set_title("DCO tuning at tt, schematic (dco bench)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    out = ROOT / "doc" / "plots" / "dco_tuning_tt.png"
    figure.savefig(out)
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
