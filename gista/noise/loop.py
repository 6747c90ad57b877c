"""Closed-loop jitter and jitter transfer of the real-number model, with the corner's noise."""

import math

import numpy as np

from gista import model
from gista.measure import MeasureError

REF_HZ = 250e6
REF_PERIOD_S = 1.0 / REF_HZ
FIRST_EDGE_S = 2.0e-9
SETTLE_CYCLES = 4096
RECORD_CYCLES = 262144
LOW_HZ = 10e3
HIGH_HZ = 125e6
TONES = 16
TONE_LOW_HZ = 0.2e6
TONE_HIGH_HZ = 60e6
TONE_SHARE = 0.5


def tone_bins(record=None, count=None, low=TONE_LOW_HZ, high=TONE_HIGH_HZ, rate=REF_HZ):
    """Distinct record bins, spaced evenly on a log scale from `low` to `high`."""
    record = RECORD_CYCLES if record is None else record
    count = TONES if count is None else count
    wanted = np.geomspace(low, high, count) * record / rate
    bins = sorted({int(round(value)) for value in wanted})
    if len(bins) < count or bins[0] < 1 or bins[-1] >= record // 2:
        raise MeasureError(f"{count} tones from {low:g} to {high:g} Hz do not fit a record of {record}")
    return np.array(bins)


def stimulus(edges, bins, amplitude_s, record, start, seed):
    """Deviation of each reference edge: equal tones on `bins` of the record that begins at `start`."""
    rng = np.random.default_rng(seed)
    phases = rng.uniform(0.0, 2.0 * math.pi, len(bins))
    index = np.arange(edges) - start
    deviation = np.zeros(edges)
    for bin_, phase in zip(bins, phases):
        deviation += amplitude_s * np.sin(2.0 * math.pi * bin_ * index / record + phase)
    return deviation


def reference_edges(deviation, jitter_s, seed):
    """Rising edge times of the reference: the grid, the deviation and white jitter of `jitter_s` rms."""
    rng = np.random.default_rng(seed)
    grid = FIRST_EDGE_S + REF_PERIOD_S * np.arange(len(deviation))
    return grid + deviation + jitter_s * rng.standard_normal(len(deviation))


def write_edges(path, edges):
    with open(path, "w") as handle:
        for at in edges:
            handle.write(f"{at:.15e}\n")


def columns(rows, names):
    return {name: np.array([row[name] for row in rows]) for name in names}


def edge_numbers(time_ps):
    """The reference edge of each log row, counted as the edges of `reference_edges` are."""
    return np.rint((np.asarray(time_ps) * 1e-12 - FIRST_EDGE_S) / REF_PERIOD_S).astype(int)


def feedback_deviation(rows, start, record):
    """Time error of the fbc edge that answers each reference edge, for `record` edges from `start`.

    A log row carries its own reference edge's time and the phase that the monitor found for the
    edge before, so edge k pairs row k's time with row k + 1's phase. The result has its straight
    line removed, which takes out the mean phase and any constant frequency error.
    """
    time = rows["time_ps"] * 1e-12
    phase = rows["phase_ps"] * 1e-12
    edge = edge_numbers(rows["time_ps"])
    lookup = {int(value): position for position, value in enumerate(edge)}
    positions = []
    for k in range(start, start + record):
        if k not in lookup or k + 1 not in lookup or lookup[k + 1] != lookup[k] + 1:
            raise MeasureError(f"the model log has no decision at reference edge {k} or {k + 1}")
        positions.append(lookup[k])
    positions = np.array(positions)
    error = time[positions] + phase[positions + 1] - (FIRST_EDGE_S + REF_PERIOD_S * (start + np.arange(record)))
    return detrend(error)


def detrend(values):
    index = np.arange(len(values))
    slope, offset = np.polyfit(index, values, 1)
    return values - (slope * index + offset)


def integrated_jitter(samples, rate=REF_HZ, low=LOW_HZ, high=HIGH_HZ):
    """Rms of a time-error sequence between `low` and `high`, from its Hann-windowed periodogram.

    Bins are weighted by the share of their width inside the band, so the limits act to a fraction
    of a bin.
    """
    samples = np.asarray(samples, dtype=float)
    count = len(samples)
    if count < 2 * rate / low:
        raise MeasureError(f"{count} samples at {rate:g} Hz resolve nothing near {low:g} Hz")
    window = np.hanning(count)
    spectrum = np.abs(np.fft.rfft(samples * window)) ** 2
    density = 2.0 * spectrum / (rate * np.sum(window ** 2))
    density[0] /= 2.0
    if count % 2 == 0:
        density[-1] /= 2.0
    width = rate / count
    centres = np.arange(len(density)) * width
    inside = np.clip((np.minimum(centres + width / 2, high) - np.maximum(centres - width / 2, low)) / width, 0.0, 1.0)
    return math.sqrt(float(np.sum(density * inside * width)))


def time_error_density(samples, rate=REF_HZ, segments=16):
    """Single-sided density (s^2/Hz) of a time-error sequence, averaged over Hann-windowed segments."""
    samples = np.asarray(samples, dtype=float)
    length = len(samples) // segments
    if length < 16:
        raise MeasureError(f"{len(samples)} samples make no {segments} segments")
    window = np.hanning(length)
    parts = samples[: length * segments].reshape(segments, length)
    parts = parts - parts.mean(axis=1, keepdims=True)
    spectra = np.abs(np.fft.rfft(parts * window, axis=1)) ** 2
    density = 2.0 * np.mean(spectra, axis=0) / (rate * np.sum(window ** 2))
    return np.fft.rfftfreq(length, 1.0 / rate)[1:], density[1:]


def transfer(response, drive, bins):
    """Complex gain from `drive` to `response` at each record bin."""
    response_spectrum = np.fft.rfft(np.asarray(response, dtype=float))
    drive_spectrum = np.fft.rfft(np.asarray(drive, dtype=float))
    if np.any(np.abs(drive_spectrum[bins]) == 0.0):
        raise MeasureError("the drive has no content at a tone")
    return response_spectrum[bins] / drive_spectrum[bins]


def bandwidth_and_peaking(frequencies, gains):
    """The -3 dB frequency of a lowpass magnitude and its peaking in dB.

    The bandwidth is the first fall through 1/sqrt(2) past the largest gain, interpolated on a log
    frequency scale; gains that never fall that far fail.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    magnitude = np.abs(np.asarray(gains))
    if np.any(np.diff(frequencies) <= 0):
        raise MeasureError("the tone frequencies must rise")
    peak = int(np.argmax(magnitude))
    limit = 1.0 / math.sqrt(2.0)
    for k in range(peak, len(magnitude) - 1):
        if magnitude[k] >= limit > magnitude[k + 1]:
            share = (magnitude[k] - limit) / (magnitude[k] - magnitude[k + 1])
            low, high = math.log(frequencies[k]), math.log(frequencies[k + 1])
            bandwidth = math.exp(low + share * (high - low))
            return bandwidth, max(0.0, 20.0 * math.log10(float(magnitude[peak])))
    raise MeasureError("the jitter transfer never falls 3 dB within the tones")


def noise_plusargs(noise):
    """Plusargs of the model's noise sources from a dict of dco_jitter, dco_flicker and fbc_jitter."""
    for name in ("dco_jitter", "dco_flicker", "fbc_jitter"):
        if name not in noise or not noise[name] >= 0.0:
            raise MeasureError(f"the noise budget gives no valid {name}")
    return [f"+{name}={noise[name]:.6e}" for name in ("dco_jitter", "dco_flicker", "fbc_jitter")]


def run(binary, folder, parameters, noise, edges, name, n=20, seed=1):
    """A bring-up and a hold long enough for the record, with the reference from `edges`."""
    edges_path = folder / f"{name}_edges.txt"
    write_edges(edges_path, edges)
    log = folder / f"{name}.csv"
    hold = SETTLE_CYCLES + RECORD_CYCLES + 2
    values = model.run(binary, folder, [f"+params={parameters}", f"+n={n}", f"+hold={hold}", f"+log={log}",
                                        f"+ref_edges={edges_path}", f"+seed={seed}", *noise_plusargs(noise)],
                       f"{name}.log")
    if int(values["result"]) != 0 or int(values["held_locked"]) != 1:
        raise MeasureError(f"the model did not lock and hold in {name}: result {values['result']}")
    return read_log(log), values


def read_log(path):
    """The columns of a model log that the record needs."""
    names = ["cycle", "time_ps", "phase_ps", "fine_locked"]
    return columns(model.read_csv(path, names), names)


def first_lock(rows):
    """The reference edge at which the loop first reads fine lock."""
    locked = np.flatnonzero(rows["fine_locked"] > 0)
    if len(locked) == 0:
        raise MeasureError("the model never reached fine lock")
    return int(edge_numbers(rows["time_ps"])[locked[0]])


def record_start(rows):
    """The first reference edge of the record: half of SETTLE_CYCLES after the first fine lock."""
    return first_lock(rows) + SETTLE_CYCLES // 2


def check_held(rows, start, record):
    """Fails unless the loop reads fine lock at every edge of the record."""
    edge = edge_numbers(rows["time_ps"])
    inside = (edge >= start) & (edge < start + record)
    if np.count_nonzero(inside) < record or not np.all(rows["fine_locked"][inside] > 0):
        raise MeasureError(f"the model left fine lock within the record from edge {start}")


def held_record(rows):
    """The record's first edge and its time error, from a run that holds fine lock through it."""
    start = record_start(rows)
    check_held(rows, start, RECORD_CYCLES)
    return start, feedback_deviation(rows, start, RECORD_CYCLES)


def noise_run(binary, folder, parameters, noise, ref_jitter_s, seed=1):
    """The model with the corner's noise: its integrated jitter, its time-error record, the
    detector's rms error (which sets the bang-bang gain) and the record's first edge."""
    edges_count = SETTLE_CYCLES + RECORD_CYCLES + 4096
    rows, _ = run(binary, folder, parameters, noise, reference_edges(np.zeros(edges_count), ref_jitter_s, seed),
                  "noise", seed=seed)
    start, error = held_record(rows)
    edge = edge_numbers(rows["time_ps"])
    detector = rows["phase_ps"][(edge > start) & (edge <= start + RECORD_CYCLES)] * 1e-12
    return {"jitter_s": integrated_jitter(error), "error": error, "detector_rms_s": float(np.std(detector)),
            "start": start}


def closed_loop(binary, folder, parameters, noise, ref_jitter_s, seed=1):
    """Integrated jitter of the model with the corner's noise, then its jitter transfer.

    The first run carries only the noise; the detector's rms error found there sizes the tones of
    the second, whose total rms is TONE_SHARE of it, so the tones add about an eighth to the error
    that sets the detector's gain.
    """
    result = noise_run(binary, folder, parameters, noise, ref_jitter_s, seed)
    start = result["start"]
    bins = tone_bins()
    amplitude = TONE_SHARE * result["detector_rms_s"] * math.sqrt(2.0 / len(bins))
    deviation = stimulus(SETTLE_CYCLES + RECORD_CYCLES + 4096, bins, amplitude, RECORD_CYCLES, start, seed + 1)
    rows, _ = run(binary, folder, parameters, noise, reference_edges(deviation, ref_jitter_s, seed), "transfer",
                  seed=seed)
    # the tones are laid on the quiet run's record, so the driven run must settle before it starts
    if first_lock(rows) > start - SETTLE_CYCLES // 4:
        raise MeasureError("the driven run reached fine lock too late for the record")
    check_held(rows, start, RECORD_CYCLES)
    response = feedback_deviation(rows, start, RECORD_CYCLES)
    gains = transfer(response, deviation[start:start + RECORD_CYCLES], bins)
    frequencies = bins * REF_HZ / RECORD_CYCLES
    bandwidth, peaking = bandwidth_and_peaking(frequencies, gains)
    result.update({"bandwidth_hz": bandwidth, "peaking_db": peaking, "frequencies": frequencies, "gains": gains,
                   "amplitude_s": amplitude})
    return result


def noiseless_jitter(binary, folder, parameters, seed=1):
    """Integrated jitter of the same loop with every noise source off: its own dither, never random jitter."""
    edges_count = SETTLE_CYCLES + RECORD_CYCLES + 4096
    silent = {"dco_jitter": 0.0, "dco_flicker": 0.0, "fbc_jitter": 0.0}
    rows, _ = run(binary, folder, parameters, silent, reference_edges(np.zeros(edges_count), 0.0, seed), "noiseless",
                  seed=seed)
    start = record_start(rows)
    return integrated_jitter(feedback_deviation(rows, start, RECORD_CYCLES))
