"""Verilator builds and runs of the real-number model."""

import subprocess
from pathlib import Path

from gista.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent

RTL = [ROOT / "rtl" / f"gista_{name}.sv" for name in
       ("apb", "sequencer", "band_search", "trim", "loop_filter", "lock_detect", "ctrl")]
BLOCKS = [ROOT / "model" / f"{name}.sv" for name in
          ("gista_model_pkg", "reference", "refrx", "dco", "presc23", "mmd", "window", "bbpd", "fcnt", "drv",
           "gista_analog", "model_checks", "phase_monitor")]
HARNESS = [ROOT / "model" / "gista_model.sv"]
SOFTWARE = [ROOT / "sw" / "gista_bringup.c", ROOT / "model" / "harness.cpp"]

# warnings of the RTL's width checks and the model's run-time delays are expected; errors stop the build
WARNINGS = ["-Wno-fatal", "-Wno-lint", "-Wno-style", "-Wno-ZERODLY"]


def verilator(folder, top, sources, binary="model", executable_sources=(), defines=()):
    """Build `top` from `sources` into `folder`/`binary` with one build job; returns its path."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    objects = folder / f"obj_{binary}"
    command = ["verilator", "--timing", "--assert", "-O2", "--build", "--build-jobs", "1", *WARNINGS,
               "--top-module", top, "-Mdir", str(objects), "-o", binary,
               "-CFLAGS", f"-O2 -I{ROOT / 'sw'}"]
    command += [f"-D{define}" for define in defines]
    command += ["--cc", "--exe"] if executable_sources else ["--binary"]
    command += [str(path) for path in sources] + [str(path) for path in executable_sources]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / f"build_{binary}.log").write_text(result.stdout + result.stderr)
    path = objects / binary
    if result.returncode != 0 or not path.exists():
        raise MeasureError(f"verilator failed to build {top}: see {folder / f'build_{binary}.log'}")
    return path


def build_harness(folder):
    """The model with the C bring-up code on its harness."""
    return verilator(folder, "gista_model", [*BLOCKS, *RTL, *HARNESS], "gista_harness", SOFTWARE)


def run(binary, folder, arguments, log_name):
    """One run of a model binary in `folder`; returns its `name = value` lines as a dict.

    A run that exits non-zero, stops on an assertion or prints an error fails.
    """
    folder = Path(folder)
    result = subprocess.run([str(binary), *arguments], cwd=folder, capture_output=True, text=True)
    text = result.stdout + result.stderr
    (folder / log_name).write_text(text)
    if result.returncode != 0 or "%Error" in text or "%Fatal" in text or "error:" in text:
        raise MeasureError(f"model run {log_name} in {folder} failed: {text.strip().splitlines()[-1:] or ['no output']}")
    values = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ", 1)
            values[name.strip()] = value.strip()
    return values


COLD_N = (16, 20, 21, 24)
PHASES = 16
PRESET_ERRORS = (0, 1, -1)
RANGE_N = 4
RUN_HOLD = 200


def cold_starts(binary, folder, parameters):
    """The C bring-up from reset at every n, start phase and preset error; one row a run."""
    rows = []
    for n in COLD_N:
        for error in PRESET_ERRORS:
            for phase in range(PHASES):
                name = f"n{n}_e{error:+d}_p{phase:02d}"
                values = run(binary, folder, [f"+params={parameters}", f"+n={n}", f"+preset_error={error}",
                                              f"+start_phase={phase / PHASES:.6f}", f"+hold={RUN_HOLD}"],
                             f"{name}.log")
                rows.append({"name": name, "n": n, "error": error, "phase": phase,
                             "result": int(values["result"]), "lock_s": float(values["lock_time_s"]),
                             "held": int(values["held_locked"]), "lost": int(values["held_lost"]),
                             "probe_hz": float(values["highest_search_hz"])})
    return rows


def range_case(binary, folder, parameters):
    """The bring-up for 1.0 GHz, below every band: the return code and the STATUS error field."""
    values = run(binary, folder, [f"+params={parameters}", f"+n={RANGE_N}"], "range.log")
    return int(values["result"]), int(values["status_error"]), int(values["state"])


def lock_summary(rows):
    """Worst lock time (s) over the rows, None when a row never locked, and the rows that failed."""
    failed = [row for row in rows if row["result"] != 0 or row["lock_s"] <= 0]
    if not rows:
        raise MeasureError("no cold start was run")
    worst = None if failed else max(row["lock_s"] for row in rows)
    return worst, failed
