"""Minutes that each bench's runs took in a signoff run, from the run folders.

Each run is one single-threaded ngspice job, or a command that runs such jobs one after
another. A deck run's wall time is taken from its deck to the last write of its log, and a
command's from its header to the last write of its log. CPU time is what the run printed: the
command benches print the CPU seconds of their simulator runs so far, and every deck prints ngspice's
`rusage time` (analysis CPU time since the last reset) before each reset and at its end, so a
deck's lines add up.
"""

import re
import sys
from collections import defaultdict
from pathlib import Path

COMMAND_CPU = re.compile(r"^(?:ngspice|simulator) cpu seconds: *([0-9.eE+-]+)", re.M)
DECK_CPU = re.compile(r"^Total analysis time \(seconds\) = *([0-9.eE+-]+)", re.M)


def runs(folder):
    """(bench, run, wall seconds, cpu seconds or None) for each run folder."""
    found = []
    for run in sorted(Path(folder).glob("spec/*/*")):
        if not run.is_dir():
            continue
        for start, end in (("run.sp", "run.log"), ("header.spice", "command.log")):
            if (run / start).exists() and (run / end).exists():
                wall = (run / end).stat().st_mtime - (run / start).stat().st_mtime
                log = (run / end).read_text(errors="replace")
                if end == "run.log":
                    parts = DECK_CPU.findall(log)
                    cpu = sum(float(part) for part in parts) if parts else None
                else:
                    parts = COMMAND_CPU.findall(log)
                    cpu = float(parts[-1]) if parts else None
                found.append((run.parent.name, run.name, wall, cpu))
                break
    return found


def main_for(folder):
    found = runs(folder)
    if not found:
        print(f"no bench runs under {folder}")
        return 1
    wall, cpu, count = defaultdict(float), defaultdict(float), defaultdict(int)
    for bench, _, seconds, used in found:
        wall[bench] += seconds / 60
        cpu[bench] += (used or 0) / 60
        count[bench] += 1
    print(f"{'bench':12s} {'runs':>4s} {'wall min':>9s} {'cpu min':>8s}")
    for bench in sorted(wall):
        print(f"{bench:12s} {count[bench]:4d} {wall[bench]:9.1f} {cpu[bench]:8.1f}")
    silent = [f"{bench}/{run}" for bench, run, _, used in found if used is None]
    if silent:
        print(f"no CPU time printed by: {', '.join(silent)}")
        return 1
    return 0


def main():
    return main_for(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/gista")


if __name__ == "__main__":
    sys.exit(main())
