#!/usr/bin/env python3
"""Closed loop on transistors at one corner, from a 300 ps phase error, with gista_ctrl co-simulated."""

import multiprocessing
import os
import resource
import signal
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gista import fit, measure, model, sim, tuning  # noqa: E402
from gista.measure import MeasureError  # noqa: E402

TARGET_HZ = 5.0e9
F_REF = 250e6
T_REF = 1 / F_REF
N_NOMINAL = 20
PHASE_STEP = 300e-12
CYCLES = 40
LAST = 16

# the DCO is enabled at this reference edge, and the landing run times it from DCO_SETTLE later
DCO_ENABLE_EDGE = 8
DCO_SETTLE = 2e-9

# the model's agreement run, and the same with every slice boundary moved this share of a period
BOUNDARY_MOVE = 0.1
READINGS_SHOWN = 6

# gains written through the override registers, set from this corner's measured steps as the trim
# sets them: the acquisition step near 12 ps and the tracking step near 0.96 ps a reference cycle,
# and the tracking KI the smallest that keeps KP << ki_shift at KI_PRODUCT or more
ACQ_STEP_PS = 12.0
TRACK_STEP_PS = 0.96
KI_PRODUCT = 4514
PROP_PROBE = 24
DCO_WAIT = 1

# the tuning runs' step, for the loop as well
TMAX = tuning.STEP

# reference timing: edge 0 at REF_FIRST and the controller's reset released RELEASE after it
# the first REF_FAST_EDGES come every nanosecond, because they only clock the wrapper's four APB
# writes, and at 250 MHz those eight cycles cost as much transistor simulation as eight of the loop;
# the DCO is enabled on the last fast edge, so its wait and every decision run on 250 MHz edges
REF_FIRST = 1.0e-9
RELEASE = 0.5e-9
REF_FAST = 1.0e-9
REF_FAST_EDGES = 10
REF_EDGES = 60
REF_EDGE_TIME = 30e-12
REF_COMMON = 0.35
REF_SWING = 0.075
FIRST_DECISION_BY = 10 + DCO_WAIT

# codes at which the behavioural DCO's period is fitted, and the leaves it runs with
FIT_CODES = (0, 64, 128, 192, 255)
BEHAVIOURAL = ROOT / "bench" / "behavioural.sp"

RTL = ["apb", "sequencer", "band_search", "trim", "loop_filter", "lock_detect", "ctrl", "cosim"]


def reference_edges(step_edge=None, step=0.0):
    """Rising reference edges, those from `step_edge` on moved `step` seconds earlier."""
    fast = REF_FIRST + REF_FAST * np.arange(REF_FAST_EDGES)
    edges = np.concatenate([fast, fast[-1] + T_REF * np.arange(1, REF_EDGES - REF_FAST_EDGES + 1)])
    if step_edge is not None:
        edges[step_edge:] -= step
    return edges


def reference_source(edges):
    """The 50 ohm differential reference of the loop, with its rising crossings at `edges`."""
    low, high = REF_COMMON - REF_SWING, REF_COMMON + REF_SWING
    half = REF_EDGE_TIME / 2
    points = [(0.0, low)]
    for index, rise in enumerate(edges):
        fall = rise + (REF_FAST if index < REF_FAST_EDGES - 1 else T_REF) / 2
        points += [(rise - half, low), (rise + half, high), (fall - half, high), (fall + half, low)]
    if any(later <= earlier for (earlier, _), (later, _) in zip(points, points[1:])):
        raise MeasureError("reference edges overlap")

    def pwl(name, node, invert):
        pairs = [f"{time:.6e} {REF_COMMON * 2 - level if invert else level:.4f}" for time, level in points]
        lines = [f"v{name} {node} 0 pwl("]
        for start in range(0, len(pairs), 6):
            lines.append("+ " + " ".join(pairs[start:start + 6]))
        lines.append("+ )")
        return lines

    return "\n".join([*pwl("refp", "refp_src", False), *pwl("refn", "refn_src", True),
                      "rrefp refp_src refp 50", "rrefn refn_src refn 50", ""])


def loop_deck(header, netlist, capture, stop):
    body = (ROOT / "bench" / "loop.sp").read_text()
    body = body.replace(".include controller.sp", f'.include "{ROOT}/bench/controller.sp"')
    return "\n".join([
        "gista closed loop",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{ROOT}/spice/gista.sp"',
        f".param t_release={REF_FIRST + RELEASE:.6e} t_capture={capture:.6e} t_stop={stop:.6e} tmax={TMAX}",
        body,
        ".end",
        "",
    ])


def gains(lsb, unit):
    """kp, ki_shift and the acquisition step (fine LSB) for a fine LSB and a prop unit, both as a
    share of the frequency."""
    if lsb <= 0 or unit <= 0:
        raise MeasureError("the fine LSB and the prop unit must both raise the frequency")
    acquisition = min(15, max(1, round(ACQ_STEP_PS * 1e-12 / (lsb * T_REF))))
    kp = min(15, max(1, round(TRACK_STEP_PS * 1e-12 / (unit * T_REF))))
    ki_shift = next((shift for shift in range(4, 11) if kp << shift >= KI_PRODUCT), 10)
    return kp, ki_shift, acquisition


def band_step(found, band):
    """Relative frequency step of one band at fine 128, from a neighbour measured in the search."""
    neighbours = [(band + 1, 1), (band - 1, -1)]
    steps = [(found[other, 128] / found[band, 128]) ** side - 1 for other, side in neighbours if (other, 128) in found]
    if not steps or steps[0] <= 0:
        raise MeasureError("no neighbour band was measured at fine 128")
    return steps[0]


def compile_controller(folder, band, fine, kp, ki_shift, acquisition, band_code):
    presets = {"BAND": band, "CODE": fine, "KP": kp, "KI_SHIFT": ki_shift, "ACQ_KP": acquisition,
               "ACQ_KI": acquisition, "N_NOMINAL": N_NOMINAL, "BAND_CODE": band_code, "DCO_WAIT": DCO_WAIT}
    command = ["iverilog", "-g2012", "-o", str(folder / "gista_cosim.vvp"), "-s", "gista_cosim"]
    for name, value in presets.items():
        command += ["-P", f"gista_cosim.{name}={value}"]
    command += [str(ROOT / "rtl" / f"gista_{name}.sv") for name in RTL]
    subprocess.run(command, check=True)


def run_loop(folder, header, netlist, codes, edges, capture, stop):
    """One closed-loop run in `folder`, with its log and completion checked."""
    folder.mkdir(parents=True, exist_ok=True)
    compile_controller(folder, *codes)
    (folder / "reference.sp").write_text(reference_source(edges))
    log = sim.run_ngspice(loop_deck(header, netlist, capture, stop), folder)
    done = [line for line in log.splitlines() if line.startswith("loop_complete = ")]
    if not done or done[-1].split("=")[1].strip() != "1":
        raise MeasureError(f"the run in {folder} stopped before its stop time")
    return log


def phases(folder, vdd, stop):
    """Rising ref edges and fbc minus ref at each, from the run's phase waveform."""
    wave = sim.read_wrdata(folder / "loop_phase.txt", ["ref", "fb", "fbc", "bb", "en", "rstdiv"], stop=stop)
    ref = measure.crossings(wave["time"], wave["ref"], vdd / 2, "rise")
    fbc = measure.crossings(wave["time"], wave["fbc"], vdd / 2, "rise")
    return ref, measure.capture_phases(ref, fbc)


def nearest_edge(ref, at):
    index = int(np.argmin(np.abs(ref - at)))
    if abs(ref[index] - at) > 0.2 * T_REF:
        raise MeasureError(f"no ref edge near {at:.4g} s")
    return index


def landing(folder, header, netlist, codes, vdd):
    """Index of the reference edge that captures the first divider edge, and fbc minus ref there.

    The run stops once the first decision is made; the decision reads the capture of the edge
    before it.
    """
    edges = reference_edges()
    stop = edges[FIRST_DECISION_BY] + 0.2e-9
    run_loop(folder, header, netlist, codes, edges, edges[1], stop)
    rows = measure.read_controller_log(folder / "ctrl_log.csv")
    first = rows[0]["time_ps"] * 1e-12
    capture = int(np.argmin(np.abs(edges - (first - T_REF))))
    if abs(edges[capture] - (first - T_REF)) > 0.2 * T_REF:
        raise MeasureError(f"the first decision at {first:.4g} s lies on no reference edge")
    ref, phase = phases(folder, vdd, stop)
    return capture, phase[nearest_edge(ref, edges[capture])]


def landing_frequency(folder, vdd):
    """The DCO's frequency at the preset codes in the landing run, over the whole fb periods that
    start DCO_SETTLE or more after its enable.

    The ring's period moves by some 0.15 % with fb's level, which loads ck through the window and
    the divider, so it is timed over whole fb periods, as the block runs, which have no fb, cannot
    show that movement.
    """
    edges = reference_edges()
    stop = edges[FIRST_DECISION_BY] + 0.2e-9
    clock = sim.read_wrdata(folder / "loop_clock.txt", ["ck", "out", "supply"], stop=stop)
    phase = sim.read_wrdata(folder / "loop_phase.txt", ["ref", "fb", "fbc", "bb", "en", "rstdiv"], stop=stop)
    return measure.whole_cycle_frequency(clock["time"], clock["ck"], phase["time"], phase["fb"], vdd / 2,
                                         edges[DCO_ENABLE_EDGE] + DCO_SETTLE)


def enable_time(folder, vdd):
    """The rise of the DCO's en in the landing run, which the fit's settled runs copy (fit.ENABLED_AT)."""
    edges = reference_edges()
    wave = sim.read_wrdata(folder / "loop_phase.txt", ["ref", "fb", "fbc", "bb", "en", "rstdiv"],
                           stop=edges[FIRST_DECISION_BY] + 0.2e-9)
    rises = measure.crossings(wave["time"], wave["en"], vdd / 2, "rise")
    if rises.size != 1:
        raise MeasureError(f"en rises {rises.size} times in the landing run")
    return rises[0]


def waveform_figures(folder, vdd, start, stop):
    """Frequency error, power and reference spur over [start, stop]."""
    wave = sim.read_wrdata(folder / "loop_clock.txt", ["ck", "out", "supply"], stop=stop)
    out = measure.crossings(wave["time"], wave["out"], vdd / 2, "rise")
    ck = measure.crossings(wave["time"], wave["ck"], vdd / 2, "rise")
    ck = ck[(ck >= start) & (ck <= stop)]
    return {
        "freq_error_ppm": 1e6 * (measure.frequency(ck) / TARGET_HZ - 1),
        "power_mw": measure.power_mw(wave["time"], -wave["supply"], vdd, start, stop),
        "spur_dbc": measure.spur_dbc(measure.last_edges(out, LAST * N_NOMINAL + 1, stop), F_REF),
    }


def behavioural_cells(folder, header, netlist, vdd, found, band, step, prop_unit):
    """Behavioural leaves with the DCO fitted to this corner's tuning runs, as a file in `folder`."""
    for code in FIT_CODES:
        if (band, code) not in found:
            found[band, code] = tuning.frequency_at(folder / f"tune_b{band:02d}_f{code:03d}", header, netlist,
                                                    band, code, vdd)
    parameters = {f"dco_t{code}": 1 / found[band, code] for code in FIT_CODES}
    parameters.update(dco_band=band, dco_band_step=step, dco_prop_unit=prop_unit)
    lines = [f".param {name}={value:.9g}" for name, value in parameters.items()]
    path = folder / "behavioural_cells.sp"
    path.write_text("\n".join(lines) + "\n" + BEHAVIOURAL.read_text())
    return path, parameters


def model_fit(folder, header, netlist, vdd, band, fine, low, high):
    """Body of the process that measures the model's parameters for this loop and writes them to
    loop_model.params, and the settled frequency at the preset to preset_frequency.txt, exiting
    non-zero on a failure."""
    # the process is daemonic, so a loop that fails stops it at exit; the stop ends the running
    # ngspice too, because subprocess kills its child when an exception leaves it
    signal.signal(signal.SIGTERM, lambda *_: sys.exit(1))
    try:
        values, at_preset, drift = fit.loop_parameters(folder / "model_fit", header, netlist, vdd, band, fine, low, high)
        fit.write_parameters(folder / "loop_model.params", values)
        (folder / "preset_frequency.txt").write_text(f"{at_preset:.12g} {drift:.6g}\n")
    except (sim.SimulationError, MeasureError, OSError) as error:
        print(f"model parameters failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"model parameter cpu seconds: {used.ru_utime + used.ru_stime:.1f}", flush=True)


def start_model_fit(folder, header, netlist, vdd, band, fine, low, high):
    """Run model_fit in a process of its own beside the transistor loop."""
    sys.stdout.flush()
    sys.stderr.flush()
    process = multiprocessing.get_context("fork").Process(
        target=model_fit, args=(folder, header, netlist, vdd, band, fine, low, high), daemon=True)
    process.start()
    return process


def model_figures(values):
    """The model's slice boundaries and detector decision point, ref rise minus fbc rise in ps."""
    lines = [f"model_bound{k}_ps = {values[f'window_bound{k}_s'] * 1e12:.3f}" for k in range(6)]
    return lines + [f"model_detector_offset_ps = {values['detector_offset_s'] * 1e12:.3f}"]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    vdd = float(os.environ["SIGNOFF_VDD"])
    behavioural = os.environ.get("LOOP_LEAVES", "transistors") == "behavioural"

    # preset codes and the tracking step at them
    found = {}
    band, fine, low, high, f_preset = tuning.search(folder, header, netlist, vdd, TARGET_HZ, found)
    faster = tuning.frequency_at(folder / "tune_prop_up", header, netlist, band, fine, vdd, prop=tuning.PROP_REST + PROP_PROBE)
    slower = tuning.frequency_at(folder / "tune_prop_down", header, netlist, band, fine, vdd, prop=tuning.PROP_REST - PROP_PROBE)
    unit = (faster - slower) / (2 * PROP_PROBE * f_preset)
    lsb = (high / low - 1) / tuning.FINE_TOP
    kp, ki_shift, acquisition = gains(lsb, unit)
    step_ppm = 1e6 * kp * unit
    step = band_step(found, band)
    band_code = min(255, max(1, round(step / lsb)))
    codes = (band, fine, kp, ki_shift, acquisition, band_code)
    fitting = start_model_fit(folder, header, netlist, vdd, band, fine, low, high)
    if behavioural:
        netlist, fitted = behavioural_cells(folder, header, netlist, vdd, found, band, step, unit)
        for name, value in fitted.items():
            print(f"fit_{name} = {value:.6g}")
    print(f"preset_band = {band}")
    print(f"preset_fine = {fine}")
    print(f"band_low_ghz = {low / 1e9:.5f}")
    print(f"band_high_ghz = {high / 1e9:.5f}")
    print(f"preset_error_ppm = {1e6 * (f_preset / TARGET_HZ - 1):.1f}")
    print(f"fine_lsb_ppm = {1e6 * lsb:.1f}")
    print(f"prop_unit_ppm = {1e6 * unit:.2f}")
    print(f"kp = {kp}")
    print(f"ki_shift = {ki_shift}")
    print(f"acquisition_lsb = {acquisition}")
    print(f"tracking_step_ppm = {step_ppm:.1f}")
    print(f"band_code = {band_code}")

    # first run to the first decision, for the edge that the divider's first edge lands on
    capture, landed = landing(folder / "landing", header, netlist, codes, vdd)
    print(f"landing_edge = {capture}")
    print(f"landing_phase_ps = {landed * 1e12:.2f}")
    enabled = enable_time(folder / "landing", vdd)
    print(f"landing_enable_ns = {enabled * 1e9:.3f}")
    if abs(enabled - fit.ENABLED_AT) > 0.1e-9:
        raise MeasureError(f"the loop enables its DCO at {enabled * 1e9:.3f} ns, and the fit's settled runs at "
                           f"{fit.ENABLED_AT * 1e9:.3f} ns")

    # the reference steps early there, so that fbc trails ref by PHASE_STEP
    step = PHASE_STEP - landed
    edges = reference_edges(capture, step)
    last = capture + CYCLES
    stop = edges[last] + 0.2e-9
    run = folder / "loop"
    log = run_loop(run, header, netlist, codes, edges, edges[capture], stop)
    reversals, largest = sim.cosim_reversals(log)
    print(f"reference_step_ps = {step * 1e12:.2f}")
    print(f"cosim_reversals = {reversals}")
    print(f"cosim_reversal_max_ps = {largest * 1e12:.3f}")

    rows = measure.read_controller_log(run / "ctrl_log.csv")
    for name, value in measure.loop_figures(rows, CYCLES, N_NOMINAL).items():
        print(f"{name} = {value}")

    # each reading, its capture phase and its distance to the nearest slice boundary
    ref, phase = phases(run, vdd, stop)
    period = 1 / f_preset
    first = nearest_edge(ref, edges[capture])
    print(f"start_phase_ps = {phase[first] * 1e12:.2f}")
    for index, row in enumerate(rows[:CYCLES]):
        captured = phase[first + index]
        print(f"reading_e{index:02d} = {row['reading']}")
        print(f"phase_e{index:02d}_ps = {captured * 1e12:.2f}")
        print(f"margin_e{index:02d}_ps = {measure.boundary_distance(captured, period) * 1e12:.2f}")
    print(f"final_integral_lsb = {rows[CYCLES - 1]['integral'] / 1024:.3f}")

    figures = waveform_figures(run, vdd, edges[last] - LAST * T_REF, edges[last])
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    bbs = [row["bb"] for row in rows[CYCLES - LAST:CYCLES]]
    print(f"settled = {measure.settled(figures['freq_error_ppm'], step_ppm, bbs)}")

    # the model's parameters, measured beside the loop
    fitting.join()
    if fitting.exitcode != 0:
        raise MeasureError(f"the model parameter process ended with code {fitting.exitcode}")
    values = fit.read_parameters(folder / "loop_model.params", fit.loop_names(band))
    for line in model_figures(values):
        print(line)
    print(f"model_prop_unit_ppm = {1e6 * values['dco_prop_unit']:.2f}")

    # the DCO at the preset codes: the model fitted from the block runs, the settled block run
    # itself, and the transistor loop's landing run, with nothing scaled between them
    in_model = model.dco_frequency(values, band, fine)
    in_bench, drift = (float(word) for word in (folder / "preset_frequency.txt").read_text().split())
    print(f"bench_drift_ppm_per_ns = {drift * 1e-3:.4f}")
    in_loop = landing_frequency(folder / "landing", vdd)
    for name, value in (("model", in_model), ("bench", in_bench), ("loop", in_loop)):
        print(f"{name}_dco_preset_ghz = {value / 1e9:.6f}")
    print(f"model_against_loop_ppm = {1e6 * (in_model / in_loop - 1):.1f}")
    print(f"bench_against_loop_ppm = {1e6 * (in_bench / in_loop - 1):.1f}")
    print(f"model_against_bench_ppm = {1e6 * (in_model / in_bench - 1):.1f}")

    # the model from the same start, with its boundaries as measured and moved 0.1 T each way
    transistor_phases = [phase[first + index] for index in range(CYCLES)]
    transistor_readings = [row["reading"] for row in rows[:CYCLES]]
    binary = model.build_loop(folder / "model_build", codes, N_NOMINAL, DCO_WAIT)
    moves = {"": 0.0, "_later": BOUNDARY_MOVE * period, "_earlier": -BOUNDARY_MOVE * period}
    for suffix, shift in moves.items():
        parameters = folder / f"loop_model{suffix}.params"
        if shift:
            fit.write_parameters(parameters, model.shifted_boundaries(values, shift))
        model_phases, readings, error, landed = model.agreement(
            binary, folder / f"model{suffix}", parameters, reference_edges, REF_FIRST + RELEASE, FIRST_DECISION_BY,
            T_REF, phase[first], transistor_phases, PHASE_STEP)
        print(f"model_landing_phase{suffix}_ps = {landed * 1e12:.2f}")
        print(f"model_error{suffix}_pct = {error:.2f}")
        print(f"model_readings{suffix} = {' '.join(str(reading) for reading in readings[:READINGS_SHOWN])}")
        if not suffix:
            for index in range(CYCLES):
                print(f"model_phase_e{index:02d}_ps = {model_phases[index] * 1e12:.2f}")
            print(f"model_reading_mismatches = {sum(a != b for a, b in zip(readings, transistor_readings))}")
    print(f"transistor_readings = {' '.join(str(reading) for reading in transistor_readings[:READINGS_SHOWN])}")

    sim.print_cpu("simulator")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, MeasureError, subprocess.CalledProcessError, KeyError, OSError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
