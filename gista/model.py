"""Verilator builds and runs of the real-number model."""

import subprocess
from pathlib import Path

from gista import fit
from gista.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent

RTL = [ROOT / "rtl" / f"gista_{name}.sv" for name in
       ("apb", "sequencer", "band_search", "trim", "loop_filter", "lock_detect", "ctrl")]
BLOCKS = [ROOT / "model" / f"{name}.sv" for name in
          ("gista_model_pkg", "reference", "refrx", "dco", "presc23", "mmd", "window", "bbpd", "fcnt", "drv",
           "gista_analog", "model_checks", "phase_monitor")]
HARNESS = [ROOT / "model" / "gista_model.sv"]
LOOP_TOP = [ROOT / "rtl" / "gista_cosim.sv", ROOT / "model" / "gista_model_loop.sv"]
SOFTWARE = [ROOT / "sw" / "gista_bringup.c", ROOT / "model" / "harness.cpp"]
LOGIC_BENCH = ROOT / "tests" / "model" / "tb_logic.sv"

# warnings of the RTL's width checks and the model's run-time delays are expected; errors stop the build
WARNINGS = ["-Wno-fatal", "-Wno-lint", "-Wno-style", "-Wno-ZERODLY"]


def verilator(folder, top, sources, binary="model", executable_sources=(), defines=(), flags=()):
    """Build `top` from `sources` into `folder`/`binary` with one build job; returns its path."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    objects = folder / f"obj_{binary}"
    command = ["verilator", "--timing", "--assert", "-O2", "--build", "--build-jobs", "1", *WARNINGS,
               "--top-module", top, "-Mdir", str(objects), "-o", binary,
               "-CFLAGS", f"-O2 -I{ROOT / 'sw'}"]
    command += [f"-D{define}" for define in defines] + list(flags)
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


def build_loop(folder, codes, n_nominal, dco_wait):
    """The model in the transistor loop's configuration, with the loop's presets as parameters.

    `codes` is (band, fine, kp, ki_shift, acquisition, band_code) as the loop bench chose them.
    """
    band, fine, kp, ki_shift, acquisition, band_code = codes
    parameters = {"BAND": band, "CODE": fine, "KP": kp, "KI_SHIFT": ki_shift, "ACQ_KP": acquisition,
                  "ACQ_KI": acquisition, "N_NOMINAL": n_nominal, "BAND_CODE": band_code, "DCO_WAIT": dco_wait}
    defines = [f"-G{name}={value}" for name, value in parameters.items()]
    return verilator(folder, "gista_model_loop", [*BLOCKS, *RTL, *LOOP_TOP], "gista_loop", flags=defines)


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


COLD_N = (16, 20, 21, 24)
PHASES = 16
PRESET_ERRORS = (0, 1, -1)
RANGE_N = 4
RUN_HOLD = 200


def cold_start(binary, folder, parameters, name, n, phase, error, plusargs=()):
    """One C bring-up from reset, held RUN_HOLD cycles after it returns; its row."""
    values = run(binary, folder, [f"+params={parameters}", f"+n={n}", f"+start_phase={phase / PHASES:.6f}",
                                  f"+hold={RUN_HOLD}", *plusargs], f"{name}.log")
    return {"name": name, "n": n, "error": error, "phase": phase,
            "result": int(values["result"]), "lock_s": float(values["lock_time_s"]),
            "held": int(values["held_locked"]), "lost": int(values["held_lost"]),
            "probe_hz": float(values["highest_search_hz"]),
            "band_code": int(values["trim"], 16) >> 16 & 0xFF}


def cold_starts(binary, folder, parameters):
    """The C bring-up from reset at every n, start phase and preset error; one row a run."""
    return [cold_start(binary, folder, parameters, f"n{n}_e{error:+d}_p{phase:02d}", n, phase, error,
                       [f"+preset_error={error}"])
            for n in COLD_N for error in PRESET_ERRORS for phase in range(PHASES)]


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


def read_csv(path, columns):
    """Rows of a model log as dicts of floats; a missing file, column or number fails."""
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"{path} was not written")
    lines = path.read_text().splitlines()
    if not lines:
        raise MeasureError(f"{path} is empty")
    header = lines[0].split(",")
    missing = [column for column in columns if column not in header]
    if missing:
        raise MeasureError(f"{path} has no column {missing[0]}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        if len(fields) != len(header):
            raise MeasureError(f"{path} line {number} has {len(fields)} fields, not {len(header)}")
        try:
            rows.append({name: float(fields[header.index(name)]) for name in columns})
        except ValueError as error:
            raise MeasureError(f"{path} line {number}: {error}") from error
    return rows


def write_edges(path, edges):
    Path(path).write_text("".join(f"{edge:.9e}\n" for edge in edges))


def loop_run(binary, folder, parameters, edges, release, stop):
    """One model run in the loop's configuration; the decision rows and the phase at every ref rise."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_edges(folder / "edges.txt", edges)
    run(binary, folder, [f"+params={parameters}", "+ref_edges=edges.txt", f"+release={release:.6e}",
                         f"+stop={stop:.6e}"], "model.log")
    decisions = read_csv(folder / "ctrl_log.csv", ["time_ps", "reading", "bb", "integral", "n"])
    phases = read_csv(folder / "model_phase.csv", ["time_ps", "phase_ps", "found"])
    return decisions, phases


def phase_at(phases, time_s, tolerance_s=0.2e-9):
    """The phase (s) logged at the ref rise nearest `time_s`; it must exist and have found fbc."""
    best = min(phases, key=lambda row: abs(row["time_ps"] * 1e-12 - time_s))
    if abs(best["time_ps"] * 1e-12 - time_s) > tolerance_s:
        raise MeasureError(f"no model ref rise near {time_s:.4g} s")
    if best["found"] != 1:
        raise MeasureError(f"the model found no fbc rise near the ref rise at {time_s:.4g} s")
    return best["phase_ps"] * 1e-12


def error_pct(model_phases, transistor_phases, step):
    """Largest difference of the two capture phases over the readings, as a share of the step (%)."""
    if len(model_phases) != len(transistor_phases) or not model_phases:
        raise MeasureError("the model and the transistor run must give the same number of readings")
    if step <= 0:
        raise MeasureError("the phase step must be positive")
    return 100 * max(abs(m - t) for m, t in zip(model_phases, transistor_phases)) / step


def shifted_boundaries(values, shift):
    """A copy of the parameters with every slice boundary moved by `shift` seconds."""
    moved = dict(values)
    for k in range(6):
        moved[f"window_bound{k}_s"] = values[f"window_bound{k}_s"] + shift
    return moved


def agreement(binary, folder, parameters, reference_edges, release, first_decision_by, t_ref, start_phase,
              transistor_phases, step):
    """The model from the transistor run's start: the same presets, and the reference stepped so
    that the capture phase at the first decision's capture edge equals the transistor run's.

    `reference_edges(step_edge=None, step=0.0)` gives the loop's reference rises. Returns the
    model's capture phases and readings for as many readings as `transistor_phases` holds, and the
    error as a share of `step` (%).
    """
    folder = Path(folder)
    edges = reference_edges()
    decisions, phases = loop_run(binary, folder / "landing", parameters, edges, release,
                                 edges[first_decision_by] + 0.2e-9)
    first = decisions[0]["time_ps"] * 1e-12
    capture = min(range(len(edges)), key=lambda index: abs(edges[index] - (first - t_ref)))
    if abs(edges[capture] - (first - t_ref)) > 0.2 * t_ref:
        raise MeasureError(f"the model's first decision at {first:.4g} s lies on no reference edge")
    landed = phase_at(phases, edges[capture])

    cycles = len(transistor_phases)
    edges = reference_edges(capture, start_phase - landed)
    if capture + cycles >= len(edges):
        raise MeasureError("the reference holds too few edges for the comparison")
    decisions, phases = loop_run(binary, folder / "run", parameters, edges, release,
                                 edges[capture + cycles] + 0.2e-9)
    if len(decisions) < cycles:
        raise MeasureError(f"the model made {len(decisions)} decisions, not {cycles}")
    model_phases = [phase_at(phases, edges[capture + k]) for k in range(cycles)]
    readings = [int(row["reading"]) for row in decisions[:cycles]]
    return model_phases, readings, error_pct(model_phases, transistor_phases, step), landed


SEARCH_N = 26


def search_case(binary, folder, parameters):
    """The bring-up at the highest target the search takes (n = 26, 6.5 GHz): the highest DCO
    frequency probed while searching (Hz) and the state it ends in."""
    values = run(binary, folder, [f"+params={parameters}", f"+n={SEARCH_N}"], "search.log")
    return float(values["highest_search_hz"]), int(values["state"]), int(values["status_error"])


SWEEP_STEP = 8
SWEEP_PHASES = (0, 4, 8, 12)


def preset_sweep(binary, folder, parameters, largest):
    """Cold starts with preset errors from SWEEP_STEP codes to `largest` each way, at every n of
    COLD_N and four start phases; one row a run, as cold_starts gives them."""
    return [cold_start(binary, folder, parameters, f"sweep_n{n}_c{sign * codes:+04d}_p{phase:02d}", n, phase,
                       sign * codes, [f"+preset_error={sign}", f"+preset_codes={codes}"])
            for n in COLD_N for codes in range(SWEEP_STEP, largest + 1, SWEEP_STEP) for sign in (1, -1)
            for phase in SWEEP_PHASES]


def dco_frequency(values, band, fine, prop=fit.PROP_REST):
    """Frequency (Hz) of the model's DCO at whole codes, from its parameters as model/dco.sv takes them:
    the band's period ends, the fine bits' weights, the bank's bow and the anchor's tent scaled to
    the band's span, and
    the prop bits' relative weights scaled with the span against the weight band's."""
    try:
        low = 1 / values[fit.table_name(band, 0)]
        high = 1 / values[fit.table_name(band, fit.FINE_TOP)]
        weights = [values[f"dco_fine_weight{bit}"] for bit in range(fit.FINE_BITS)]
        bow = values["dco_fine_bow"]
        anchor, offset = int(values["dco_fine_anchor"]), values["dco_fine_anchor_offset"]
        steps = [values[f"dco_prop_weight{bit}"] for bit in range(fit.PROP_BITS)]
        weight_band = int(values["dco_prop_band"])
        weight_span = values[fit.table_name(weight_band, 0)] / values[fit.table_name(weight_band, fit.FINE_TOP)]
    except KeyError as error:
        raise MeasureError(f"the model's parameters lack {error.args[0]}") from None
    if not 0 <= fine <= fit.FINE_TOP or not 0 <= prop < 2 ** fit.PROP_BITS:
        raise MeasureError(f"codes fine {fine}, prop {prop} are out of range")
    share = fit.fine_share(weights, bow, fine) + offset * fit.tent(anchor, fine)
    scale = (low / high - 1) / (1 / weight_span - 1) if weight_span != 1 and low != high else 1.0
    factor = 1 + scale * sum(step * ((prop >> bit & 1) - (fit.PROP_REST >> bit & 1)) for bit, step in enumerate(steps))
    return factor / (low + (high - low) * share)
