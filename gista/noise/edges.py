"""Timing noise that the detector adds at its decision and that the receiver puts on each ref edge.

Every figure is an estimate, because the ASAP7 cards set no noise parameters and BSIM-CMG's
defaults apply. `sigma` is the usual first-order estimate: each stage held at its mid-transition
bias point, its .noise output integrated over frequency and divided by the slew of that output in
a noiseless transient of the loop, the stages summed in quadrature. `window` is a cross-check
that lets each stage's output gather its high-frequency noise current only for the time its edge
takes to reach mid-supply.
"""

import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from gista import sim
from gista.noise import fixture, phase

ROOT = Path(__file__).resolve().parents[2]
LOADS = ROOT / "bench" / "loads.sp"

# the band of the jitter row's lower offset up to far beyond every stage's bandwidth
LOW = 1e4
HIGH = 1e12
POINTS_PER_DECADE = 20

# a top decade that holds more than this share of the variance means the spectrum is cut short
TAIL_SHARE = 0.05

# a noise run whose stage output sits further than this from its target is refused (V)
BIAS_TOLERANCE = 5e-3
# the sense amplifier's outputs must stay this close to count as balanced (V)
BALANCE_TOLERANCE = 20e-3

# bias searches
SWEEP_STEP = 0.1e-3
PAIR_SPAN = 0.15

# the loop's reference source starts its first rise at 0.52 ns in the detector bench, so the
# first run finds the first fbc edge after the window leaves reset and the second moves ref onto it
REF_DELAY = 0.52e-9
FIRST_STOP = 2.0e-9
FIRST_STEP = "5p"
SETTLED = 0.4e-9
STEP = "1p"
AFTER_EDGE = 0.25e-9
SEARCH_MARGIN = 10e-12

DETECTOR = "x1.xbbpd"
RECEIVER = "xrefrx"
SOURCE = "xsource"

TOP = [
    "xsource refp refn 0 ref_source delay={tref}",
    "xrefrx refp refn ref vrx 0 refrx",
    "x1 ck ckb fb ref rst fbc s0 s1 s2 s3 s4 s5 bb vwin vpd 0 ref_load",
]


class NoiseError(RuntimeError):
    pass


@dataclass(frozen=True)
class Part:
    """One stage's share of an edge's timing noise.

    `noise` is the rms voltage (V) at the decision node, `slew` that node's slope there (V/s).
    `drift` (V²/s) is how fast the variance of the node's voltage grows while it is free to move,
    half its white noise current density over its capacitance squared, and `swing` (V) is how
    far the edge travels before it is read. A part without a drift has no window figure.
    """
    name: str
    noise: float
    slew: float
    drift: float = None
    swing: float = None

    @property
    def sigma(self):
        return edge_jitter(self.noise, self.slew)

    @property
    def window(self):
        if self.drift is None:
            return None
        if not (self.drift >= 0 and self.swing > 0):
            raise NoiseError(f"{self.name}: no window figure from drift {self.drift!r} and swing {self.swing!r}")
        return edge_jitter(math.sqrt(self.drift * self.swing / abs(self.slew)), self.slew)


@dataclass(frozen=True)
class Budget:
    name: str
    parts: tuple = field(default_factory=tuple)

    @property
    def sigma(self):
        return quadrature([part.sigma for part in self.parts])

    @property
    def window(self):
        """The window cross-check, with the first-order figure of every part that has none."""
        return quadrature([part.sigma if part.window is None else part.window for part in self.parts])

    def largest(self):
        if not self.parts:
            raise NoiseError(f"{self.name} has no parts")
        return max(self.parts, key=lambda part: part.sigma)


def edge_jitter(noise, slew):
    """Timing noise (s rms) of an edge with `noise` V rms on it and a slew of `slew` V/s."""
    if not (math.isfinite(noise) and math.isfinite(slew)) or noise < 0 or slew == 0:
        raise NoiseError(f"no jitter from {noise!r} V rms at {slew!r} V/s")
    return noise / abs(slew)


def quadrature(values):
    values = [float(value) for value in values]
    if not values:
        raise NoiseError("nothing to sum")
    if any(not math.isfinite(value) or value < 0 for value in values):
        raise NoiseError(f"parts must be finite and not negative: {values}")
    return math.sqrt(sum(value * value for value in values))


def read_spectrum(path, count=1):
    """Frequency and `count` noise densities (V/sqrt(Hz)) from an ngspice wrdata file of a .noise run."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise NoiseError(f"cannot read {path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != 2 * count:
        raise NoiseError(f"{path}: {data.shape[1]} columns and {data.shape[0]} rows, not {count} spectra")
    frequency = data[:, 0]
    if any(not np.array_equal(data[:, 2 * index], frequency) for index in range(count)):
        raise NoiseError(f"{path}: the spectra have different frequencies")
    densities = [data[:, 2 * index + 1] for index in range(count)]
    if not np.all(np.isfinite(data)) or frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise NoiseError(f"{path}: frequencies must be finite, above zero and rising")
    if any(np.any(density <= 0) for density in densities):
        raise NoiseError(f"{path}: a density is not above zero")
    return frequency, densities


def integrated_noise(frequency, density, low=LOW, high=HIGH):
    """Rms voltage (V) of a density (V/sqrt(Hz)) from `low` to `high`, refused if its top decade dominates."""
    try:
        variance = phase.integrate_loglog(frequency, np.asarray(density, float) ** 2, low, high)
        tail = phase.integrate_loglog(frequency, np.asarray(density, float) ** 2, high / 10, high)
    except phase.PhaseNoiseError as error:
        raise NoiseError(str(error)) from None
    if tail > TAIL_SHARE * variance:
        raise NoiseError(f"the top decade holds {100 * tail / variance:.1f} % of the noise, so the band is cut short")
    return math.sqrt(variance)


def drift(frequency, density):
    """Half the white noise current over capacitance squared (V²/s), from the top of a node's spectrum.

    Far above its pole a node's noise falls as i² / (2 pi f C)², so density² (2 pi f)² / 2 there
    is the growth of its variance per second while it is not held.
    """
    return float((density[-1] * 2 * math.pi * frequency[-1]) ** 2 / 2)


@dataclass(frozen=True)
class Crossing:
    time: float
    level: float
    slew: float


def crossing(time, value, level, direction, after):
    """The first crossing of `level` in `direction` ("rise" or "fall") after `after`, with its slope."""
    if direction not in ("rise", "fall"):
        raise NoiseError(f"unknown direction {direction!r}")
    time = np.asarray(time, float)
    value = np.asarray(value, float)
    sign = 1 if direction == "rise" else -1
    above = sign * (value - level) >= 0
    index = np.nonzero(~above[:-1] & above[1:] & (time[1:] > after))[0]
    if index.size == 0:
        raise NoiseError(f"no {direction} through {level:.4g} V after {after:.4g} s")
    i = index[0]
    slope = (value[i + 1] - value[i]) / (time[i + 1] - time[i])
    at = time[i] + (level - value[i]) / slope
    return Crossing(at, level, slope)


def last_crossing(time, value, level, direction):
    if direction not in ("rise", "fall"):
        raise NoiseError(f"unknown direction {direction!r}")
    time = np.asarray(time, float)
    value = np.asarray(value, float)
    sign = 1 if direction == "rise" else -1
    above = sign * (value - level) >= 0
    index = np.nonzero(~above[:-1] & above[1:])[0]
    if index.size == 0:
        raise NoiseError(f"no {direction} through {level:.4g} V")
    return crossing(time, value, level, direction, time[index[-1]] - 1e-18)


@dataclass(frozen=True)
class Stage:
    """An inverting stage from `input` to `output`, whose output is biased at half the supply."""
    name: str
    input: str
    output: str


FBC_CHAIN = (
    Stage("fbca", "fbc", f"{DETECTOR}.fbca"),
    Stage("fbcs", f"{DETECTOR}.fbca", f"{DETECTOR}.fbcs"),
    Stage("fbcb", f"{DETECTOR}.fbcs", f"{DETECTOR}.fbcb"),
    Stage("fbcd", f"{DETECTOR}.fbcb", f"{DETECTOR}.fbcd"),
)
CLOCK_CHAIN = (
    Stage("refb", "ref", f"{DETECTOR}.refb"),
    Stage("clk", f"{DETECTOR}.refb", f"{DETECTOR}.clk"),
)
TAPER = (
    Stage("ampb", f"{RECEIVER}.amp", f"{RECEIVER}.ampb"),
    Stage("refb", f"{RECEIVER}.ampb", f"{RECEIVER}.refb"),
    Stage("ref", f"{RECEIVER}.refb", "ref"),
)
SENSE_FREE = tuple(f"{DETECTOR}.{net}" for net in ("tail", "dp", "dn", "outp", "outn"))
SENSE_INPUTS = (f"{DETECTOR}.fbcd", f"{DETECTOR}.fbcb")
PAIR_FREE = ("refp", "refn") + tuple(f"{RECEIVER}.{net}" for net in ("bias", "amp", "tailn", "tailp"))
PAIR_DRIVEN = (f"{SOURCE}.refp_src", f"{SOURCE}.refn_src")
PAIR_OUTPUT = f"{RECEIVER}.amp"


def loop_elements(netlist):
    """The flat elements of the receiver, its source and everything ref drives in the loop."""
    text = Path(netlist).read_text() + "\n" + LOADS.read_text()
    return fixture.flatten(text, [line.replace("{tref}", "0") for line in TOP])


def cuts(elements):
    """The cut of every stage, keyed by its part name in each budget."""
    found = {}
    for prefix, chain in (("det", FBC_CHAIN + CLOCK_CHAIN), ("rx", TAPER)):
        for stage in chain:
            part = fixture.cut(elements, [stage.output], [stage.input])
            if not fixture.gates_on(part.elements, stage.input):
                raise NoiseError(f"no device of {stage.output} takes its gate from {stage.input}")
            found[prefix, stage.name] = part
    found["det", "sense"] = fixture.cut(elements, SENSE_FREE, SENSE_INPUTS)
    found["rx", "pair"] = fixture.cut(elements, PAIR_FREE, PAIR_DRIVEN)
    return found


def transient_deck(header, netlist, tref, stop, step, nets):
    probes = " ".join(f"v({net})" for net in nets)
    return "\n".join([
        "detector and receiver edges in the loop",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{LOADS}"',
        "vdd vdd 0 {vdd}",
        "vwin vwin 0 {vdd}",
        "vpd vpd 0 {vdd}",
        "vrx vrx 0 {vdd}",
        "xclock ck ckb vdd 0 ck_source",
        "xclockload ck ckb vdd 0 ck_load_without_window",
        "xfeedback fb vdd 0 fb_source delay=0.265n period=3.6n",
        "vrst rst 0 pwl(0 {vdd} 0.1n {vdd} 0.12n 0)",
        *(line.replace("{tref}", f"{tref:.9g}") for line in TOP),
        f".save {probes}",
        ".control",
        f"tran {step} {stop:.9g} 0 {step} uic",
        f"wrdata wave.txt {probes}",
        ".endc",
        ".end",
        "",
    ])


class Edges:
    """The loop's fbc and ref edges at one corner, with ref moved onto fbc as in lock."""

    def __init__(self, wave, vdd):
        self.wave = wave
        self.vdd = vdd
        self.half = vdd / 2

    def at(self, net, time):
        if net == fixture.GROUND:
            return 0.0
        if net not in self.wave:
            raise NoiseError(f"the transient did not keep {net}")
        return float(np.interp(time, self.wave["time"], self.wave[net]))

    def held(self, part, time):
        return {net: self.at(net, time) for net in part.held}

    def chain(self, stages, start, direction):
        """The mid-supply crossing of each stage's output, each after the one before."""
        found = []
        after = start
        for stage in stages:
            direction = "fall" if direction == "rise" else "rise"
            edge = crossing(self.wave["time"], self.wave[stage.output], self.half, direction, after - SEARCH_MARGIN)
            found.append(edge)
            after = edge.time
        return found


def measure_edges(folder, header, netlist, vdd, nets):
    """Run the loop's detector and receiver twice, the second time with ref on the fbc edge."""
    folder = Path(folder)
    first = folder / "edges_first"
    sim.run_ngspice(transient_deck(header, netlist, REF_DELAY, FIRST_STOP, FIRST_STEP, ["fbc", "ref"]), first)
    wave = sim.read_wrdata(first / "wave.txt", ["fbc", "ref"], stop=FIRST_STOP)
    fbc = crossing(wave["time"], wave["fbc"], vdd / 2, "rise", SETTLED)
    ref = crossing(wave["time"], wave["ref"], vdd / 2, "rise", 0.0)
    if fbc.time < ref.time:
        raise NoiseError(f"fbc rises at {fbc.time:.4g} s, before the first ref edge at {ref.time:.4g} s")

    nets = sorted(set(nets) | {"fbc", "ref", "refp", "refn"})
    tref = REF_DELAY + fbc.time - ref.time
    stop = math.ceil((fbc.time + AFTER_EDGE) / 1e-12) * 1e-12
    second = folder / "edges"
    sim.run_ngspice(transient_deck(header, netlist, tref, stop, STEP, nets), second)
    wave = sim.read_wrdata(second / "wave.txt", nets, stop=stop)
    return Edges(wave, vdd)


def _value(log, name):
    """The number that ngspice printed as `name = value`."""
    for line in log.splitlines():
        left, _, right = line.partition("=")
        if left.strip().lower() == name.lower():
            try:
                return float(right.split()[0])
            except (IndexError, ValueError):
                break
    raise NoiseError(f"ngspice printed no value for {name}")


def level_input(folder, header, part, voltages, sources, swept, start, stop, output, target):
    """The value of source `swept` at which `output` crosses `target`, from a dc sweep of the cut."""
    deck = fixture.deck("bias search", header, part, voltages, sources, [
        f"dc {swept} {start:.6g} {stop:.6g} {SWEEP_STEP:.6g}",
        f"wrdata sweep.txt v({output})",
    ])
    sim.run_ngspice(deck, folder, "sweep")
    columns = sim.read_wrdata(Path(folder) / "sweep.txt", ["out"])
    values = columns["out"] - target
    index = np.nonzero(np.sign(values[:-1]) != np.sign(values[1:]))[0]
    if index.size != 1:
        raise NoiseError(f"{output} crosses {target:.4g} V {index.size} times over the sweep of {swept}")
    i = index[0]
    x = columns["time"]
    return x[i] - values[i] * (x[i + 1] - x[i]) / (values[i + 1] - values[i])


def noise_run(folder, header, part, voltages, sources, output, source, checks, name="noise"):
    """Operating point and .noise of a cut; `checks` are nets whose op value is returned."""
    names = [f"v({net})" for net in checks]
    control = ["op", *(f"print {name}" for name in names),
               f"noise v({output}) {source} dec {POINTS_PER_DECADE} {LOW:.6g} {HIGH:.6g}",
               "setplot noise1", f"wrdata {name}_spectrum.txt onoise_spectrum inoise_spectrum"]
    log = sim.run_ngspice(fixture.deck("stage noise", header, part, voltages, sources, control), folder, name)
    bias = {net: _value(log, name) for net, name in zip(checks, names)}
    frequency, (output_density, input_density) = read_spectrum(Path(folder) / f"{name}_spectrum.txt", 2)
    return bias, frequency, output_density, input_density


def stage_part(folder, header, edges, part, stage, edge):
    """Noise of an inverting stage at its mid-transition bias, and its share of the edge."""
    voltages = edges.held(part, edge.time)
    probe = "vprobe"
    swept = [f"{probe} {stage.input} 0 dc 0"]
    trip = level_input(folder, header, part, voltages, swept, probe, 0.0, edges.vdd, stage.output, edges.half)
    sources = [f"{probe} {stage.input} 0 dc {trip:.9g} ac 1"]
    bias, frequency, density, _ = noise_run(folder, header, part, voltages, sources, stage.output, probe, [stage.output])
    if abs(bias[stage.output] - edges.half) > BIAS_TOLERANCE:
        raise NoiseError(f"{stage.output} sits at {bias[stage.output]:.4f} V in its noise run, not at {edges.half:.4f} V")
    return Part(stage.name, integrated_noise(frequency, density), edge.slew, drift(frequency, density), edges.half)


def sense_part(folder, header, edges, part, decision):
    """Input-referred noise of the sense amplifier with both inputs at their crossing level and clk high.

    The output noise across outp and outn is integrated and referred to the input pair through
    the low-frequency gain from the input difference to that output.
    """
    voltages = edges.held(part, decision.time)
    plus, minus = SENSE_INPUTS
    sources = [f"vcommon {minus} 0 dc {decision.level:.9g}", f"vdifference {plus} {minus} dc 0 ac 1"]
    outp, outn = f"{DETECTOR}.outp", f"{DETECTOR}.outn"

    # the balanced point is unstable, so an op from rest falls to one side; a run with outp and outn
    # tied finds it, and its voltages start the noise run's op
    names = [f"v({net})" for net in SENSE_FREE]
    log = sim.run_ngspice(fixture.deck("balanced sense amplifier", header, part, voltages,
                                       sources + [f"vtie {outp} {outn} dc 0"], ["op", *(f"print {name}" for name in names)]),
                          folder, "balance")
    start = [f".nodeset v({net})={_value(log, name):.9g}" for net, name in zip(SENSE_FREE, names)]
    bias, frequency, output_density, input_density = noise_run(
        folder, header, part, voltages, sources + start, f"{outp}, {outn}", "vdifference", [outp, outn])
    if abs(bias[outp] - bias[outn]) > BALANCE_TOLERANCE:
        raise NoiseError(f"the sense amplifier is not balanced in its noise run: outp {bias[outp]:.4f} V, outn {bias[outn]:.4f} V")
    gain = output_density[0] / input_density[0]
    return Part("sense", integrated_noise(frequency, output_density) / gain, decision.slew)


def pair_part(folder, header, edges, part, edge):
    """Noise at amp, the pair's output, biased so that amp is at half the supply.

    Two parts come back: the receiver's own devices, and the thermal noise of the 50 ohm source
    resistors, which is what a second run with those resistors made quiet no longer holds.
    """
    voltages = edges.held(part, edge.time)
    plus, minus = PAIR_DRIVEN
    common = (edges.at(plus, edge.time) + edges.at(minus, edge.time)) / 2

    def plus_at(minus_level):
        sources = [f"vdrivep {plus} 0 dc 0", f"vdriven {minus} 0 dc {minus_level:.9g}"]
        return level_input(folder, header, part, voltages, sources, "vdrivep",
                           common - PAIR_SPAN, common + PAIR_SPAN, PAIR_OUTPUT, edges.half)

    # the second sweep moves refn down by half the difference that the first found, so the
    # common mode stays close to the source's
    minus_level = common - (plus_at(common) - common) / 2
    plus_level = plus_at(minus_level)
    sources = [f"vdrivep {plus} 0 dc {plus_level:.9g} ac 1", f"vdriven {minus} 0 dc {minus_level:.9g}"]

    quiet = fixture.Cut([fixture.Element(element.name, element.nets, f"{element.rest} noisy=0")
                         if element.kind == "R" else element for element in part.elements], part.free, part.driven)
    found = {}
    for name, cut in (("noise", part), ("quiet", quiet)):
        bias, frequency, density, _ = noise_run(folder, header, cut, voltages, sources, PAIR_OUTPUT, "vdrivep", [PAIR_OUTPUT], name)
        if abs(bias[PAIR_OUTPUT] - edges.half) > BIAS_TOLERANCE:
            raise NoiseError(f"amp sits at {bias[PAIR_OUTPUT]:.4f} V in its noise run, not at {edges.half:.4f} V")
        found[name] = (integrated_noise(frequency, density), drift(frequency, density))
    (total, total_drift), (own, own_drift) = found["noise"], found["quiet"]
    if not any(element.kind == "R" for element in part.elements) or own > total:
        raise NoiseError("the pair's cut holds no source resistor, or quieting it raised the noise")
    return (Part("pair", own, edge.slew, own_drift, edges.half),
            Part("source", math.sqrt(total ** 2 - own ** 2), edge.slew, max(total_drift - own_drift, 0.0), edges.half))


def measure(folder, header, netlist, vdd):
    """Detector and receiver budgets at one corner, from runs in `folder`."""
    folder = Path(folder)
    elements = loop_elements(netlist)
    parts = cuts(elements)
    nets = {net for part in parts.values() for net in part.held + list(part.free) + list(part.driven)}
    edges = measure_edges(folder, header, netlist, vdd, nets)
    time = edges.wave["time"]

    fbc = last_crossing(time, edges.wave["fbc"], edges.half, "rise")
    ref = last_crossing(time, edges.wave["ref"], edges.half, "rise")
    data = edges.chain(FBC_CHAIN, fbc.time, "rise")
    clock = edges.chain(CLOCK_CHAIN, ref.time, "rise")
    difference = edges.wave[SENSE_INPUTS[0]] - edges.wave[SENSE_INPUTS[1]]
    zero = crossing(time, difference, 0.0, "rise", data[-2].time - SEARCH_MARGIN)
    decision = Crossing(zero.time, edges.at(SENSE_INPUTS[0], zero.time), zero.slew)

    detector = []
    for stage, edge in zip(FBC_CHAIN + CLOCK_CHAIN, data + clock):
        detector.append(stage_part(folder / f"det_{stage.name}", header, edges, parts["det", stage.name], stage, edge))
    detector.append(sense_part(folder / "det_sense", header, edges, parts["det", "sense"], decision))

    refp_minus_refn = edges.wave["refp"] - edges.wave["refn"]
    start = last_crossing(time, refp_minus_refn, 0.0, "rise")
    amp = crossing(time, edges.wave[PAIR_OUTPUT], edges.half, "fall", start.time - SEARCH_MARGIN)
    taper = edges.chain(TAPER, amp.time, "fall")
    receiver = list(pair_part(folder / "rx_pair", header, edges, parts["rx", "pair"], amp))
    for stage, edge in zip(TAPER, taper):
        receiver.append(stage_part(folder / f"rx_{stage.name}", header, edges, parts["rx", stage.name], stage, edge))
    return Budget("detector", tuple(detector)), Budget("receiver", tuple(receiver))
