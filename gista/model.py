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
LOGIC_BENCH = ROOT / "tests" / "model" / "tb_logic.sv"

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


def build_logic_bench(folder):
    """The self-checking logic bench around the model, one case a run chosen by +case=."""
    return verilator(folder, "tb_logic", [*BLOCKS, *RTL, *HARNESS, LOGIC_BENCH], "tb_logic")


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
