import csv

import numpy as np
import pytest

from gista import model, plant
from gista.measure import MeasureError

BUILD = model.ROOT / "build" / "test_model"
N = 20
T_REF_PS = 4000.0
FIRST_REF_PS = 2000.0
T_DCO_PS = T_REF_PS / N

# a capture is decided on at the next edge, whose codes run the period after it, so the capture two
# edges on is the first to show its own correction
LATENCY = 2


@pytest.fixture(scope="session")
def harness():
    return model.build_harness(BUILD)


def bring_up(harness, folder, values, *plusargs):
    """Figures of a bring-up at N = 20 on the harness and the decisions it logged."""
    folder.mkdir(parents=True, exist_ok=True)
    plant.write(folder / "params.txt", values)
    figures = model.run(harness, folder, ["+params=params.txt", f"+n={N}", "+log=decisions.csv", *plusargs],
                        "run.log")
    with open(folder / "decisions.csv", newline="") as stream:
        rows = list(csv.DictReader(stream))
    assert rows, "no decision logged"
    return figures, rows


def prop_unit_at(values, band):
    """Relative frequency step of one prop code in `band`, as the model scales it from its prop band."""
    def span(index):
        return values[f"dco_hz_b{index:02d}_f255"] / values[f"dco_hz_b{index:02d}_f000"] - 1
    return values["dco_prop_unit"] * span(band) / span(int(values["dco_prop_band"]))


def decision_edge(row, values):
    """Index of the reference edge on which a logged decision of an unstepped run was made."""
    edge = (float(row["time_ps"]) - FIRST_REF_PS - values["refrx_delay_s"] * 1e12) / T_REF_PS
    assert abs(edge - round(edge)) < 0.01, f"decision at {row['time_ps']} ps lies on no reference edge"
    return round(edge)


def decision_at(rows, values, edge, step_ps, step_edge):
    """Index of the decision made on reference edge `edge`, the edges from step_edge on moved
    earlier by step_ps."""
    time_ps = FIRST_REF_PS + edge * T_REF_PS + values["refrx_delay_s"] * 1e12 - (step_ps if edge >= step_edge else 0)
    found = [index for index, row in enumerate(rows) if abs(float(row["time_ps"]) - time_ps) < 1.0]
    assert len(found) == 1, f"{len(found)} decisions at {time_ps:.1f} ps"
    return found[0]


def bb_runs(rows):
    """Lengths of the runs of equal bb, without the first and last, which may be cut."""
    bits = "".join(row["bb"] for row in rows)
    runs = []
    start = 0
    for index in range(1, len(bits) + 1):
        if index == len(bits) or bits[index] != bits[start]:
            runs.append(index - start)
            start = index
    return runs[1:-1]


# the prop unit is ten times the synthetic plant's, so that the modulator's phase error (at most one
# fine LSB over a reference period, 1.26 ps here) stays near a sixth of the proportional step
LIMIT_PROP_UNIT = 2.0e-4
STRETCH = 4000
WINDOW = 12


def test_noise_free_limit_cycle(harness, tmp_path):
    """The phase obeys phi[k + 2] = phi[k + 1] - beta sgn(phi[k]), so bb runs in threes and the
    limit cycle spans (2 LATENCY - 1) beta = 3 beta peak to peak (0.96 beta rms); one more cycle of
    latency would give runs of five and 5 beta.

    The loop takes up its residual frequency error, under one fine LSB, by an occasional run of
    four, which adds beta to the peak-to-peak of a long stretch. The typical peak-to-peak is
    therefore taken, as the median over every window of twelve decisions (two limit cycles). The
    tolerance of 0.2 beta covers the modulator's phase error (0.16 beta) and the integral steps.
    """
    values = plant.parameters(prop_unit=LIMIT_PROP_UNIT)
    figures, rows = bring_up(harness, tmp_path, values, "+hold=6000")
    assert figures["held_locked"] == "1" and figures["held_lost"] == "0"
    stretch = rows[-STRETCH:]
    assert len(stretch) == STRETCH

    kp = int(figures["trim"], 16) & 0xF
    beta = kp * prop_unit_at(values, int(figures["band"])) * T_REF_PS
    assert all(int(row["prop"]) in (32 - kp, 32 + kp) for row in stretch), "not at the tracking pair"
    assert all(row["locked"] == "1" for row in stretch)

    runs = bb_runs(stretch)
    assert max(set(runs), key=runs.count) == 2 * LATENCY - 1

    phase = np.array([float(row["phase_ps"]) for row in stretch])
    typical = np.median([np.ptp(phase[k:k + WINDOW]) for k in range(phase.size - WINDOW)])
    assert typical == pytest.approx((2 * LATENCY - 1) * beta, abs=0.2 * beta)


STEP_EDGE = 800
SETTLE = 200


@pytest.mark.parametrize("step_ps", [60.0, -45.0])
def test_phase_step_while_locked(harness, tmp_path, step_ps):
    """A reference edge moved earlier leaves fbc late (bb = 0), and the codes rise until the phase
    is back where it was; a later one does the opposite."""
    values = plant.parameters()
    figures, rows = bring_up(harness, tmp_path, values, f"+ref_step={step_ps * 1e-12:.6e}",
                             f"+ref_step_edge={STEP_EDGE}", "+hold=2000")
    index = decision_at(rows, values, STEP_EDGE + 1, step_ps, STEP_EDGE)
    before = rows[index - SETTLE:index]
    after = rows[index:]
    assert len(before) == SETTLE and len(after) > 1000
    assert all(row["locked"] == "1" for row in before), "the step came before lock"

    kp = int(figures["trim"], 16) & 0xF
    rises = step_ps > 0
    level = np.mean([float(row["phase_ps"]) for row in before])
    assert float(after[0]["phase_ps"]) - level == pytest.approx(step_ps, abs=5.0)
    assert int(after[0]["bb"]) == (0 if rises else 1)
    assert int(after[0]["prop"]) == (32 + kp if rises else 32 - kp)

    integral = [int(row["integral"]) for row in after[:100]]
    moved = (max(integral) if rises else min(integral)) - int(rows[index - 1]["integral"])
    assert moved > 0 if rises else moved < 0

    beta = kp * prop_unit_at(values, int(figures["band"])) * T_REF_PS
    settled = np.mean([float(row["phase_ps"]) for row in after[-SETTLE:]])
    assert settled == pytest.approx(level, abs=beta)
    assert all(int(row["n"]) == N for row in after)
    assert figures["held_locked"] == "1" and figures["held_lost"] == "0"


@pytest.mark.parametrize("periods", [1.4, -1.3])
def test_phase_step_at_the_first_edge(harness, tmp_path, periods):
    """ref placed early at the first compared edge advances the divider (N - 1) and late retards it."""
    values = plant.parameters()
    _, rows = bring_up(harness, tmp_path / "landing", values)
    capture = decision_edge(rows[0], values) - 1
    step_ps = periods * T_DCO_PS - float(rows[0]["phase_ps"])

    _, rows = bring_up(harness, tmp_path / "stepped", values, f"+ref_step={step_ps * 1e-12:.6e}",
                       f"+ref_step_edge={capture}")
    first = rows[0]
    assert float(first["phase_ps"]) == pytest.approx(periods * T_DCO_PS, abs=1.0)
    assert int(first["reading"]) in ((1, 2) if periods > 0 else (4, 5))
    assert int(first["n"]) == (N - 1 if periods > 0 else N + 1)
    assert all(int(row["n"]) == N for row in rows[1:3])


def parameter_lines():
    return [f"{name} {value:.12g}" for name, value in plant.parameters().items()]


@pytest.mark.parametrize("lines, message", [
    ([line for line in parameter_lines() if not line.startswith("dco_prop_weight3 ")], "has no dco_prop_weight3"),
    ([line for line in parameter_lines() if not line.startswith("dco_fine_weight0 ")], "has no dco_fine_weight0"),
    (parameter_lines() + ["detector_offset_s 1e-12"], "gives detector_offset_s twice"),
    (parameter_lines() + ["detector_gain 1"], "names no model parameter: detector_gain"),
    ([line if not line.startswith("fbc_delay_s ") else "fbc_delay_s 15e-12x" for line in parameter_lines()],
     "is not a name and a number"),
    ([line if not line.startswith("fbc_delay_s ") else "fbc_delay_s" for line in parameter_lines()],
     "is not a name and a number"),
])
def test_a_bad_parameter_file_fails(harness, tmp_path, lines, message):
    (tmp_path / "params.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        model.run(harness, tmp_path, ["+params=params.txt", f"+n={N}"], "run.log")
    assert message in (tmp_path / "run.log").read_text()


@pytest.mark.parametrize("arguments, message", [
    ([], "no parameter file"),
    (["+params=absent.txt"], "can't open absent.txt"),
])
def test_a_missing_parameter_file_fails(harness, tmp_path, arguments, message):
    with pytest.raises(MeasureError):
        model.run(harness, tmp_path, [*arguments, f"+n={N}"], "run.log")
    assert message in (tmp_path / "run.log").read_text()
