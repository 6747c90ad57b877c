"""DCO tuning curves at tt from the dco bench: doc/plots/dco_tuning_tt.png."""

import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"\bf_b(\d\d)_(lo|hi)_ghz=([0-9.eE+-]+)")


def main():
    done = subprocess.run(["signoff", "sim", "signoff/gista.toml", "dco", "--corner", "tt"], cwd=ROOT,
                          capture_output=True, text=True)
    runs = [line for line in done.stdout.split("\n") if line.startswith("dco tt")]
    if done.returncode != 0 or not runs:
        print(done.stdout + done.stderr, file=sys.stderr)
        return 1
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for line in runs:
        found = {(int(band), end): float(value) for band, end, value in FIGURE.findall(line)}
        bands = sorted({band for band, _ in found})
        if not bands or any((band, end) not in found for band in bands for end in ("lo", "hi")):
            print(f"the dco bench printed no whole set of band frequencies: {line[:200]}", file=sys.stderr)
            return 1
        temperature = re.search(r"temp=(\S+)", line)
        label = f"{temperature[1]} C" if temperature else "tt"
        axes.plot(bands, [found[band, "lo"] for band in bands], "o-", ms=3, label=f"fine 0, {label}")
        axes.plot(bands, [found[band, "hi"] for band in bands], "s--", ms=3, label=f"fine 255, {label}")
    axes.axhspan(4.0, 6.0, color="0.9", zorder=0)
    axes.set_xlabel("band code")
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
