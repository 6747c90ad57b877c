#!/usr/bin/env python3
"""Table of every row's value at the corner's wire loads and at twice them, from the values files
that two sign-off runs left, with the distance of each doubled value to its limit."""

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = (ROOT / "signoff" / "gista.limits.toml", ROOT / "signoff" / "gista.toml")

# rows whose allowance is measured from a centre value rather than from zero
CENTRES = {name: 50.0 for name in ("duty_low", "duty_high", "duty_low_slow_cold", "duty_low_fast_hot",
                                   "duty_high_slow_cold", "duty_high_fast_hot")}
LOG_UNITS = ("dB", "dBc")
THIN = 10.0

# figures with no row of their own whose movement the table also shows: the oscillator's gain and
# the noise budget
PRINTED = {"loop.fine_lsb_ppm": "ppm", "loop.prop_unit_ppm": "ppm", "loop.tracking_step_ppm": "ppm",
           "fine.prop_unit_ppm_w1": "ppm", "noise.f0_ghz": "GHz", "noise.l_total_1mhz_dbc": "dBc/Hz",
           "noise.dco_jitter_fs": "fs", "noise.sigma_det_fs": "fs", "noise.sigma_ref_fs": "fs",
           "noise.dco_power_mw": "mW", "model.closed_loop_jitter_ps": "ps"}


class TableError(RuntimeError):
    pass


def limits(paths=CONFIGS):
    """Every [[spec]] row's bounds, unit, figure, corners and temperature ends, by name."""
    rows = {}
    for path in paths:
        with open(path, "rb") as handle:
            for spec in tomllib.load(handle).get("spec", []):
                rows[spec["name"]] = {"min": spec.get("min"), "max": spec.get("max"), "unit": spec.get("unit", ""),
                                      "stretch": bool(spec.get("stretch", False)), "figure": spec["figure"],
                                      "corners": spec.get("corners"), "temps": spec.get("at", {}).get("temp")}
    return rows


def printed(path):
    """The `name = number` lines of a bench's log."""
    figures = {}
    for line in Path(path).read_text(errors="replace").splitlines():
        name, equals, value = line.partition(" = ")
        if equals and name.strip().isidentifier():
            try:
                figures[name.strip()] = float(value.split()[0])
            except (ValueError, IndexError):
                continue
    return figures


def run_values(spec_folder, bounds_by_row):
    """{(row, where): value} from the logs of every run under a sign-off's spec folder, for the
    runs whose row gave no value because another run of it failed."""
    spec_folder = Path(spec_folder)
    if not spec_folder.is_dir():
        raise TableError(f"{spec_folder} is not a run folder")
    values = {}
    for name, bounds in bounds_by_row.items():
        bench, _, figure = bounds["figure"].partition(".")
        for run in sorted((spec_folder / bench).glob("*")):
            log = next((run / log for log in ("run.log", "command.log") if (run / log).exists()), None)
            corner, _, temp = run.name.partition("_temp_")
            if log is None or (bounds["corners"] and corner not in bounds["corners"]):
                continue
            if bool(temp) != bool(bounds["temps"]):
                continue
            figures = printed(log)
            if figure in figures:
                values[name, where_name(corner if not temp else f"{corner} temp={temp}")] = figures[figure]
    return values


def read_values(path):
    """{(row, where): value} from a values.csv; a missing file, column or number fails."""
    path = Path(path)
    if not path.exists():
        raise TableError(f"{path} does not exist")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise TableError(f"{path} has no row, where and value columns")
        values = {}
        for number, line in enumerate(reader, start=2):
            text = (line["value"] or "").strip()
            try:
                values[line["row"], where_name(line["where"])] = float(text) if text else None
            except ValueError as error:
                raise TableError(f"{path} line {number}: {text!r} is not a number") from error
    return values


def where_name(where):
    """One spelling of a run's conditions: `--at temp=0` writes temp=0.0 where a row's ends write temp=0."""
    return re.sub(r"=(-?\d+)\.0\b", r"=\1", where.strip())


def distance(value, bounds):
    """Signed distance from the value to its nearer limit, positive inside."""
    sides = []
    if bounds["min"] is not None:
        sides.append(value - bounds["min"])
    if bounds["max"] is not None:
        sides.append(bounds["max"] - value)
    if not sides:
        raise TableError("a row with no limit")
    return min(sides)


def allowance(name, bounds):
    """The span a margin is a share of, or None where a share means nothing: a count or a flag (no
    unit), a zero limit, or a level in dB."""
    low, high = bounds["min"], bounds["max"]
    if bounds["unit"] in LOG_UNITS:
        return None
    if low is not None and high is not None:
        return (high - low) / 2.0
    limit = low if low is not None else high
    if name in CENTRES:
        return abs(limit - CENTRES[name])
    if limit == 0 or not bounds["unit"]:
        return None
    return abs(limit)


def printed_values(spec_folder, names=PRINTED):
    """{(figure, where): value} of the listed figures from every run's log under a spec folder."""
    values = {}
    spec_folder = Path(spec_folder)
    for name in names:
        bench, _, figure = name.partition(".")
        for run in sorted((spec_folder / bench).glob("*")):
            log = run / "command.log"
            if log.exists():
                figures = printed(log)
                if figure in figures:
                    values[name, where_name(run.name.replace("_temp_", " temp="))] = figures[figure]
    return values


def compare_printed(base, doubled, units=PRINTED):
    lines = []
    for name, where in list(base) + [key for key in doubled if key not in base]:
        before, after = base.get((name, where)), doubled.get((name, where))
        change = "" if before in (None, 0.0) or after is None else f"{100.0 * (after / before - 1.0):+.2f}"
        lines.append({"row": name, "where": where, "unit": units[name], "min": "", "max": "",
                      "single": "" if before is None else before, "double": "" if after is None else after,
                      "change_pct": change, "distance": "", "margin_pct": "",
                      "status": "printed, no limit" if after is not None else "not measured at twice the wire load"})
    return lines


def compare(base, doubled, bounds_by_row):
    """One line a (row, where) of either run, in the order of the base run."""
    keys = list(base) + [key for key in doubled if key not in base]
    lines = []
    for name, where in keys:
        if name not in bounds_by_row:
            raise TableError(f"row {name} has no [[spec]] entry")
        bounds = bounds_by_row[name]
        before = base.get((name, where))
        after = doubled.get((name, where))
        line = {"row": name, "where": where, "unit": bounds["unit"],
                "min": "" if bounds["min"] is None else bounds["min"],
                "max": "" if bounds["max"] is None else bounds["max"],
                "single": "" if before is None else before, "double": "" if after is None else after,
                "change_pct": "", "distance": "", "margin_pct": "", "status": ""}
        if after is None:
            line["status"] = "not measured at twice the wire load"
        else:
            gap = distance(after, bounds)
            span = allowance(name, bounds)
            line["distance"] = f"{gap:.4g}"
            if span:
                line["margin_pct"] = f"{100.0 * gap / span:.1f}"
            if before not in (None, 0.0):
                line["change_pct"] = f"{100.0 * (after / before - 1.0):+.2f}"
            if gap < 0:
                line["status"] = "missed"
            elif span and 100.0 * gap / span < THIN:
                line["status"] = "met, margin under 10 %"
            else:
                line["status"] = "met"
            if bounds["stretch"]:
                line["status"] += " (stretch)"
        lines.append(line)
    return lines


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("single", help="values.csv of the run at the corners' wire loads")
    parser.add_argument("double", help="values.csv of the run with -D wires=double")
    parser.add_argument("--extra-single", action="append", default=[],
                        help="values.csv of a later bench run at the corners' wire loads, which takes precedence")
    parser.add_argument("--extra-double", action="append", default=[],
                        help="values.csv of a later bench run with -D wires=double, which takes precedence")
    parser.add_argument("--double-runs", action="append", default=[],
                        help="spec folder of a doubled run, whose logs fill rows it gave no value")
    parser.add_argument("--single-runs", action="append", default=[],
                        help="spec folder of a run at the corners' wire loads, for the printed figures")
    parser.add_argument("--single-commit", default="", help="the commit of the run at the corners' wire loads")
    parser.add_argument("--double-commit", default="", help="the commit of the doubled run")
    parser.add_argument("--log", help="the doubled run's log, whose last line is copied")
    parser.add_argument("--source", action="append", default=[], help="a line naming one more run the table reads")
    options = parser.parse_args(arguments)
    bounds = limits()
    single = read_values(options.single)
    double = read_values(options.double)
    printed_single, printed_double = {}, {}
    for folder in options.double_runs:
        for key, value in run_values(folder, bounds).items():
            if double.get(key) is None:
                double[key] = value
        printed_double.update(printed_values(folder))
    for folder in options.single_runs:
        printed_single.update(printed_values(folder))
    for path in options.extra_single:
        single.update(read_values(path))
    for path in options.extra_double:
        double.update(read_values(path))
    lines = compare(single, double, bounds) + compare_printed(printed_single, printed_double)
    verdict = ""
    if options.log:
        text = Path(options.log).read_text().strip().splitlines()
        verdict = next((line for line in reversed(text) if line.startswith("SIGNOFF")), "no verdict in the log")
    print("# generated by scripts/wire_table.py (make wire-loads); do not edit")
    print(f"# corners' wire loads: commit {options.single_commit}; twice the wire load: commit {options.double_commit}, {verdict}")
    for line in options.source:
        print(f"# {line}")
    writer = csv.DictWriter(sys.stdout, fieldnames=list(lines[0]), lineterminator="\n")
    writer.writeheader()
    writer.writerows(lines)


if __name__ == "__main__":
    try:
        main()
    except (TableError, OSError) as error:
        print(f"wire table failed: {error}", file=sys.stderr)
        sys.exit(1)
