"""ngspice runs, mismatch netlists and clock figures for the command benches."""

import math
import resource
import re
import subprocess
from pathlib import Path

import numpy as np

from gista import measure
from gista.measure import MeasureError


class SimulationError(RuntimeError):
    pass


# ngspice can print these and still exit with code 0
_FATAL = re.compile(
    r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
    r"Timestep too small|no such command|^Undefined parameter|Unable to open input file|"
    r"^Too (few|many) parameters for subcircuit",
    re.M,
)


# the Icarus shim of d_cosim cannot step back when ngspice rejects a time point after an event,
# and says so as an error; the loop bench reports these steps as figures instead
_REVERSAL = re.compile(r"^Error: time reversal \(([0-9.eE+-]+)->([0-9.eE+-]+)\) in Icarus Shim VPI!$", re.M)


def cosim_reversals(log):
    """Count and largest size (s) of the co-simulation's time reversals in an ngspice log."""
    steps = [float(before) - float(after) for before, after in _REVERSAL.findall(log)]
    if any(step <= 0 for step in steps):
        raise SimulationError("a reported time reversal does not go backwards")
    return len(steps), max(steps, default=0.0)


def run_ngspice(deck, folder, name="run"):
    """Write `deck` as NAME.sp in `folder`, run ngspice in batch mode there and return the log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    log.write_text(text)
    found = _FATAL.search(_REVERSAL.sub("", text))
    if done.returncode != 0 or found:
        reason = found.group(0).strip() if found else f"exit code {done.returncode}"
        raise SimulationError(f"{path} failed ({reason}); see {log}")
    return text


def read_wrdata(path, names, stop=None):
    """Columns of a wrdata file as a dictionary of arrays, keyed "time" and `names`.

    A run that was cut short can still write its file, so with `stop` given the last sample
    must reach that time.
    """
    try:
        columns = measure.read_columns(path, names)
    except MeasureError as error:
        raise SimulationError(str(error)) from None
    if stop is not None and columns["time"][-1] < stop * (1 - 1e-6):
        raise SimulationError(f"{path} ends at {columns['time'][-1]:.4g} s, before the stop time {stop:.4g} s")
    return columns


_NFIN = re.compile(r"\bnfin\s*=\s*([0-9.]+)", re.I)


def add_mismatch(netlist, rng, sigma_mv=12.0):
    """Give every device (instance name starting with N) a `delvtrand` of sigma_mv / sqrt(nfin).

    Draws are made in netlist order, so one generator seed always gives the same sample.
    Continuation lines and inline comments after `$` are kept in place.
    """
    lines = netlist.split("\n")
    devices = []
    for index, line in enumerate(lines):
        if line[:1] in "nN" and line.strip():
            devices.append([index, index])
        elif line.startswith("+") and devices and devices[-1][1] == index - 1:
            devices[-1][1] = index
    if not devices:
        raise SimulationError("the netlist holds no device to give mismatch")

    for first, last in devices:
        text = " ".join(lines[first:last + 1])
        if re.search(r"\bdelvtrand\b", text, re.I):
            raise SimulationError(f"device already has delvtrand: {lines[first].split()[0]}")
        fins = _NFIN.search(text.split("$")[0])
        if not fins or float(fins.group(1)) <= 0:
            raise SimulationError(f"device without a valid nfin: {lines[first].split()[0]}")
        shift = rng.normal(0.0, sigma_mv * 1e-3 / math.sqrt(float(fins.group(1))))
        body, dollar, comment = lines[last].partition(" $")
        lines[last] = f"{body.rstrip()} delvtrand={shift:.6e}" + (f" ${comment}" if dollar else "")
    return "\n".join(lines)


def clock(time, value, level, start):
    """Duty cycle (%) and frequency (Hz) of a clock over the whole cycles after `start`."""
    time = np.asarray(time, float)
    value = np.asarray(value, float)
    rises = measure.crossings(time, value, level, "rise")
    rises = rises[rises >= start]
    if rises.size < 3:
        raise MeasureError(f"fewer than three rising edges after {start:.4g} s")
    return measure.duty_pct(time, value, level, start), measure.frequency(rises)


def print_cpu(label="ngspice"):
    """Print the CPU seconds of every simulation this process has run, in a line that is not a figure."""
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"{label} cpu seconds: {used.ru_utime + used.ru_stime:.1f}")
