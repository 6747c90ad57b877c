#!/usr/bin/env python3
"""Each leaf's shortest bench at the crossings of the specification's ranges that no corner
reaches, and the table of every figure those runs printed (doc/crossings.csv)."""

import argparse
import csv
import json
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/gista.toml"
FOLDER = ROOT / "build" / "crossings"
TABLE = ROOT / "doc" / "crossings.csv"
WORKERS = 2

# the capacitor crossings pin the corner's own temperature, because the rows with temperature
# ends would otherwise run every bench at both ends
CROSSINGS = {
    "ss_cold": ("ss", (("temp", "0"),)),
    "ff_hot_low": ("ff", (("temp", "110"), ("vdd", "0.665"))),
    "ss_cap_low": ("ss", (("cscale", "0.85"), ("temp", "110"))),
    "ff_cap_high": ("ff", (("cscale", "1.15"), ("temp", "0"))),
}

# leaf and its shortest bench, longest bench first so that the two workers end together
BENCHES = (
    ("mmd", "mmd"),
    ("window", "window"),
    ("dco", "dco"),
    ("bbpd", "bbpd"),
    ("fcnt", "fcnt_rating"),
    ("presc23", "presc23"),
    ("refrx", "refrx"),
    ("drv", "drv"),
)

COLUMNS = ("crossing", "bench", "leaf", "figure", "value", "row", "row_corners", "limit", "status", "commit")
FIGURE = re.compile(r"^([A-Za-z_]\w*) = (.*?)\s*$", re.M)
RUN_ERROR = re.compile(r"^\s*(error:.*|Error\b.*|.*simulation\(s\) aborted.*|.*Timestep too small.*)$", re.M)
TIMED_OUT = re.compile(r"time[- ]?out|timed out", re.I)
TABLE_HEADER = ("Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status")


class CrossingError(RuntimeError):
    pass


# runs

def command(bench, crossing, out):
    corner, overrides = CROSSINGS[crossing]
    line = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", "1", "--out", str(out)]
    for name, value in overrides:
        line += ["--at", f"{name}={value}"]
    return line


def revision():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0:
        raise CrossingError("git rev-parse failed")
    changed = subprocess.run(["git", "status", "--porcelain", "--", "spice", "bench", "signoff", "gista", "scripts"],
                             cwd=ROOT, capture_output=True, text=True).stdout.strip()
    return head.stdout.strip() + ("-dirty" if changed else "")


def run_one(bench, crossing, commit):
    """Run one bench at one crossing; its console goes to BENCH.console and its record to BENCH.json."""
    folder = FOLDER / crossing
    folder.mkdir(parents=True, exist_ok=True)
    line = command(bench, crossing, folder / bench)
    with open(folder / f"{bench}.console", "w") as console:
        process = subprocess.Popen(line, cwd=ROOT, stdout=console, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    record = {
        "command": line,
        "commit": commit,
        "exit": os.waitstatus_to_exitcode(status),
        "cpu_minutes": round((usage.ru_utime + usage.ru_stime) / 60, 2),
    }
    (folder / f"{bench}.json").write_text(json.dumps(record, indent=1) + "\n")
    print(f"{crossing} {bench}: exit {record['exit']}, {record['cpu_minutes']} CPU minutes", flush=True)
    return record


# reading what signoff sim left

def read_figures(text):
    """(name, value) of every 'name = number' line of a run's log, in order."""
    found = []
    for name, value in FIGURE.findall(text):
        try:
            found.append((name, float(value)))
        except ValueError:
            raise CrossingError(f"garbled figure line: {name} = {value}") from None
    return found


def read_values(path):
    """(row, where) to value from the values.csv of a signoff sim run."""
    try:
        with open(path, newline="") as stream:
            reader = csv.DictReader(stream)
            if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
                raise CrossingError(f"{path} has no row, where and value columns")
            values = {}
            for line in reader:
                try:
                    values[(line["row"], line["where"])] = float(line["value"])
                except (TypeError, ValueError):
                    raise CrossingError(f"{path}: garbled value for {line['row']}: {line['value']}") from None
    except OSError as error:
        raise CrossingError(f"cannot read {path}: {error}") from None
    return values


def read_statuses(path):
    """Row text to (limit, status) from the table.md of a signoff sim run."""
    try:
        lines = [line.strip() for line in Path(path).read_text().splitlines() if line.strip().startswith("|")]
    except OSError as error:
        raise CrossingError(f"cannot read {path}: {error}") from None
    cells = [[cell.strip() for cell in line.strip("|").split("|")] for line in lines]
    if len(cells) < 2 or tuple(cells[0]) != TABLE_HEADER:
        raise CrossingError(f"{path} has no table of rows")
    statuses = {}
    for row in cells[2:]:
        if len(row) != len(TABLE_HEADER) or not row[7]:
            raise CrossingError(f"{path}: garbled line: {' | '.join(row)}")
        statuses[row[0]] = (row[1], row[7])
    return statuses


def read_rows(config, root=ROOT):
    """BENCH.FIGURE to a list of rows (name, about, corners) in a configuration and its includes."""
    rows = {}
    pending = [Path(config)]
    while pending:
        path = pending.pop(0)
        try:
            data = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise CrossingError(f"cannot read {path}: {error}") from None
        include = data.get("include", [])
        pending += [root / name for name in ([include] if isinstance(include, str) else include)]
        for spec in data.get("spec", []):
            corners = ",".join(spec.get("corners", [])) or "every"
            rows.setdefault(spec["figure"], []).append((spec["name"], spec.get("about", spec["name"]), corners))
    return rows


def run_lines(crossing, bench, leaf, folder, rows):
    """Table lines of one bench at one crossing from its --out folder and console."""
    console_path = folder.parent / f"{bench}.console"
    if not console_path.exists():
        return [line_of(crossing, bench, leaf, "none", "not run", status="not run")]
    record = folder.parent / f"{bench}.json"
    if not record.exists():
        return [line_of(crossing, bench, leaf, "none", "interrupted", status="interrupted: signoff sim did not return")]
    try:
        commit = json.loads(record.read_text())["commit"]
    except (ValueError, KeyError, TypeError):
        raise CrossingError(f"{record} holds no commit") from None
    return [dict(line, commit=commit) for line in judged_lines(crossing, bench, leaf, folder, rows, console_path)]


def judged_lines(crossing, bench, leaf, folder, rows, console_path):
    console = console_path.read_text(errors="replace")
    logs = ""
    for run in sorted((folder / "spec" / bench).glob("*")):
        for log in sorted(run.glob("*.log")):
            logs += log.read_text(errors="replace") + "\n"
    figures = read_figures(logs)
    failure = RUN_ERROR.search(logs)
    if not figures:
        state = "timed out" if TIMED_OUT.search(console + logs) else "crashed"
        reason = failure.group(1).strip() if failure else last_words(console)
        return [line_of(crossing, bench, leaf, "none", state, status=f"{state}: {reason}")]
    for name in ("values.csv", "table.md"):
        if not (folder / "spec" / name).exists():
            return [line_of(crossing, bench, leaf, "none", "crashed", status=f"crashed: signoff sim left no {name}")]

    values = read_values(folder / "spec" / "values.csv")
    statuses = read_statuses(folder / "spec" / "table.md")
    run_status = f"run failed: {failure.group(1).strip()}" if failure else "no row"
    lines = []
    for name, value in figures:
        fed = rows.get(f"{bench}.{name}", [])
        if not fed:
            lines.append(line_of(crossing, bench, leaf, name, value, status=run_status))
        for row, about, corners in fed:
            if about not in statuses:
                raise CrossingError(f"{folder}: row {row} is not in table.md")
            limit, status = statuses[about]
            judged = [judged for (judged_row, _), judged in values.items() if judged_row == row]
            if failure or not judged:
                status = f"{status} ({run_status if failure else 'no value in values.csv'})"
            lines.append(line_of(crossing, bench, leaf, name, value, row, corners, limit, status))
    return lines


def last_words(console):
    words = [line.strip() for line in console.splitlines() if line.strip()]
    return words[-1] if words else "no output"


def line_of(crossing, bench, leaf, figure, value, row="none", corners="", limit="", status=""):
    text = value if isinstance(value, str) else f"{value:.6g}"
    return dict(zip(COLUMNS, (crossing, bench, leaf, figure, text, row, corners, limit, status, "")))


def commits_of(crossings, benches):
    found = set()
    for crossing in crossings:
        for bench in benches:
            record = FOLDER / crossing / f"{bench}.json"
            if record.exists():
                found.add(json.loads(record.read_text())["commit"])
    return sorted(found)


def write_table(crossings, path):
    rows = read_rows(ROOT / CONFIG)
    lines = []
    for crossing in crossings:
        for leaf, bench in BENCHES:
            lines += run_lines(crossing, bench, leaf, FOLDER / crossing / bench, rows)
    commits = commits_of(crossings, [bench for _, bench in BENCHES])
    with open(path, "w", newline="") as stream:
        stream.write(f"# generated by scripts/crossings.py through make crossings, runs on commit "
                     f"{', '.join(commits) or 'none'}\n")
        writer = csv.DictWriter(stream, COLUMNS, lineterminator="\n")
        writer.writeheader()
        writer.writerows(lines)
    return lines


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--crossing", action="append", choices=sorted(CROSSINGS), help="run only these crossings")
    parser.add_argument("--bench", action="append", choices=[bench for _, bench in BENCHES], help="run only these benches")
    parser.add_argument("--workers", type=int, default=WORKERS, choices=(1, 2), help="runs at a time")
    parser.add_argument("--table-only", action="store_true", help="rewrite the table from the runs left in build/crossings")
    arguments = parser.parse_args()
    crossings = arguments.crossing or list(CROSSINGS)
    benches = arguments.bench or [bench for _, bench in BENCHES]

    if not arguments.table_only:
        commit = revision()
        jobs = [(bench, crossing) for _, bench in BENCHES if bench in benches for crossing in crossings]
        with ThreadPoolExecutor(arguments.workers) as pool:
            list(pool.map(lambda job: run_one(*job, commit), jobs))

    lines = write_table(list(CROSSINGS), TABLE)
    unmet = [line for line in lines if not line["status"].startswith(("met", "no row"))]
    print(f"{len(lines)} lines in {TABLE.relative_to(ROOT)}, {len(unmet)} not met or not run")
    for line in unmet:
        print(f"  {line['crossing']} {line['bench']} {line['figure']} = {line['value']}: {line['row']} {line['status']}")
    return 1 if unmet else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except CrossingError as error:
        print(f"crossings failed: {error}", file=sys.stderr)
        sys.exit(1)
