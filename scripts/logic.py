#!/usr/bin/env python3
"""Logic bench: gista_ctrl closed around the real-number model in Verilator, and the Icarus reset test."""

import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gista import model, plant  # noqa: E402
from gista.measure import MeasureError  # noqa: E402

SOURCES = [ROOT / "rtl" / f"gista_{name}.sv"
           for name in ("apb", "sequencer", "band_search", "trim", "loop_filter", "lock_detect", "ctrl")]
TESTBENCH = ROOT / "tests" / "rtl" / "tb_ctrl_reset.sv"
TOP = "tb_ctrl_reset"

SLOW = 0.65
FAST = 1.5

# a factor on the DCO frequency each reference cycle, near a fifth of what the tracking integral
# follows (a 256th of a fine LSB a cycle); 14 codes is the 8 % by which a band_code from a 64-cycle
# count can be off
DRIFT = 2.5e-7
CODE_ERROR = 14


class LogicError(RuntimeError):
    pass


@dataclass
class Case:
    name: str
    kind: str
    n: int = 20
    plant: dict = field(default_factory=dict)
    plusargs: dict = field(default_factory=dict)
    phase_target: float = None    # DCO periods of fbc after ref at the first compared edge


# a case with a phase target is stepped from the landing of the case named LANDING, which runs the
# same bring-up on the same plant
LANDING = "n20"

CASES = [
    Case("n20", "phase"),
    Case("n21", "lock", n=21),
    Case("n16_slow", "lock", n=16, plant={"scale": SLOW}),
    Case("n24_slow", "lock", n=24, plant={"scale": SLOW}),
    Case("n16_fast", "lock", n=16, plant={"scale": FAST}),
    Case("n24_fast", "lock", n=24, plant={"scale": FAST}),
    *[Case(f"phase_{quarters * 25:03d}", "phase", plusargs={"start_phase": quarters / 4}) for quarters in range(1, 8)],
    Case("range_1ghz", "range", n=4),
    Case("cal_dead_fine", "calibration", plant={"fine_span": 0}),
    Case("cal_narrow_fine", "calibration", plant={"fine_span": 0.1}),
    Case("search_slow", "ready", n=26, plant={"scale": SLOW}),
    Case("search_fast", "ready", n=26, plant={"scale": FAST}),
    Case("dr1_early", "start", phase_target=1.5),
    Case("dr1_late", "start", phase_target=-1.5),
    Case("dr1_early_inner", "start", phase_target=1.4),
    Case("dr1_late_inner", "start", phase_target=-1.4),
    Case("dr3_late", "window_edge", phase_target=-10.0),
    Case("drift_hot", "drift", plusargs={"drift_rate": -DRIFT}),
    Case("drift_cold", "drift", plusargs={"drift_rate": DRIFT}),
    Case("drift_hot_slow", "drift", plant={"scale": SLOW}, plusargs={"drift_rate": -DRIFT}),
    Case("drift_hot_fast", "drift", plant={"scale": FAST}, plusargs={"drift_rate": -DRIFT}),
    Case("drift_hot_code_high", "drift", plusargs={"drift_rate": -DRIFT, "band_code_error": CODE_ERROR}),
    Case("drift_cold_code_low", "drift", plusargs={"drift_rate": DRIFT, "band_code_error": -CODE_ERROR}),
    Case("preset_fast", "preset", plusargs={"preset_error": 1}),
    Case("preset_slow", "preset", plusargs={"preset_error": -1}),
    Case("preset_fast_trim", "preset", plusargs={"preset_error": 1, "preset_cut": "trim"}),
    Case("preset_slow_trim", "preset", plusargs={"preset_error": -1, "preset_cut": "trim"}),
    Case("preset_fast_trim_n24_slow", "preset", n=24, plant={"scale": SLOW},
         plusargs={"preset_error": 1, "preset_cut": "trim"}),
    Case("preset_slow_trim_n16_fast", "preset", n=16, plant={"scale": FAST},
         plusargs={"preset_error": -1, "preset_cut": "trim"}),
]


def case_result(log):
    """(checks, failures) of one case from its log.

    The run must print each figure exactly once, and as many pass and FAIL lines as it counts.
    """
    counts = {}
    for name in ("checks", "failures"):
        found = re.findall(rf"^{name} = (\S+)$", log, re.M)
        if len(found) != 1:
            raise LogicError(f"the case printed {len(found)} {name} lines")
        if not found[0].isdigit():
            raise LogicError(f"{name} is not a count: {found[0]}")
        counts[name] = int(found[0])
    passed = len(re.findall(r"^pass: ", log, re.M))
    failed = len(re.findall(r"^FAIL: ", log, re.M))
    if counts["checks"] == 0:
        raise LogicError("the case made no check")
    if passed + failed != counts["checks"] or failed != counts["failures"]:
        raise LogicError(f"the case counted {counts['checks']} checks and {counts['failures']} failures "
                         f"but printed {passed} passes and {failed} failures")
    return counts["checks"], counts["failures"]


def landing(log):
    """Edge index, fbc minus ref (ps) and DCO period (ps) of the first compared edge of a case."""
    values = {}
    for name in ("landing_edge", "landing_phase_ps", "landing_period_ps"):
        found = re.findall(rf"^{name} = (\S+)$", log, re.M)
        if len(found) != 1:
            raise LogicError(f"the landing case printed {len(found)} {name} lines")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise LogicError(f"{name} is not a number: {found[0]}") from None
    if values["landing_period_ps"] <= 0 or values["landing_edge"] != int(values["landing_edge"]):
        raise LogicError(f"the landing is garbled: {values}")
    return int(values["landing_edge"]), values["landing_phase_ps"], values["landing_period_ps"]


def reference_step(landed, target):
    """+ref_step and +ref_step_edge that put fbc `target` DCO periods after ref at the landing edge.

    The model moves the reference earlier by a positive step, which moves fbc later against it.
    """
    edge, phase_ps, period_ps = landed
    return {"ref_step": (target * period_ps - phase_ps) * 1e-12, "ref_step_edge": edge}


def run_case(binary, folder, case, landed=None):
    """Log of one case in its own folder, with its own plant; a run that fails or stops raises."""
    folder.mkdir(parents=True, exist_ok=True)
    plant.write(folder / "params.txt", plant.parameters(**case.plant))
    plusargs = {"case": case.kind, "n": case.n, "params": "params.txt", "log": "decisions.csv", **case.plusargs}
    if case.phase_target is not None:
        if landed is None:
            raise LogicError(f"no landing from case {LANDING}")
        plusargs.update(reference_step(landed, case.phase_target), phase_target=case.phase_target)
    arguments = [f"+{name}={value}" for name, value in plusargs.items()]
    try:
        model.run(binary, folder, arguments, "case.log")
    except MeasureError as error:
        log = (folder / "case.log").read_text() if (folder / "case.log").exists() else ""
        stops = re.findall(r"^.*(?:%Fatal|%Error|error:).*$", log, re.M)
        raise LogicError(stops[0].strip() if stops else str(error)) from None
    return (folder / "case.log").read_text()


def run_cases(binary, folder):
    """Failures of every case, by name; a case that can't run counts one failure."""
    results = {}
    landed = None
    for case in CASES:
        try:
            log = run_case(binary, folder / f"case_{case.name}", case, landed)
            checks, failed = case_result(log)
            if case.name == LANDING:
                landed = landing(log)
        except (LogicError, OSError) as error:
            print(f"case {case.name} did not run to its end: {error}")
            results[case.name] = 1
            continue
        for line in log.splitlines():
            if line.startswith("FAIL: "):
                print(f"case {case.name}: {line}")
        results[case.name] = failed
    return results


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


# the children's CPU time includes the Verilator build (its make and compiler jobs are waited
# for by their parents) as well as every simulation
def print_cpu():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"simulator cpu seconds: {used.ru_utime + used.ru_stime:.1f}")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    unknowns = reset_unknowns(run(folder / "reset"))
    try:
        binary = model.build_logic_bench(folder / "verilator")
    except MeasureError as error:
        raise LogicError(str(error)) from None

    results = run_cases(binary, folder)
    print(f"failures = {sum(results.values())}")
    print(f"cases = {len(results)}")
    print(f"reset_unknowns = {unknowns}")
    for name, failed in results.items():
        print(f"case_{name}_failures = {failed}")


if __name__ == "__main__":
    try:
        main()
    except (LogicError, OSError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        print_cpu()
        sys.exit(1)
    print_cpu()
