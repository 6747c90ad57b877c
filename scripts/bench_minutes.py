"""Minutes that each bench's runs took in a signoff run, from the run folders, against the CPU
budget of each bench and of the whole run.

Each run is one single-threaded ngspice job, or a command that runs such jobs one after
another. A deck run's wall time is taken from its deck to the last write of its log, and a
command's from its header to the last write of its log. CPU time is what the run printed: the
command benches print the CPU seconds of their simulator runs so far, and every deck prints ngspice's
`rusage time` (analysis CPU time since the last reset) before each reset and at its end, so a
deck's lines add up. The run's own wall time is taken from the folder's `.signoff` marker, which
signoff writes as it empties the folder, to its `report.json`, which it writes last.
"""

import re
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "gista.toml"

# CPU minutes summed over every run of a bench: the larger of each bench's CPU minutes in two whole
# runs on 8 cores (376 and 271 CPU minutes in all, 49.8 and 36.7 minutes wall for the sign-off),
# with about 15 % added and rounded to a whole minute
BUDGETS = {
    "loop": 120, "model": 70, "noise": 22, "window": 25, "mmd": 30, "dco": 47, "fine": 42, "bbpd": 20,
    "fcnt": 13, "fcnt_hold": 5, "fcnt_rating": 10, "presc23": 4, "driver": 23, "refrx": 4, "drv": 1, "logic": 3,
}
CORES = 8
RUN_MINUTES = 60
TOTAL_BUDGET = CORES * RUN_MINUTES

COMMAND_CPU = re.compile(r"^(?:ngspice|simulator) cpu seconds:(.*)$", re.M)
DECK_CPU = re.compile(r"^Total analysis time \(seconds\) =(.*)$", re.M)


class MinutesError(RuntimeError):
    pass


def seconds(text):
    """The number after a CPU line's label; anything else on the line fails."""
    try:
        value = float(text.strip())
    except ValueError:
        raise MinutesError(f"unreadable CPU seconds {text.strip()!r}") from None
    if not value >= 0:
        raise MinutesError(f"negative CPU seconds {text.strip()!r}")
    return value


def cpu_seconds(log, deck):
    """CPU seconds of a run's log, None if it printed none; a garbled line fails."""
    if deck:
        parts = [seconds(part) for part in DECK_CPU.findall(log)]
        return sum(parts) if parts else None
    parts = [seconds(part) for part in COMMAND_CPU.findall(log)]
    return parts[-1] if parts else None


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
                try:
                    cpu = cpu_seconds(log, end == "run.log")
                except MinutesError as error:
                    raise MinutesError(f"{run.parent.name}/{run.name}: {error}") from None
                found.append((run.parent.name, run.name, wall, cpu))
                break
    return found


def unbudgeted(config=CONFIG, budgets=BUDGETS):
    """Benches of the configuration that have no budget."""
    with open(config, "rb") as handle:
        names = [bench["name"] for bench in tomllib.load(handle).get("bench", [])]
    return [name for name in names if name not in budgets]


def table(found, budgets=BUDGETS):
    """Runs, wall minutes, CPU minutes and budget of each bench, and whether it is over."""
    wall, cpu, count = defaultdict(float), defaultdict(float), defaultdict(int)
    for bench, _, elapsed, used in found:
        wall[bench] += elapsed / 60
        cpu[bench] += (used or 0) / 60
        count[bench] += 1
    missing = sorted(bench for bench in count if bench not in budgets)
    if missing:
        raise MinutesError(f"no budget for bench {', '.join(missing)}")
    return [{"bench": bench, "runs": count[bench], "wall": wall[bench], "cpu": cpu[bench],
             "budget": budgets[bench], "over": cpu[bench] > budgets[bench]} for bench in sorted(count)]


def run_wall_minutes(folder):
    """Wall minutes of the signoff run that filled `folder`."""
    marker, report = Path(folder) / ".signoff", Path(folder) / "report.json"
    for path in (marker, report):
        if not path.exists():
            raise MinutesError(f"{path} is missing, so the run's wall time is not known")
    elapsed = report.stat().st_mtime - marker.stat().st_mtime
    if elapsed < 0:
        raise MinutesError(f"{report} is older than {marker}")
    return elapsed / 60


def mark(over):
    return "  over" if over else ""


def main_for(folder, config=CONFIG, budgets=BUDGETS):
    try:
        found = runs(folder)
        if not found:
            print(f"no bench runs under {folder}")
            return 1
        lines = table(found, budgets)
    except MinutesError as error:
        print(f"bench minutes failed: {error}")
        return 1

    print(f"{'bench':12s} {'runs':>4s} {'wall min':>9s} {'cpu min':>8s} {'budget':>7s}")
    for line in lines:
        print(f"{line['bench']:12s} {line['runs']:4d} {line['wall']:9.1f} {line['cpu']:8.1f} "
              f"{line['budget']:7.0f}{mark(line['over'])}")
    total = sum(line["cpu"] for line in lines)
    print(f"{'total':12s} {sum(line['runs'] for line in lines):4d} {'':9s} {total:8.1f} "
          f"{TOTAL_BUDGET:7.0f}{mark(total > TOTAL_BUDGET)}  ({RUN_MINUTES} minutes on {CORES} cores)")

    status = 0
    try:
        wall = run_wall_minutes(folder)
        print(f"{'signoff run':12s} {'':4s} {wall:9.1f} {'':8s} {RUN_MINUTES:7.0f}{mark(wall > RUN_MINUTES)}  (wall)")
    except MinutesError as error:
        print(f"no run wall time: {error}")
        status = 1
    missing = unbudgeted(config, budgets)
    if missing:
        print(f"benches of {config} with no budget: {', '.join(missing)}")
        status = 1
    silent = [f"{bench}/{run}" for bench, run, _, used in found if used is None]
    if silent:
        print(f"no CPU time printed by: {', '.join(silent)}")
        status = 1
    return status


def main():
    return main_for(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/gista")


if __name__ == "__main__":
    sys.exit(main())
