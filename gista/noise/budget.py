"""The corner's noise budget: the DCO's phase noise by source, the detector's and the reference
edge's timing noise, and the levels that the real-number model carries for them."""

import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from gista import measure, sim, tuning
from gista.measure import MeasureError
from gista.noise import dco, edges, loop

POWER_STOP = 2.2e-9
POWER_FROM = 1.2e-9
OFFSETS = np.geomspace(1e3, 1e9, 61)


@dataclass
class Budget:
    oscillator: object
    detector: object
    receiver: object

    # the edges take their window figures, because a transient with the stage's own noise current
    # injected on the fbc buffer gave 51 fs against 44 fs for the window figure and 205 fs for the
    # static one, whose node would integrate noise far longer than a real edge lets it
    @property
    def detector_jitter(self):
        return self.detector.window

    @property
    def ref_jitter(self):
        return self.receiver.window

    def model_noise(self):
        """Levels of the model's plusargs: white fm per DCO period, flicker fm, detector time noise."""
        return {"dco_jitter": self.oscillator.dco_jitter, "dco_flicker": self.oscillator.dco_flicker,
                "fbc_jitter": self.detector_jitter}

    def open_loop(self):
        return OpenLoop(self.oscillator.f0, dict(self.oscillator.white), dict(self.oscillator.flicker),
                        self.detector_jitter, self.ref_jitter)


@dataclass
class OpenLoop:
    """The levels of every source at the DCO output with no loop: the DCO's phase-noise coefficients
    by source (as in gista.noise.dco) and the detector's and reference edge's timing noise (s rms)."""
    f0: float
    white: dict
    flicker: dict
    detector_jitter: float
    ref_jitter: float

    def table(self, offsets=OFFSETS):
        """Single-sideband phase noise (linear, 1/Hz) of each source at `offsets`.

        The detector and the reference edges are white in phase at the reference rate, so each
        gives (2 pi f0 sigma)^2 / f_ref at every offset.
        """
        offsets = np.asarray(offsets, float)
        table = {source: dco.single_sideband(self.white[source], self.flicker[source], offsets)
                 for source in dco.SOURCES}
        for name, sigma in (("detector", self.detector_jitter), ("reference", self.ref_jitter)):
            table[name] = np.full(len(offsets), (2 * math.pi * self.f0 * sigma) ** 2 / loop.REF_HZ)
        return table


def write_open_loop(path, levels):
    with open(path, "w") as handle:
        json.dump({"f0_hz": levels.f0, "white": levels.white, "flicker": levels.flicker,
                   "detector_jitter_s": levels.detector_jitter, "ref_jitter_s": levels.ref_jitter}, handle, indent=1)


def read_open_loop(path):
    """The levels that `write_open_loop` wrote; a missing file, entry or source fails."""
    try:
        data = json.loads(Path(path).read_text())
        levels = OpenLoop(float(data["f0_hz"]),
                          {source: float(data["white"][source]) for source in dco.SOURCES},
                          {source: float(data["flicker"][source]) for source in dco.SOURCES},
                          float(data["detector_jitter_s"]), float(data["ref_jitter_s"]))
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise MeasureError(f"{path} holds no noise levels: {error!r}") from None
    values = [levels.f0, levels.detector_jitter, levels.ref_jitter, *levels.white.values(), *levels.flicker.values()]
    if not all(math.isfinite(value) and value >= 0 for value in values) or not levels.f0 > 0:
        raise MeasureError(f"{path} holds a level that is negative or not finite")
    return levels


def corner_noise(folder, header, netlist, vdd):
    """Every source of the budget at the corner that the header sets."""
    folder = Path(folder)
    oscillator = dco.estimate(folder / "dco", header, netlist, vdd)
    detector, receiver = edges.measure(folder / "edges", header, netlist, vdd)
    return Budget(oscillator, detector, receiver)


def power_deck(header, netlist, band, fine, vdd):
    deck = tuning.tuning_deck(header, netlist, band, fine, vdd, POWER_STOP)
    for old, new in ((".save v(ck)", ".save v(ck) i(vdd)"), ("wrdata wave.txt v(ck)", "wrdata wave.txt v(ck) i(vdd)")):
        if old not in deck:
            raise MeasureError(f"the tuning deck has no line '{old}'")
        deck = deck.replace(old, new)
    return deck


def dco_power(folder, header, netlist, band, fine, vdd):
    """Supply power (W) of the DCO with its clock fanout at one code, over whole periods."""
    folder = Path(folder)
    sim.run_ngspice(power_deck(header, netlist, band, fine, vdd), folder)
    wave = sim.read_wrdata(folder / "wave.txt", ["ck", "supply"], stop=POWER_STOP)
    return supply_power(wave["time"], wave["ck"], wave["supply"], vdd)


def supply_power(time, clock, current, vdd, start=POWER_FROM):
    """Mean of -vdd i(vdd) between the first and last rising clock edges after `start`."""
    rises = measure.crossings(np.asarray(time, float), np.asarray(clock, float), vdd / 2, "rise")
    rises = rises[rises >= start]
    if len(rises) < 2:
        raise MeasureError("fewer than two clock periods to take the power over")
    inside = (time >= rises[0]) & (time <= rises[-1])
    mean = np.trapezoid(np.asarray(current)[inside], np.asarray(time)[inside]) / (rises[-1] - rises[0])
    if mean >= 0:
        raise MeasureError("the supply delivers no current")
    return -vdd * mean


def figure_of_merit(jitter_s, power_w):
    """10 log10((jitter / 1 s)^2 (power / 1 mW)) in dB."""
    if jitter_s <= 0 or power_w <= 0:
        raise MeasureError("the figure of merit needs a positive jitter and power")
    return 10.0 * math.log10(jitter_s ** 2 * power_w / 1e-3)


def write_phase_noise(path, levels, frequency, density, offsets=OFFSETS):
    """Phase noise by source with no loop (an OpenLoop), and the model's closed-loop total, in dBc/Hz."""
    table = levels.table(offsets)
    closed = (2 * math.pi * levels.f0) ** 2 * np.asarray(density) / 2
    with open(path, "w") as handle:
        handle.write("# single-sideband phase noise in dBc/Hz, estimates on BSIM-CMG's default noise coefficients\n")
        handle.write("offset_hz," + ",".join(table) + ",open_loop_total\n")
        total = sum(table.values())
        for index, offset in enumerate(offsets):
            cells = [f"{10 * math.log10(values[index]):.2f}" for values in table.values()]
            handle.write(f"{offset:.6g}," + ",".join(cells) + f",{10 * math.log10(total[index]):.2f}\n")
        handle.write("\noffset_hz,closed_loop_model\n")
        for offset, level in zip(frequency, closed):
            if level > 0:
                handle.write(f"{offset:.6g},{10 * math.log10(level):.2f}\n")
