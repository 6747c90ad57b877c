"""Minutes of simulation that each bench took in a signoff run, from the runs' own logs."""

import re
import sys
from collections import defaultdict
from pathlib import Path

ELAPSED = re.compile(r"^Total elapsed time \(seconds\) = ([0-9.eE+-]+)", re.M)
COMMAND = re.compile(r"^ngspice cpu seconds: ([0-9.eE+-]+)", re.M)


def minutes(folder):
    totals = defaultdict(float)
    runs = defaultdict(int)
    for log in sorted(Path(folder).glob("spec/*/*/*.log")):
        bench = log.parts[-3]
        text = log.read_text(errors="replace")
        found = [float(value) for value in COMMAND.findall(text)] or [float(value) for value in ELAPSED.findall(text)]
        if found:
            totals[bench] += sum(found) / 60
            runs[bench] += 1
    return totals, runs


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else "build/signoff/gista"
    totals, runs = minutes(folder)
    if not totals:
        print(f"no bench logs with timing under {folder}")
        return 1
    for bench in sorted(totals):
        print(f"{bench:12s} {totals[bench]:7.1f} min over {runs[bench]} runs")
    return 0


if __name__ == "__main__":
    sys.exit(main())
