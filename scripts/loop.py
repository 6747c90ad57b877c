#!/usr/bin/env python3
"""Closed loop on transistors at one corner, from a 300 ps phase error, with the loop filter co-simulated."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gista import measure, sim, tuning  # noqa: E402
from gista.measure import MeasureError  # noqa: E402

TARGET_HZ = 5.0e9
F_REF = 250e6
N_NOMINAL = 20
PHASE_STEP = 300e-12
CYCLES = 40
LAST = 16
KP = 12
KI_SHIFT = 6
BAND_CODE = 176

# ngspice's largest step; 2 ps reads ck 0.03 % slower than 1 ps and halves the run time
TMAX = "2p"
START_GUESS = 10.5e-9
EARLIEST_CAPTURE = 3e-9


def loop_deck(header, netlist, t_ref0, cycles):
    body = (ROOT / "bench" / "loop.sp").read_text()
    body = body.replace(".include controller.sp", f'.include "{ROOT}/bench/controller.sp"')
    return "\n".join([
        "gista closed loop",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{ROOT}/spice/gista.sp"',
        f".param t_ref0={t_ref0:.6e} ncycles={cycles} tmax={TMAX}",
        body,
        ".end",
        "",
    ])


def printed(log, name):
    found = re.findall(rf"^{name} = (\S+)", log, re.M)
    try:
        return float(found[-1])
    except (IndexError, ValueError):
        raise MeasureError(f"the run printed no {name}") from None


def compile_controller(folder, band, fine):
    presets = {"BAND": band, "CODE": fine, "KP": KP, "KI_SHIFT": KI_SHIFT, "N_NOMINAL": N_NOMINAL, "BAND_CODE": BAND_CODE}
    command = ["iverilog", "-g2012", "-o", str(folder / "gista_cosim.vvp"), "-s", "gista_cosim"]
    for name, value in presets.items():
        command += ["-P", f"gista_cosim.{name}={value}"]
    command += [str(ROOT / "rtl" / "gista_cosim.sv"), str(ROOT / "rtl" / "gista_loop_filter.sv")]
    subprocess.run(command, check=True)


def place_reference(folder, header, netlist, band, fine):
    """Reference timing that puts the first compared edge PHASE_STEP ahead of fbc.

    The divider's first edge after the uic start depends on the netlist's numerics, so the
    phase is measured on the very deck that the loop runs, stopped after the first capture,
    and only t_ref0 moves between the two runs.
    """
    run = folder / "start"
    run.mkdir(parents=True, exist_ok=True)
    compile_controller(run, band, fine)
    guess = START_GUESS
    log = sim.run_ngspice(loop_deck(header, netlist, guess, -0.7), run)
    phase = printed(log, "phase0_ps") * 1e-12
    t_ref0 = guess + phase - PHASE_STEP
    # the first capture must come after every reset is released
    while t_ref0 - 1 / F_REF < EARLIEST_CAPTURE:
        t_ref0 += 1 / F_REF
    return t_ref0


def waveform_figures(run, vdd, stop):
    """Frequency error, power and reference spur over the last LAST reference periods."""
    wave = sim.read_wrdata(run / "loop_clock.txt", ["ck", "out", "supply"], stop=stop)
    stop = min(stop, wave["time"][-1])
    start = stop - LAST / F_REF
    out = measure.crossings(wave["time"], wave["out"], vdd / 2, "rise")
    ck = measure.crossings(wave["time"], wave["ck"], vdd / 2, "rise")
    return {
        "freq_error_ppm": 1e6 * (measure.frequency(ck[ck >= start]) / TARGET_HZ - 1),
        "power_mw": measure.power_mw(wave["time"], -wave["supply"], vdd, start, stop),
        "spur_dbc": measure.spur_dbc(measure.last_edges(out, LAST * N_NOMINAL + 1, stop), F_REF),
    }


def main():
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    vdd = float(os.environ["SIGNOFF_VDD"])

    band, fine, low, high, _ = tuning.search(folder, header, netlist, vdd, TARGET_HZ)
    print(f"preset_band = {band}")
    print(f"preset_fine = {fine}")
    print(f"band_low_ghz = {low / 1e9:.5f}")
    print(f"band_high_ghz = {high / 1e9:.5f}")

    t_ref0 = place_reference(folder, header, netlist, band, fine)
    run = folder / "loop"
    run.mkdir(parents=True, exist_ok=True)
    compile_controller(run, band, fine)
    log = sim.run_ngspice(loop_deck(header, netlist, t_ref0, CYCLES), run, minutes=40)
    if printed(log, "loop_complete") != 1:
        raise MeasureError("the loop run stopped before its stop time")
    print(f"start_phase_ps = {printed(log, 'phase0_ps'):.2f}")
    reversals, largest = sim.cosim_reversals(log)
    print(f"cosim_reversals = {reversals}")
    print(f"cosim_reversal_max_ps = {largest * 1e12:.3f}")
    stop = t_ref0 + CYCLES / F_REF

    rows = measure.read_controller_log(run / "ctrl_log.csv")
    figures = measure.loop_figures(rows, CYCLES, N_NOMINAL)
    for name, value in figures.items():
        print(f"{name} = {value}")
    for row in rows[:6]:
        print(f"reading_e{row['edge']} = {row['reading']}")
    print(f"final_integral_lsb = {rows[CYCLES - 1]['integral'] / 1024:.3f}")

    for name, value in waveform_figures(run, vdd, stop).items():
        print(f"{name} = {value:.3f}")

    sim.print_cpu()


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, MeasureError, subprocess.CalledProcessError, KeyError, OSError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
