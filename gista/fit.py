"""Block measurements at one corner for the real-number model, and the file that carries them."""

import math
import re
from pathlib import Path

import numpy as np

from gista import measure, sim, tuning
from gista.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
LOADS = ROOT / "bench" / "loads.sp"

# parameter names
TABLE_NAME = re.compile(r"^dco_hz_b(\d\d)_f(\d\d\d)$")
FINE_BITS = 8
PROP_BITS = tuning.PROP_BITS
WEIGHT_NAMES = (*(f"dco_fine_weight{k}" for k in range(FINE_BITS)), "dco_fine_bow", "dco_fine_anchor",
                "dco_fine_anchor_offset", *(f"dco_prop_weight{k}" for k in range(PROP_BITS)))
DCO_NAMES = ("dco_prop_unit", "dco_prop_band", "dco_start_s", *WEIGHT_NAMES)
SINGLE_NAMES = (
    *DCO_NAMES, "presc_delay_s", "mmd_delay_s", "fbc_delay_s",
    *(f"window_bound{k}_s" for k in range(6)), "detector_offset_s", "refrx_delay_s", "resolution_s",
    "window_period_s",
)
INTEGER_NAMES = ("dco_prop_band", "dco_fine_anchor")

# dco settings and runs
BANDS = 32
FINE_TOP = 255
PROP_REST = tuning.PROP_REST
LOOP_TARGET = 5.0e9
FINE_WEIGHT_CODES = (0, *(1 << k for k in range(FINE_BITS)), FINE_TOP)
# the rest code is timed again after each toggled bit, because at tt and ff the ring wanders by some
# 10 ppm from one code to the next and at ss it slows by 4 ppm a nanosecond, and a straight line
# through the whole run's drift read bit 3 at 220 ppm where its neighbours put 151
PROP_WEIGHT_CODES = (PROP_REST, *(code for k in range(PROP_BITS) for code in (PROP_REST ^ (1 << k), PROP_REST)))
# the prop bits are timed at two steps either side of the loop's, because at the loop's own step the
# ring can pull to the time grid: at ff, band 12, fine 124 bits 0 to 2 read 0.4, 1.7 and 13.5 ppm
# there, and 19.5, 19.0, 38.2 at 3.70 ps and 11.1, 22.0, 40.3 at 3.95 ps
PROP_STEPS = (3.70e-12, 3.95e-12)

# the loop's own step is 52.2 a cycle at 5 GHz, and runs of other bands take as many; a whole number
# is avoided, because there the ring pulls towards the time grid and its frequency beats by up to 4e-4
STEPS_A_CYCLE = 52.2
LOOP_STEP = tuning.LOOP_STEP
EN_AT = 50e-12
EN_EDGE = 10e-12
# codes move with 20 ps edges, because 10 ps edges stalled a run at a prop change (timestep too small)
CODE_EDGE = 20e-12
START_SKIP = 2
CHANGE_SKIP = 2
PERIODS = 2
SETTLE = 10e-9
HOLD_PERIODS = 40

# a settled run starts as the loop bench's transistor loop does (tuning.RESET_BAND)
RESET_BAND = tuning.RESET_BAND
RESET_FINE = tuning.RESET_FINE
WRITTEN_AT = tuning.WRITTEN_AT
ENABLED_AT = tuning.ENABLED_AT
BRIDGES = tuning.BRIDGES
CODE_BUSES = tuning.CODE_BUSES
START_ALLOWANCE = 0.4e-9
CHANGE_MARGIN = 1.2
SLACK = 0.93
COARSE = 1.15
ATTEMPTS = 3
FIRST_GUESS = 1.2e9
MAX_STEP = 10e-12
FINE_SPAN = 1.05
BAND_STEP = 1.06

# divider path at 5 GHz, the loop's configuration with n = 20
T_DCO = 200e-12
N_LOOP = 20
T_REF = 4e-9
RELEASE_AT = 0.33e-9
DIVIDER_REF_AT = 0.3e-9
DIVIDER_STOP = 4.7e-9
DIVIDER_FROM = 3.0e-9

# captures of the window and the detector
FB_AT = 0.265e-9
HOLD = 2.25e-9
READ = 2.2e-9
RESOLUTION = 0.1e-12
MODEL_RESOLUTION = 0.25e-12
DETECTOR_STEP = 0.4e-12
FIRST_STEP = 0.8e-12
NEXT_STEP = 0.5e-12
SEARCH_LIMIT = 14
PROBE_OFFSET = 0.65e-9
SKEW_SPREAD = 1e-12


# parameter file

def known_name(name):
    return name in SINGLE_NAMES or TABLE_NAME.match(name) is not None


def write_parameters(path, values):
    """Write `values` as one `name value` line each, integers as integers and the rest with 12 digits."""
    lines = ["# gista block parameters, SI units"]
    for name, value in values.items():
        if not known_name(name):
            raise MeasureError(f"unknown parameter {name}")
        if not math.isfinite(float(value)):
            raise MeasureError(f"parameter {name} is not a finite number: {value}")
        if name in INTEGER_NAMES:
            if float(value) != int(value):
                raise MeasureError(f"parameter {name} must be an integer, not {value}")
            lines.append(f"{name} {int(value)}")
        else:
            lines.append(f"{name} {float(value):.12g}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path, required):
    """The parameters of a file written by write_parameters, every name in `required` present."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        body = line.strip()
        if not body or body.startswith("#"):
            continue
        words = body.split()
        if len(words) != 2 or not known_name(words[0]):
            raise MeasureError(f"{path}:{number}: not a known 'name value' line: {line!r}")
        name, word = words
        if name in values:
            raise MeasureError(f"{path}:{number}: {name} is given twice")
        try:
            value = float(word)
        except ValueError:
            raise MeasureError(f"{path}:{number}: {name} has no number: {word!r}") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}:{number}: {name} is not finite")
        if name in INTEGER_NAMES:
            if value != int(value):
                raise MeasureError(f"{path}:{number}: {name} must be an integer")
            value = int(value)
        values[name] = value
    missing = [name for name in required if name not in values]
    if missing:
        raise MeasureError(f"{path} lacks {', '.join(missing)}")
    return values


def table_name(band, fine):
    return f"dco_hz_b{band:02d}_f{fine:03d}"


def model_names():
    """Every name that the model bench writes."""
    return [table_name(band, fine) for band, fine in model_codes()] + list(SINGLE_NAMES)


def model_codes():
    return [(band, fine) for band in range(BANDS) for fine in (0, FINE_TOP)]


# edges

def edges(time, value, level, edge="rise"):
    """Crossing times of `level`, each refined on a cubic through the two samples either side.

    At the 4 ps step a straight line between samples moves a clock edge by some 0.03 ps from
    period to period, and the cubic halves that. A crossing whose cubic has no root between its
    two samples keeps the straight-line time.
    """
    time = np.asarray(time, float)
    value = np.asarray(value, float)
    found = measure.crossings(time, value, level, edge)
    above = value >= level
    index = np.nonzero((~above[:-1] & above[1:]) if edge == "rise" else (above[:-1] & ~above[1:]))[0]
    refined = found.copy()
    for number, at in enumerate(index):
        if at < 1 or at + 2 >= time.size:
            continue
        span = time[at - 1:at + 3] - time[at]
        width = time[at + 1] - time[at]
        coefficients = np.polyfit(span / width, value[at - 1:at + 3] - level, 3)
        roots = [root.real for root in np.roots(coefficients) if abs(root.imag) < 1e-9 and 0 <= root.real <= 1]
        if len(roots) == 1:
            refined[number] = time[at] + roots[0] * width
    return refined


def rises(time, value, level, after=None):
    found = edges(time, value, level, "rise")
    return found if after is None else found[found > after]


def delays(causes, effects, longest):
    """For each effect edge, its time after the latest cause edge before it.

    An effect with no cause before it, or one that trails its cause by more than `longest`,
    has no cause in this record and fails.
    """
    causes = np.sort(np.asarray(causes, float))
    effects = np.asarray(effects, float)
    if causes.size == 0 or effects.size == 0:
        raise MeasureError("no edges to pair")
    index = np.searchsorted(causes, effects, side="left") - 1
    if np.any(index < 0):
        raise MeasureError("an effect edge comes before every cause edge")
    found = effects - causes[index]
    if np.any(found > longest):
        raise MeasureError(f"an effect edge trails its cause by {found.max() * 1e12:.1f} ps, more than {longest * 1e12:.1f} ps")
    return found


def settled_frequency(rise_times, skip, periods):
    """Frequency over `periods` periods after skipping `skip` rises.

    The prescaler in the clock fanout loads alternate periods differently, so the periods are even
    in number and the rise times are fitted with a period and an alternating offset. Over two
    periods the fit is the span of the pair, and over more it weighs every rise, which reads a long
    window more closely than its two ends do.
    """
    if periods < 2 or periods % 2:
        raise MeasureError(f"{periods} periods: the count must be even and at least 2")
    rise_times = np.asarray(rise_times, float)
    if rise_times.size < skip + periods + 1:
        raise MeasureError(f"{rise_times.size} rising edges, {skip + periods + 1} needed")
    used = rise_times[skip:skip + periods + 1]
    count = np.arange(used.size)
    basis = np.column_stack([np.ones(used.size), count, (-1.0) ** count])
    (_, period, _), *_ = np.linalg.lstsq(basis, used - used[0], rcond=None)
    if not period > 0:
        raise MeasureError("rise times do not increase")
    return 1 / period


def fine_weights(frequency):
    """Weights of the fine bits, bit 0 first and summing to 1, and the bank's bow, from {code: Hz} at
    codes 0, 255 and every single bit.

    A code takes (x + bow x^2) / (1 + bow) of the band's span off the period, where x is the sum of
    its bits' weights. The bits measured one at a time add up to some 3 % less than the whole bank
    (tt, band 22), so a plain sum would put a code near mid span some 7e-4 fast; the bow is the one
    value that makes the single bits and the whole bank agree.
    """
    span = 1 / frequency[0] - 1 / frequency[FINE_TOP]
    if not span > 0:
        raise MeasureError(f"the fine bank does not raise the frequency ({frequency[0]:.6g} to {frequency[FINE_TOP]:.6g} Hz)")
    shares = [(1 / frequency[0] - 1 / frequency[1 << bit]) / span for bit in range(FINE_BITS)]
    if not all(share > 0 for share in shares):
        raise MeasureError(f"a fine bit does not raise the frequency: shares {shares}")

    # the root of x + bow x^2 = (1 + bow) share, in the form that stays exact as the bow goes to 0
    def weights(bow):
        return [2 * (1 + bow) * share / (1 + math.sqrt(1 + 4 * bow * (1 + bow) * share)) for share in shares]

    # the weights' sum rises with the bow, so the bow that brings it to 1 is bisected
    low, high = -0.45, 1.0
    if not sum(weights(low)) <= 1 <= sum(weights(high)):
        raise MeasureError(f"the single fine bits add up to {sum(shares):.4f} of the bank, too far from 1 for a bow")
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (low, middle) if sum(weights(middle)) > 1 else (middle, high)
    bow = (low + high) / 2
    return weights(bow), bow


def fine_share(weights, bow, code):
    """Share of the band's span that `code` takes off the period, from the bits' weights and the bow."""
    part = sum(weight for bit, weight in enumerate(weights) if code >> bit & 1) / sum(weights)
    return (part + bow * part ** 2) / (1 + bow)


def tent(anchor, code):
    """Weight of the model's anchor correction at `code`: 1 at the anchor, falling straight to 0 at
    codes 0 and 255."""
    if not 0 < anchor < FINE_TOP:
        return 0.0
    return code / anchor if code <= anchor else (FINE_TOP - code) / (FINE_TOP - anchor)


def bit_steps(frequencies):
    """Relative frequency step of each prop bit about the rest code, bit 0 first, from the frequencies
    of PROP_WEIGHT_CODES in order, each toggled bit against the mean of the rest codes beside it."""
    if len(frequencies) != len(PROP_WEIGHT_CODES):
        raise MeasureError(f"{len(frequencies)} frequencies for {len(PROP_WEIGHT_CODES)} prop codes")
    steps = []
    for bit in range(PROP_BITS):
        before, toggled, after = frequencies[2 * bit:2 * bit + 3]
        rest = (before + after) / 2
        steps.append((toggled - rest) / rest if not PROP_REST >> bit & 1 else (rest - toggled) / rest)
    return steps


def prop_weights(runs):
    """Weight of each prop bit, bit 0 first: the mean of its step over `runs`, each a list of the
    frequencies of PROP_WEIGHT_CODES."""
    if not runs:
        raise MeasureError("no prop runs")
    steps = [bit_steps(frequencies) for frequencies in runs]
    weights = [sum(run[bit] for run in steps) / len(steps) for bit in range(PROP_BITS)]
    if not all(weight > 0 for weight in weights):
        raise MeasureError(f"a prop bit does not raise the frequency: weights {weights}")
    return weights


def prop_unit(weights):
    """Mean relative step of one prop code over the whole bank."""
    return sum(weights) / (2 ** len(weights) - 1)


# dco runs

def dco_deck(header, netlist, band, changes, step, stop, vdd, cwire=None, written=False):
    """The DCO with the loop's clock fanout, its fine and prop codes stepping at each (time, fine,
    prop) of `changes`, and every local net at `cwire` (F) where given.

    The ring is enabled at EN_AT with every code from the start, or, where `written`, at ENABLED_AT
    with the codes at their reset values until WRITTEN_AT and every code through the loop's bridges.
    """
    wire = [f"alterparam cwire = {cwire:.6g}", "reset"] if cwire is not None else []
    en_at = ENABLED_AT if written else EN_AT
    if written:
        first = [(0.0, RESET_BAND, RESET_FINE, PROP_REST), (WRITTEN_AT, band, changes[0][1], changes[0][2])]
    else:
        first = [(0.0, band, changes[0][1], changes[0][2])]
    steps = first + [(at, band, fine, prop) for at, fine, prop in changes[1:]]
    codes = [line for index, (name, width) in enumerate(CODE_BUSES)
             for line in tuning.code_wave(name, width, [(step[0], step[1 + index]) for step in steps], vdd, CODE_EDGE)]
    if written:
        codes = tuning.bridged(codes)
    return "\n".join([
        f"dco band {band} from rest through {len(changes)} settings",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{LOADS}"',
        "vdd vdd 0 {vdd}",
        f"ven en 0 pwl(0 0 {en_at:.6e} 0 {en_at + EN_EDGE:.6e} {{vdd}})",
        *codes,
        f"xdco en {tuning.dco_ports()} ck ckb vdd 0 dco",
        "xload ck ckb vdd 0 ck_load",
        "cw_ck ck 0 {cwire*wire_scale*cscale}",
        "cw_ckb ckb 0 {cwire*wire_scale*cscale}",
        ".options minbreak=1e-15",
        ".control",
        "save v(ck) v(en)",
        *wire,
        f"tran {step:.4e} {stop:.6e} 0 {step:.4e} uic",
        "set wr_singlescale",
        "wrdata wave.txt v(ck) v(en)",
        ".endc",
        ".end",
        "",
    ])


def plan_segments(segments, guesses, allowance=START_ALLOWANCE, settle=0.0, en_at=EN_AT):
    """Times at which each segment's codes are set, and the stop time, from frequency guesses.

    Each segment (fine, prop, periods) gets its skipped and measured rises at SLACK times its
    guessed frequency, so that a guess 7 % fast still fits, and the first gets `allowance` for
    the ring to start and `settle` for it to run before it is timed, the others CHANGE_MARGIN periods
    for the phase of the code change. The first segment starts as the ring is enabled at `en_at`.
    """
    times, at = [], en_at
    for index, ((_, _, periods), guess) in enumerate(zip(segments, guesses)):
        times.append(at)
        if index == 0:
            at += allowance + settle + (START_SKIP + periods) / (SLACK * guess)
        else:
            at += (CHANGE_SKIP + periods + CHANGE_MARGIN) / (SLACK * guess)
    return times, at


def segment_frequencies(time, ck, en, vdd, times, stop, segments, settle=0.0):
    """Frequency of each segment, each segment's rough frequency from the rises it has, the start
    delay from the en rise to the first ck rise (s), and the mean time of each segment's timed rises.

    The first segment is timed from `settle` after the en rise. A segment with too few rises has
    None for its frequency, and None for its rough frequency when it has fewer than three.
    """
    en_at = rises(time, en, vdd / 2)
    if en_at.size != 1:
        raise MeasureError(f"en crosses vdd/2 upwards {en_at.size} times")
    edges = rises(time, ck, vdd / 2, en_at[0])
    if edges.size == 0:
        raise MeasureError("ck never rises after en")
    found, rough, centres = [], [], []
    for index, (start, (_, _, periods)) in enumerate(zip(times, segments)):
        end = times[index + 1] if index + 1 < len(times) else stop
        inside = edges[(edges > (start + CODE_EDGE if index else en_at[0] + settle)) & (edges < end)]
        skip = START_SKIP if index == 0 else CHANGE_SKIP
        rough.append((inside.size - 1) / (inside[-1] - inside[0]) if inside.size > 2 else None)
        timed = inside.size > skip + periods
        found.append(settled_frequency(inside, skip, periods) if timed else None)
        centres.append(float(np.mean(inside[skip:skip + periods + 1])) if timed else None)
    return found, rough, edges[0] - en_at[0], centres


def dco_run(folder, header, netlist, vdd, band, segments, guesses, step=None, allowance=START_ALLOWANCE, settle=0.0,
            cwire=None, written=False):
    """Frequencies (Hz) of `segments` of one band, run from rest in one deck, the start delay and the
    mean time of each segment's timed rises.

    `segments` are (fine, prop, periods), the first started from rest and timed from `settle`, and
    `written` starts the run as dco_deck describes. The
    step is `step` where given, else 1/STEPS_A_CYCLE of the fastest guessed period, at most MAX_STEP
    (a 20 ps step stalled at the enable edge). When a segment is too short for its rises, or, with
    no step given, so fast that it got fewer than STEPS_A_CYCLE / COARSE steps a cycle, the deck is run
    again in a folder of its own with the measured frequencies, up to ATTEMPTS runs.
    """
    guesses = list(guesses)
    name = Path(folder).name
    for attempt in range(ATTEMPTS):
        times, stop = plan_segments(segments, guesses, allowance, settle, ENABLED_AT if written else EN_AT)
        run_step = step or min(1 / (STEPS_A_CYCLE * max(guesses)), MAX_STEP)
        changes = [(at, fine, prop) for at, (fine, prop, _) in zip(times, segments)]
        run = Path(folder).with_name(name + (f"_again{attempt}" if attempt else ""))
        sim.run_ngspice(dco_deck(header, netlist, band, changes, run_step, stop, vdd, cwire, written), run)
        wave = sim.read_wrdata(run / "wave.txt", ["ck", "en"], stop=stop)
        found, rough, start, centres = segment_frequencies(wave["time"], wave["ck"], wave["en"], vdd, times, stop,
                                                           segments, settle)
        coarse = [step is None and value is not None and value * run_step * STEPS_A_CYCLE > COARSE for value in found]
        if all(value is not None for value in found) and not any(coarse):
            return found, start, centres
        guesses = [value or (min(estimate * SLACK, guess * SLACK) if estimate else guess / 2)
                   for value, estimate, guess in zip(found, rough, guesses)]
        allowance = START_ALLOWANCE
    raise MeasureError(f"band {band}: the settings did not fit their windows in {ATTEMPTS} runs")


def settled_run(folder, header, netlist, vdd, band, codes, guesses, cwire=None):
    """Frequencies (Hz) of each (fine, prop) of `codes` of one band, from one run, taken back to the
    time of the first, the start delay and the ring's drift (relative change a second).

    The run starts as the loop does (RESET_BAND), the ring runs SETTLE at the first code before it is
    timed, and every code is held for HOLD_PERIODS periods after CHANGE_SKIP, timed over that even
    count at the loop's step with the loop's clock fanout. Settings run from rest and timed over a
    few periods read the prop unit 8.6 ppm in one bench and 15.0 ppm in another. The first code is
    timed again at the end, because at ss and 110 C the ring slows by about 1.3 ppm a nanosecond for
    hundreds of nanoseconds (its open switch nodes leak), which moved each prop bit by some 11 ppm a
    code held; every code is corrected along that straight line.
    """
    segments = [(fine, prop, HOLD_PERIODS) for fine, prop in [*codes, codes[0]]]
    found, start, centres = dco_run(folder, header, netlist, vdd, band, segments, [*guesses, guesses[0]], LOOP_STEP,
                                    START_ALLOWANCE, SETTLE, cwire, written=True)
    return drift_corrected(found, centres) + (start,)


def drift_corrected(found, centres):
    """Frequencies of all but the last segment taken back to the time of the first, and the drift
    (relative change a second), where the last segment repeats the first's code."""
    if len(found) < 3 or len(found) != len(centres):
        raise MeasureError("a drift needs the first code again after at least one other")
    drift = (found[-1] / found[0] - 1) / (centres[-1] - centres[0])
    corrected = [value / (1 + drift * (centre - centres[0])) for value, centre in zip(found[:-1], centres[:-1])]
    return corrected, drift


def period_guess(low, high, fine):
    """Frequency between a band's ends, interpolated on the period as the fine bank removes equal steps."""
    return 1 / (1 / low + (1 / high - 1 / low) * fine / FINE_TOP)


def dco_table(folder, header, netlist, vdd, codes):
    """Frequency (Hz) of every (band, fine) of `codes` at prop rest, at most two codes a band.

    Every band starts from rest in a run of its own, as the loop's tuning runs do, because a band
    switch that opens while the ring runs leaves its node off balance for nanoseconds, and takes its
    second code after a change in the same run. Timed over two periods, this reads a band to some
    1e-3, which serves the band search and the trim; the band the loop uses is measured settled.
    Each band is guessed from the ones below it, band 0 from FIRST_GUESS, and each start is allowed
    for from the start delay of the run before.
    """
    table = {}
    allowance = START_ALLOWANCE
    for band in sorted({band for band, _ in codes}):
        fines = sorted(fine for code_band, fine in codes if code_band == band)
        if len(fines) > 2:
            raise MeasureError(f"band {band}: {len(fines)} codes, and a table run takes two")
        if (band - 1, 0) in table:
            ratio = table[band - 1, 0] / table[band - 2, 0] if (band - 2, 0) in table else BAND_STEP
            span = table[band - 1, FINE_TOP] / table[band - 1, 0] if (band - 1, FINE_TOP) in table else FINE_SPAN
            low = table[band - 1, 0] * ratio
        else:
            low, span = FIRST_GUESS, FINE_SPAN
        segments = [(fine, PROP_REST, PERIODS) for fine in fines]
        guesses = [period_guess(low, low * span, fine) for fine in fines]
        found, start, _ = dco_run(Path(folder) / f"dco_b{band:02d}", header, netlist, vdd, band, segments, guesses,
                                  allowance=allowance)
        table.update({(band, fine): value for fine, value in zip(fines, found)})
        allowance = min(START_ALLOWANCE, 1.3 * start + 30e-12)
    for band in {band for band, _ in codes}:
        if (band, 0) in table and (band, FINE_TOP) in table and not table[band, 0] < table[band, FINE_TOP]:
            raise MeasureError(f"band {band} does not rise with the fine code")
    return table


def weight_codes(fine):
    """(fine, prop) of a weight run: `fine` at prop rest, where the ring settles, then fine 0, every
    fine bit alone and fine 255 at prop rest."""
    return [(fine, PROP_REST)] + [(code, PROP_REST) for code in FINE_WEIGHT_CODES]


def weight_guesses(codes, low, high):
    return [period_guess(low, high, fine) for fine, _ in codes]


def dco_weights(codes, frequencies, prop):
    """The band's ends and the model parameters of the fine and prop banks, less the band's table
    names, from a weight run's frequencies and the prop bits' weights."""
    if len(codes) != len(frequencies) or len(codes) != len(weight_codes(codes[0][0])):
        raise MeasureError(f"{len(frequencies)} frequencies for {len(codes)} codes of a weight run")
    if len(prop) != PROP_BITS:
        raise MeasureError(f"{len(prop)} prop weights for {PROP_BITS} bits")
    found = dict(zip(codes[1:], frequencies[1:]))
    bits, bow = fine_weights({code: found[code, PROP_REST] for code in FINE_WEIGHT_CODES})
    values = {f"dco_fine_weight{bit}": weight for bit, weight in enumerate(bits)}

    # the first code, where the ring settled, is the loop's own, and the curve is made to pass
    # through it, because the bits and the bow alone left it some 2e-4 off at tt
    anchor = codes[0][0]
    bottom, top = found[0, PROP_REST], found[FINE_TOP, PROP_REST]
    measured = (1 / bottom - 1 / frequencies[0]) / (1 / bottom - 1 / top)
    offset = measured - fine_share(bits, bow, anchor) if 0 < anchor < FINE_TOP else 0.0
    values.update(dco_fine_bow=bow, dco_fine_anchor=anchor, dco_fine_anchor_offset=offset)
    values.update({f"dco_prop_weight{bit}": weight for bit, weight in enumerate(prop)})
    values["dco_prop_unit"] = prop_unit(prop)
    return found[0, PROP_REST], found[FINE_TOP, PROP_REST], values


def prop_runs(folder, header, netlist, vdd, band, fine, guess):
    """Frequencies of PROP_WEIGHT_CODES at `fine`, one settled run at each of PROP_STEPS, started as
    the loop starts."""
    segments = [(fine, prop, HOLD_PERIODS) for prop in PROP_WEIGHT_CODES]
    runs = []
    for step in PROP_STEPS:
        found, _, _ = dco_run(Path(folder) / f"dco_prop_b{band:02d}_s{step * 1e12:.2f}", header, netlist, vdd, band,
                              segments, [guess] * len(segments), step, START_ALLOWANCE, SETTLE, written=True)
        runs.append(found)
    return runs


def band_weights(folder, header, netlist, vdd, band, fine, low, high):
    """Model parameters of `band` from one weight run at `fine` and the prop runs (its table at fine
    0 and 255, the bits' weights, the prop unit and band, the start delay), the frequency at `fine`
    (Hz) and the ring's drift (relative change a second)."""
    codes = weight_codes(fine)
    found, drift, start = settled_run(Path(folder) / f"dco_weights_b{band:02d}", header, netlist, vdd, band, codes,
                                      weight_guesses(codes, low, high))
    prop = prop_weights(prop_runs(folder, header, netlist, vdd, band, fine, found[0]))
    bottom, top, values = dco_weights(codes, found, prop)
    values.update({table_name(band, 0): bottom, table_name(band, FINE_TOP): top, "dco_prop_band": band,
                   "dco_start_s": start})
    return values, found[0], drift


def table_band(table, target=LOOP_TARGET):
    """Band and fine code nearest `target` in a table of band ends, as the loop's code search finds them."""
    def frequency(band, fine):
        return period_guess(table[band, 0], table[band, FINE_TOP], fine)
    band, fine, _, _ = tuning.preset_code(frequency, target)
    return band, fine


# divider path

def divider_deck(header, netlist, stop, vdd):
    """presc23, mmd at n = 20, fcnt idle and the window with the detector, on the DCO's output buffers
    at 5 GHz, wired and loaded as in spice/gista.sp, with the loop's reference and its receiver."""
    code = tuning.code_sources("n", N_LOOP, 5, vdd)
    return "\n".join([
        "divider path at 5 GHz, n = 20",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{LOADS}"',
        "vdd vdd 0 {vdd}",
        f"xclock ck ckb vdd 0 ck_source period={T_DCO:.6e}",
        "xpresc23 ck ckb mc q vdd 0 presc23",
        "xmmd q rstdiv n0 n1 n2 n3 n4 mc fb vdd 0 mmd",
        "xfcnt q gate rstcnt c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 vdd 0 fcnt",
        "xdrv ck ckb out vdd 0 drv",
        "cout out 0 {20f*cscale}",
        f"xsource refp refn 0 ref_source delay={DIVIDER_REF_AT:.6e} period={T_REF:.6e}",
        "xrefrx refp refn ref vdd 0 refrx",
        "xpath ck ckb fb ref rstwin fbc s0 s1 s2 s3 s4 s5 bb vdd vdd 0 ref_load",
        *code,
        "vgate gate 0 0",
        "vrstcnt rstcnt 0 {vdd}",
        f"vrstdiv rstdiv 0 pwl(0 {{vdd}} {RELEASE_AT:.6e} {{vdd}} {RELEASE_AT + 10e-12:.6e} 0)",
        f"vrstwin rstwin 0 pwl(0 {{vdd}} {RELEASE_AT:.6e} {{vdd}} {RELEASE_AT + 10e-12:.6e} 0)",
        "cw_q q 0 {cwire*wire_scale*cscale}",
        "cw_mc mc 0 {cwire*wire_scale*cscale}",
        "cw_fb fb 0 {cwire*wire_scale*cscale}",
        ".options minbreak=1e-15",
        ".control",
        "save v(ck) v(q) v(mc) v(fb) v(fbc) v(xpath.xwindow.tap6) v(ref) v(refp) v(refn)",
        f"tran {LOOP_STEP:.4e} {stop:.6e} 0 {LOOP_STEP:.4e} uic",
        "set wr_singlescale",
        "wrdata wave.txt v(ck) v(q) v(mc) v(fb) v(fbc) v(xpath.xwindow.tap6) v(ref) v(refp) v(refn)",
        ".endc",
        ".end",
        "",
    ])


def path_delays(wave, vdd, start):
    """presc23, mmd, window and receiver delays (s) from the edges after `start` of a divider run."""
    time = wave["time"]
    half = vdd / 2
    if np.max(wave["mc"][time >= start]) > half:
        raise MeasureError("mc rose, so the prescaler did not divide by 2 throughout")
    ck_rises = edges(time, wave["ck"], half, "rise")
    ck_falls = edges(time, wave["ck"], half, "fall")
    q_rises = rises(time, wave["q"], half, start)
    fb_rises = rises(time, wave["fb"], half, start)
    tap_rises = rises(time, wave["tap6"], half, start)
    fbc_rises = rises(time, wave["fbc"], half, start)
    if min(fb_rises.size, fbc_rises.size, tap_rises.size) < 1 or q_rises.size < 3:
        raise MeasureError("too few divider edges after the release")
    presc = delays(ck_rises, q_rises, T_DCO / 2)
    mmd = delays(q_rises, fb_rises, 2 * T_DCO)

    # each fbc rise follows the ck fall that opens tap 6 to fb, so the fall is taken before the
    # tap's own rise, not before fbc, which can trail it by more than half a cycle
    opening = tap_rises[np.searchsorted(tap_rises, fbc_rises) - 1]
    if np.any(fbc_rises - opening > T_DCO / 2) or np.any(np.searchsorted(tap_rises, fbc_rises) == 0):
        raise MeasureError("an fbc rise has no tap 6 rise shortly before it")
    falls = ck_falls[np.searchsorted(ck_falls, opening) - 1]
    if np.any(opening - falls > T_DCO / 2):
        raise MeasureError("a tap 6 rise has no ck fall within half a cycle before it")
    fbc = fbc_rises - falls

    crossing = rises(time, wave["refp"] - wave["refn"], 0.0, start)
    ref_rises = rises(time, wave["ref"], half, start)
    receiver = delays(crossing, ref_rises, T_REF / 4)
    return {"presc_delay_s": float(np.mean(presc)), "mmd_delay_s": float(np.mean(mmd)),
            "fbc_delay_s": float(np.mean(fbc)), "refrx_delay_s": float(np.mean(receiver))}


def divider_delays(folder, header, netlist, vdd):
    """presc23's ck-to-q, mmd's pin-to-fb, the window's ck-to-fbc and the receiver's delay (s),
    from one run of the divider path after its first two reference periods."""
    run = Path(folder) / "divider"
    sim.run_ngspice(divider_deck(header, netlist, DIVIDER_STOP, vdd), run)
    wave = sim.read_wrdata(run / "wave.txt", ["ck", "q", "mc", "fb", "fbc", "tap6", "ref", "refp", "refn"],
                           stop=DIVIDER_STOP)
    return path_delays(wave, vdd, DIVIDER_FROM)


# window and detector captures

def grid_source(anchor):
    """Breakpoints every 4 ps from 20 ps before a capture until its decision has settled, because
    5 ps steps alone move a decision by some tenths of a picosecond."""
    points = ["0 0"] + [f"{anchor + step * 4e-12:.6e} 0" for step in range(-5, 76)]
    lines = [f"+ {' '.join(points[start:start + 8])}" for start in range(0, len(points), 8)]
    return ["vgrid grid 0 pwl(", *lines, "+ )", "rgrid grid 0 1k"]


CAPTURE_NETS = ("ref", "fbc", "fb", "s0", "s1", "s2", "s3", "s4", "s5", "bb")
# the taps of w0..w5 carry fb inverted, so each falls as the fb rise passes
TAP_NETS = tuple(f"x1.xwindow.tap{2 * k + 1}" for k in range(6))


def capture_deck(header, netlist, offset, probes=()):
    """The window and the detector on the loop's ref load, fb from mmd's output gate at FB_AT and the
    loop's reference source `offset` later, run from rest to the read after the ref fall.

    Every run starts from uic, because the dynamic latches leave the operating point without a
    unique solution, and takes 5 ps steps, because at 10 ps the window bench stalled at ff and 0 C.
    """
    ref_at = FB_AT + offset
    nets = " ".join(f"v({net})" for net in (*CAPTURE_NETS, *probes))
    return "\n".join([
        "window and detector capture",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{LOADS}"',
        "vdd vdd 0 {vdd}",
        "vwin vwin 0 {vdd}",
        "vpd vpd 0 {vdd}",
        "vrx vrx 0 {vdd}",
        "xclock ck ckb vdd 0 ck_source",
        "xclockload ck ckb vdd 0 ck_load_without_window",
        f"xfeedback fb vdd 0 fb_source delay={FB_AT:.6e}",
        f"xsource refp refn 0 ref_source delay={ref_at:.6e} period={T_REF:.6e}",
        "xrefrx refp refn ref vrx 0 refrx",
        "vrst rst 0 pwl(0 {vdd} 0.1n {vdd} 0.12n 0)",
        "x1 ck ckb fb ref rst fbc s0 s1 s2 s3 s4 s5 bb vwin vpd 0 ref_load",
        *grid_source(ref_at),
        ".control",
        f"save {nets}",
        f"tran 5p {ref_at + HOLD:.6e} 0 5p uic",
        "set wr_singlescale",
        f"wrdata wave.txt {nets}",
        ".endc",
        ".end",
        "",
    ])


def capture_reading(wave, vdd, offset):
    """Skew of ref behind fbc at the window's pins, and the levels of s0..s5 and bb when the
    controller would read them, 0.2 ns after the ref fall."""
    time = wave["time"]
    ref_at = FB_AT + offset
    fb = rises(time, wave["fb"], vdd / 2, FB_AT - 50e-12)
    if fb.size == 0:
        raise MeasureError("fb never rises")
    fbc = rises(time, wave["fbc"], vdd / 2, fb[0])
    ref = rises(time, wave["ref"], vdd / 2, ref_at - 50e-12)
    if fbc.size == 0 or ref.size == 0 or ref[0] > ref_at + 0.3e-9:
        raise MeasureError("fbc or ref has no rise in the capture run")
    read = ref_at + READ
    levels = [float(np.interp(read, time, wave[net])) for net in ("s0", "s1", "s2", "s3", "s4", "s5", "bb")]
    return ref[0] - fbc[0], levels


def crossing_search(evaluate, guess, step, resolution, high, slope=None, limit=SEARCH_LIMIT):
    """Bracket the offset at which a level rising with the offset crosses high / 2.

    `evaluate(offset)` gives the level in volts. The search steps out from `guess` by `step`,
    doubling, until two samples straddle the crossing, then narrows the bracket below `resolution`.
    A level between the rails is a measured distance from the crossing: its logit is close to
    linear in the offset near the crossing, so a secant on such samples (or `slope`, in logit units
    a second, with one) lands near it, and the next sample is put just beyond, on the side where
    the bracket is wider. Where no sample lies between the rails, or the bracket has not halved in
    two samples, the bracket is halved. Returns (low, high, samples, slope).
    """
    samples = []

    def logit(level):
        share = min(max(level / high, 1e-6), 1 - 1e-6)
        return math.log(share / (1 - share))

    def sample(offset):
        level = evaluate(offset)
        samples.append((offset, level))
        if len(samples) > limit:
            raise MeasureError(f"no crossing bracketed to {resolution * 1e12:.2f} ps in {limit} runs near {guess * 1e12:.2f} ps")
        return level

    sample(guess)
    widths = []
    while True:
        below = [offset for offset, level in samples if level <= high / 2]
        above = [offset for offset, level in samples if level > high / 2]
        between = sorted((abs(logit(level)), offset, logit(level)) for offset, level in samples
                         if 0.002 * high < level < 0.97 * high)
        estimate = None
        if len(between) >= 2 and between[0][1] != between[1][1]:
            (_, first, h_first), (_, second, h_second) = between[:2]
            if h_first != h_second:
                slope = (h_second - h_first) / (second - first) if (h_second - h_first) / (second - first) > 0 else slope
                estimate = first - h_first * (second - first) / (h_second - h_first)
        elif between and slope:
            _, first, h_first = between[0]
            estimate = first - h_first / slope

        if not below or not above:
            outward = len(samples) - 1
            if not below:
                target = min(above) - step * 2 ** outward
                if estimate is not None and target < estimate < min(above):
                    target = estimate - 0.45 * resolution
            else:
                target = max(below) + step * 2 ** outward
                if estimate is not None and max(below) < estimate < target:
                    target = estimate + 0.45 * resolution
            sample(target)
            continue

        low, upper = max(below), min(above)
        if upper < low:
            raise MeasureError(f"the level falls with the offset between {upper * 1e12:.3f} and {low * 1e12:.3f} ps")
        width = upper - low
        if width <= resolution * (1 + 1e-6):
            return low, upper, samples, slope
        widths.append(width)
        stalled = len(widths) >= 3 and widths[-1] > widths[-3] / 2
        if estimate is None or stalled or not low < estimate < upper:
            target = (low + upper) / 2
        elif upper - estimate > estimate - low:
            target = min(estimate + 0.45 * resolution, (estimate + upper) / 2)
        else:
            target = max(estimate - 0.45 * resolution, (estimate + low) / 2)
        target = min(max(target, low + 0.02 * width), upper - 0.02 * width)
        sample(target)


def thermometer(levels, high, boundary):
    """Check that s0..s5 read as a reading near `boundary`: bits below it high, above it low.
    The detector's captures lie between boundaries 2 and 3, so they pass 2.5."""
    for bit, level in enumerate(levels[:6]):
        if bit < boundary and not level > high / 2 or bit > boundary and not level <= high / 2:
            raise MeasureError(f"near boundary {boundary} bit s{bit} reads {level:.3f} V, so the reading is not a run of high bits from s0")


def window_edges(folder, header, netlist, vdd, resolution=RESOLUTION):
    """Slice boundaries, the detector's decision point and the resolution (s), each as ref rise
    minus fbc rise at the window's pins.

    A probe run near the decision point gives the source-to-pin skew and the tap crossings. The
    detector's decision point is bracketed first, then boundary 2 from its nominal place, and each
    other boundary from its tap crossing moved by the latch offset that boundary 2 showed.
    """
    folder = Path(folder)
    runs = []

    def run(offset, item, probes=()):
        path = folder / f"capture_{len(runs):02d}"
        sim.run_ngspice(capture_deck(header, netlist, offset, probes), path)
        wave = sim.read_wrdata(path / "wave.txt", [*CAPTURE_NETS, *(probe.split(".")[-1] for probe in probes)],
                               stop=FB_AT + offset + HOLD)
        skew, levels = capture_reading(wave, vdd, offset)
        runs.append((item, offset, skew, levels))
        return wave, skew, levels

    # probe
    wave, skew, _ = run(PROBE_OFFSET, "bb", TAP_NETS)
    source_to_pin = skew - PROBE_OFFSET
    fb = rises(wave["time"], wave["fb"], vdd / 2, FB_AT - 50e-12)[0]
    fbc = rises(wave["time"], wave["fbc"], vdd / 2, fb)[0]
    taps = []
    for k, probe in enumerate(TAP_NETS):
        found = edges(wave["time"], wave[probe.split(".")[-1]], vdd / 2, "fall")
        found = found[found > fb]
        if found.size == 0:
            raise MeasureError(f"tap of boundary {k} never moves in the probe run")
        taps.append(found[0] - fbc)

    def find(item, guess, step, slope):
        bit = 6 if item == "bb" else item

        def level(offset):
            _, _, levels = run(offset, item)
            thermometer(levels, vdd, 2.5 if item == "bb" else item)
            return levels[bit]

        low, upper, _, slope = crossing_search(level, guess - source_to_pin, step, resolution, vdd, slope)
        shifts = [skew - offset for name, offset, skew, _ in runs if name == item]
        if max(shifts) - min(shifts) > SKEW_SPREAD:
            raise MeasureError(f"the source-to-pin skew moved by {(max(shifts) - min(shifts)) * 1e12:.2f} ps between runs of {item}")
        return (low + upper) / 2 + float(np.mean(shifts)), upper - low, slope

    offset, width_bb, _ = find("bb", 0.0, DETECTOR_STEP, None)
    bounds, widths = {}, [width_bb]
    bounds[2], width, slope = find(2, -0.5 * T_DCO, FIRST_STEP, None)
    widths.append(width)
    latch_offset = bounds[2] - taps[2]
    for k in (3, 1, 4, 0, 5):
        bounds[k], width, slope = find(k, taps[k] + latch_offset, NEXT_STEP, slope)
        widths.append(width)
    return [bounds[k] for k in range(6)], offset, max(widths), runs


# parameter sets

def corner_parameters(folder, header, netlist, vdd, resolution=MODEL_RESOLUTION):
    """Every parameter of the model bench at this corner, each measurement in a folder of its own.

    Every band's fine ends come from the table, and the band nearest 5.0 GHz, which the loop uses, is
    measured again settled with every bit's weight, its settled ends replacing the table's. The
    boundaries are taken to MODEL_RESOLUTION, because 0.1 ps would take the bench past its 10 CPU
    minutes at ss; the loop bench takes its own to RESOLUTION.
    """
    folder = Path(folder)
    table = dco_table(folder / "table", header, netlist, vdd, model_codes())
    values = {table_name(band, fine): value for (band, fine), value in table.items()}
    band, fine = table_band(table)
    weights, _, _ = band_weights(folder / "weights", header, netlist, vdd, band, fine, table[band, 0],
                                 table[band, FINE_TOP])
    values.update(weights)
    path = divider_delays(folder / "divider", header, netlist, vdd)
    values.update(presc_delay_s=path["presc_delay_s"], mmd_delay_s=path["mmd_delay_s"], fbc_delay_s=path["fbc_delay_s"])
    bounds, offset, width, _ = window_edges(folder / "window", header, netlist, vdd, resolution)
    values.update({f"window_bound{k}_s": bound for k, bound in enumerate(bounds)})
    values.update(detector_offset_s=offset, refrx_delay_s=path["refrx_delay_s"], resolution_s=width,
                  window_period_s=T_DCO)
    missing = [name for name in model_names() if name not in values]
    if missing:
        raise MeasureError(f"parameters not measured: {', '.join(missing)}")
    return {name: values[name] for name in model_names()}


def loop_names(band):
    return ([table_name(band, 0), table_name(band, FINE_TOP), *DCO_NAMES]
            + ["presc_delay_s", "mmd_delay_s", "fbc_delay_s", "refrx_delay_s"]
            + [f"window_bound{k}_s" for k in range(6)] + ["detector_offset_s", "resolution_s", "window_period_s"])


def loop_parameters(folder, header, netlist, vdd, band, fine, low, high):
    """The loop bench's parameters, the settled frequency at `band` and `fine` (Hz) and the ring's
    drift: `band` from one weight run at `fine`, whose ends the code search read as `low` and `high`
    (Hz), and the boundaries and the detector's decision point to RESOLUTION."""
    folder = Path(folder)
    values, at_code, drift = band_weights(folder, header, netlist, vdd, band, fine, low, high)
    path = divider_delays(folder / "divider", header, netlist, vdd)
    values.update({name: path[name] for name in ("presc_delay_s", "mmd_delay_s", "fbc_delay_s", "refrx_delay_s")})
    bounds, offset, width, _ = window_edges(folder / "window", header, netlist, vdd, RESOLUTION)
    values.update({f"window_bound{k}_s": bound for k, bound in enumerate(bounds)})
    values.update(detector_offset_s=offset, resolution_s=width, window_period_s=T_DCO)
    return {name: values[name] for name in loop_names(band)}, at_code, drift
