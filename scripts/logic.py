#!/usr/bin/env python3
"""Icarus reset test of gista_ctrl, built and run in the bench's own folder."""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

SOURCES = [ROOT / "rtl" / f"gista_{name}.sv"
           for name in ("apb", "sequencer", "band_search", "trim", "loop_filter", "lock_detect", "ctrl")]
TESTBENCH = ROOT / "tests" / "rtl" / "tb_ctrl_reset.sv"
TOP = "tb_ctrl_reset"


class LogicError(RuntimeError):
    pass


def reset_unknowns(log):
    """The count of outputs left unknown after reset, from the reset test's log.

    The run must have printed the figure exactly once and reached its closing line.
    """
    found = re.findall(r"^reset_unknowns = (\S+)$", log, re.M)
    if len(found) != 1:
        raise LogicError(f"the reset test printed {len(found)} reset_unknowns lines")
    if not re.search(r"^\d+ passed, \d+ failed$", log, re.M):
        raise LogicError("the reset test stopped before its closing line")
    if not found[0].isdigit():
        raise LogicError(f"reset_unknowns is not a count: {found[0]}")
    return int(found[0])


def run(folder):
    folder.mkdir(parents=True, exist_ok=True)
    build = folder / f"{TOP}.vvp"
    command = ["iverilog", "-g2012", "-Wno-timescale", "-s", TOP, "-o", str(build),
               *map(str, SOURCES), str(TESTBENCH)]
    compiled = subprocess.run(command, capture_output=True, text=True)
    (folder / "iverilog.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise LogicError(f"iverilog failed with code {compiled.returncode}; see {folder / 'iverilog.log'}")

    done = subprocess.run(["vvp", "-n", build.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "reset_test.log").write_text(log)
    if done.returncode != 0:
        raise LogicError(f"vvp exited with code {done.returncode}; see {folder / 'reset_test.log'}")
    return log


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    print(f"reset_unknowns = {reset_unknowns(run(folder))}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"simulator cpu seconds: {used.ru_utime + used.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (LogicError, OSError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
