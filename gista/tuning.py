"""The DCO's tuning deck and the choice of the codes nearest a target frequency."""

from pathlib import Path

import numpy as np

from gista import measure, sim
from gista.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
LOADS = ROOT / "bench" / "loads.sp"

PROP_REST = 32
PROP_BITS = 6
BANDS = 32
FINE_TOP = 255
FINE_MID = 128
REFINE = 2

# the loop's largest step, about 52 a cycle at 5 GHz, and the codes are chosen at the same step because
# the ring's frequency moves with the step (a 2 ps step reads it some 1e-3 faster); a 4 ps step is
# avoided, because at exactly 50 steps a cycle the ring pulls towards the time grid and its
# frequency beats by up to 4e-4 with a period of some 20 ns
LOOP_STEP = 3.83e-12
STEP = "3.83p"
SEARCH_STOP = 2.2e-9
SEARCH_SETTLE = 1.0e-9

# the loop's own start: the codes at their reset values (CODES reads band 15 and fine 128 after
# reset, prop rests at 32), the preset written with the ring stopped and the ring enabled four
# reference edges later, all through the co-simulation bridges of bench/controller.sp. A band
# switch that opens on a stopped ring keeps its node's charge, and with any XSPICE bridge in a deck
# ngspice cuts some 30 % of the steps below the largest, so the ring runs some 400 ppm apart (tt)
# and up to 1.6e-3 apart (ff) from a run with its codes from the start and no bridge
RESET_BAND = 15
RESET_FINE = 128
WRITTEN_AT = 5.06e-9
ENABLED_AT = 9.06e-9
BRIDGES = [
    ".model bridge_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)",
    ".model bridge_out dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=10p t_fall=10p)",
]
CODE_BUSES = (("band", 5), ("fine", 8), ("prop", PROP_BITS))
CODE_EDGE = 20e-12


def preset_band(frequency, target):
    """Band whose fine range holds `target`, with its frequencies at fine 0 and 255.

    `frequency(band, fine)` simulates one setting. The band comes from a binary search at mid
    fine, moved to a neighbour when its fine range misses the target.
    """
    bottom, top = 0, BANDS - 1
    while bottom < top:
        middle = (bottom + top) // 2
        if frequency(middle, FINE_MID) < target:
            bottom = middle + 1
        else:
            top = middle
    band = bottom
    if band > 0 and target - frequency(band - 1, FINE_MID) < frequency(band, FINE_MID) - target:
        band -= 1
    for _ in range(2):
        low, high = frequency(band, 0), frequency(band, FINE_TOP)
        if target < low and band > 0:
            band -= 1
        elif target > high and band < BANDS - 1:
            band += 1
        else:
            break
    low, high = frequency(band, 0), frequency(band, FINE_TOP)
    if not low <= target <= high:
        raise MeasureError(f"no band reaches {target / 1e9:.4f} GHz: band {band} spans {low / 1e9:.4f} to {high / 1e9:.4f} GHz")
    return band, low, high


def preset_code(frequency, target):
    """Band and fine code nearest `target`, with the band's frequencies at fine 0 and 255.

    The band is `preset_band`'s, and the fine code is interpolated on the period between the
    band's ends and refined twice.
    """
    band, low, high = preset_band(frequency, target)

    # the fine bank removes capacitance in equal steps, so the period, not the frequency, is
    # close to linear in the code; two secant steps on the period follow the first guess
    points = [(0, 1 / low), (FINE_TOP, 1 / high)]
    fine = _period_guess(points, 1 / target)
    for _ in range(REFINE):
        points.append((fine, 1 / frequency(band, fine)))
        below = max((point for point in points if point[1] >= 1 / target), key=lambda point: point[0])
        above = min((point for point in points if point[1] <= 1 / target), key=lambda point: point[0])
        if below[0] == above[0]:
            break
        fine = _period_guess([below, above], 1 / target)
    return band, fine, low, high


def _period_guess(points, period):
    (code_a, period_a), (code_b, period_b) = points
    code = code_a + (period_a - period) * (code_b - code_a) / (period_a - period_b)
    return min(FINE_TOP, max(0, round(code)))


def code_sources(name, value, width, vdd):
    """DC sources that hold a code bus, bit 0 first."""
    return [f"v{name}{bit} {name}{bit} 0 {vdd if value >> bit & 1 else 0}" for bit in range(width)]


def dco_codes(band, fine, vdd, prop=PROP_REST):
    """Sources for the DCO's band, fine and prop codes."""
    return code_sources("band", band, 5, vdd) + code_sources("fine", fine, 8, vdd) + code_sources("prop", prop, PROP_BITS, vdd)


def dco_ports():
    """The DCO's code ports in subcircuit order."""
    return " ".join([f"band{bit}" for bit in range(5)] + [f"fine{bit}" for bit in range(8)] + [f"prop{bit}" for bit in range(PROP_BITS)])


def code_wave(name, width, changes, vdd, edge=CODE_EDGE):
    """PWL sources of a code bus, bit 0 first, stepping at each (time, code) of `changes`."""
    lines = []
    for bit in range(width):
        level = vdd if changes[0][1] >> bit & 1 else 0
        points = [f"0 {level:g}"]
        for at, code in changes[1:]:
            new = vdd if code >> bit & 1 else 0
            if new != level:
                points += [f"{at:.6e} {level:g}", f"{at + edge:.6e} {new:g}"]
                level = new
        lines.append(f"v{name}{bit} {name}{bit} 0 pwl({' '.join(points)})")
    return lines


def bridged(lines):
    """Code sources of code_wave turned into sources of the co-simulation bridges' inputs, with the
    bridges that drive the DCO's code nets from them."""
    bits = [f"{name}{bit}" for name, width in CODE_BUSES for bit in range(width)]
    if len(lines) != len(bits):
        raise MeasureError(f"{len(lines)} code sources for {len(bits)} bits")
    lines = [line.replace(f"v{bit} {bit} 0 ", f"v{bit} {bit}_source 0 ", 1) for line, bit in zip(lines, bits)]
    return lines + [f"Acodes_in [{' '.join(f'{bit}_source' for bit in bits)}] [{' '.join(f'd{bit}' for bit in bits)}] bridge_in",
                    f"Acodes_out [{' '.join(f'd{bit}' for bit in bits)}] [{' '.join(bits)}] bridge_out", *BRIDGES]


def loop_start_codes(band, fine, prop, vdd):
    """The DCO's code nets as the loop sets them (RESET_BAND), through the bridges."""
    steps = [(0.0, RESET_BAND, RESET_FINE, PROP_REST), (WRITTEN_AT, band, fine, prop)]
    return bridged([line for index, (name, width) in enumerate(CODE_BUSES)
                    for line in code_wave(name, width, [(step[0], step[1 + index]) for step in steps], vdd)])


def tuning_deck(header, netlist, band, fine, vdd, stop, probes=("ck",), prop=PROP_REST, cwire=None, step=STEP,
                sources=(), loop_start=False):
    """The DCO at fixed codes, loaded by the loop's clock fanout, from rest to `stop` seconds.

    `probes` are the nets written to wave.txt, such as ck or the driver's output xload.out.
    `cwire`, when given, replaces the corner's wire load on every local net (F). `sources` are
    extra element lines, such as a stimulus on a ring node, and `step` is the time step. With
    `loop_start` the run starts as the loop does (RESET_BAND), and otherwise the ring is enabled at
    100 ps with its codes from the start.
    """
    nets = " ".join(f"v({probe})" for probe in probes)
    wire = [f"alterparam cwire = {cwire:.6g}", "reset"] if cwire is not None else []
    if loop_start:
        enable = f"ven en 0 pwl(0 0 {ENABLED_AT:.6e} 0 {ENABLED_AT + 20e-12:.6e} {{vdd}})"
        codes = loop_start_codes(band, fine, prop, vdd)
    else:
        enable = "ven en 0 pwl(0 0 100p 0 120p {vdd})"
        codes = dco_codes(band, fine, vdd, prop)
    return "\n".join([
        f"dco at band {band} fine {fine} prop {prop} with the loop's clock fanout",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{LOADS}"',
        "vdd vdd 0 {vdd}",
        enable,
        *codes,
        f"xdco en {dco_ports()} ck ckb vdd 0 dco",
        "xload ck ckb vdd 0 ck_load",
        "cw_ck ck 0 {cwire*wire_scale*cscale}",
        "cw_ckb ckb 0 {cwire*wire_scale*cscale}",
        *sources,
        f".save {nets}",
        ".control",
        *wire,
        f"tran {step} {stop:.4g} 0 {step} uic",
        f"wrdata wave.txt {nets}",
        ".endc",
        ".end",
        "",
    ])


def even_frequency(time, value, level, start):
    """Frequency from the rising edges after `start`, over an even number of periods.

    The prescaler in the clock fanout loads alternate DCO periods differently, so an odd count
    would carry half of that difference.
    """
    rises = measure.crossings(np.asarray(time, float), np.asarray(value, float), level, "rise")
    rises = rises[rises >= start]
    if rises.size < 3:
        raise MeasureError(f"fewer than three rising edges after {start:.4g} s")
    if rises.size % 2 == 0:
        rises = rises[1:]
    return measure.frequency(rises)


def simulate(folder, header, netlist, band, fine, vdd, stop, probes=("ck",), prop=PROP_REST, cwire=None, step=STEP,
             sources=(), loop_start=False):
    """Run the tuning deck in `folder` and return its waveforms."""
    sim.run_ngspice(tuning_deck(header, netlist, band, fine, vdd, stop, probes, prop, cwire, step, sources, loop_start),
                    folder)
    names = [probe.split(".")[-1] for probe in probes]
    return sim.read_wrdata(Path(folder) / "wave.txt", names, stop=stop)


def frequency_at(folder, header, netlist, band, fine, vdd, prop=PROP_REST, cwire=None, stop=SEARCH_STOP):
    """Frequency of ck (Hz) at one setting, from a run of its own in `folder` that starts as the loop
    does and runs `stop` seconds past the enable."""
    wave = simulate(folder, header, netlist, band, fine, vdd, ENABLED_AT + stop, ("ck",), prop, cwire, loop_start=True)
    return even_frequency(wave["time"], wave["ck"], vdd / 2, ENABLED_AT + SEARCH_SETTLE)


def _settings(folder, header, netlist, vdd, found, cwire=None):
    def frequency(band, fine):
        if (band, fine) not in found:
            found[band, fine] = frequency_at(Path(folder) / f"tune_b{band:02d}_f{fine:03d}", header, netlist, band, fine, vdd,
                                             cwire=cwire)
        return found[band, fine]

    return frequency


def search(folder, header, netlist, vdd, target, found=None):
    """Band and fine code nearest `target`, the band's ends and the frequency at the code (Hz).

    Each setting is simulated once, in its own folder under `folder`, and kept in `found`
    under (band, fine) when a dictionary is given.
    """
    frequency = _settings(folder, header, netlist, vdd, {} if found is None else found)
    band, fine, low, high = preset_code(frequency, target)
    return band, fine, low, high, frequency(band, fine)


def search_band(folder, header, netlist, vdd, target, cwire=None):
    """The band of `search` and its frequencies at fine 0 and 255, from its runs without those that
    refine the fine code, with every local net at `cwire` (F) where given."""
    return preset_band(_settings(folder, header, netlist, vdd, {}, cwire), target)
