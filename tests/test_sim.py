import math

import numpy as np
import pytest

from gista import sim
from gista.measure import MeasureError


def clock_wave(period, duty, cycles, delay=0.0, edge=10e-12):
    """A 0.7 V clock with linear edges, so its mid-level crossings are exact."""
    corners_t, corners_v = [], []
    for cycle in range(cycles):
        start = delay + cycle * period
        for at, level in ((start, 0.0), (start + edge, 0.7), (start + duty * period, 0.7),
                          (start + duty * period + edge, 0.0)):
            corners_t.append(at)
            corners_v.append(level)
    time = np.linspace(0, cycles * period, cycles * 400 + 1)
    return time, np.interp(time, corners_t, corners_v)


def test_clock_of_a_known_square():
    time, value = clock_wave(200e-12, 0.45, 30, delay=7e-12)
    duty, frequency = sim.clock(time, value, 0.35, 1e-9)
    assert duty == pytest.approx(45.0, abs=0.02)
    assert frequency == pytest.approx(5e9, rel=1e-3)

    duty, frequency = sim.clock(time, 0.7 - value, 0.35, 1e-9)
    assert duty == pytest.approx(55.0, abs=0.02)
    assert frequency == pytest.approx(5e9, rel=1e-3)


def test_clock_needs_edges_after_start():
    time, value = clock_wave(200e-12, 0.5, 10)
    with pytest.raises(MeasureError):
        sim.clock(time, value, 0.35, 1.8e-9)
    with pytest.raises(MeasureError):
        sim.clock(time, np.zeros_like(time), 0.35, 0.0)


NETLIST = """.subckt pair a b vdd vss
Nn1 b a vss vss nmos_rvt l=20n nfin=1 $ 1 fin: input
Np1 b a vdd vdd pmos_rvt l=20n
+ nfin=4
Cw_b b vss {cwire*cscale}
.ends"""


def test_mismatch_follows_the_seed_and_fins():
    text = sim.add_mismatch(NETLIST, np.random.default_rng(5))
    expected = np.random.default_rng(5).normal(0.0, [0.012, 0.006])
    shifts = [float(word.split("=")[1]) for word in text.split() if word.startswith("delvtrand=")]
    assert shifts == pytest.approx(expected, rel=1e-5)
    assert "nfin=1 delvtrand=" in text and text.split("\n")[1].endswith("$ 1 fin: input")
    assert "+ nfin=4 delvtrand=" in text
    assert "Cw_b b vss {cwire*cscale}" in text
    assert text == sim.add_mismatch(NETLIST, np.random.default_rng(5))


def test_mismatch_sigma_scales_with_fins():
    netlist = "\n".join(f"Nn{index} d g s b nmos_rvt l=20n nfin=4" for index in range(4000))
    text = sim.add_mismatch(netlist, np.random.default_rng(1))
    shifts = np.array([float(line.split("delvtrand=")[1]) for line in text.split("\n")])
    assert np.std(shifts) == pytest.approx(0.006, rel=0.05)


def test_mismatch_rejects_bad_netlists():
    with pytest.raises(sim.SimulationError):
        sim.add_mismatch("Nn1 d g s b nmos_rvt l=20n", np.random.default_rng(1))
    with pytest.raises(sim.SimulationError):
        sim.add_mismatch("Nn1 d g s b nmos_rvt l=20n nfin=2 delvtrand=0.01", np.random.default_rng(1))
    with pytest.raises(sim.SimulationError):
        sim.add_mismatch("R1 a b 1k", np.random.default_rng(1))


def test_wrdata_columns_and_stop_time(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    path = tmp_path / "wave.txt"
    np.savetxt(path, np.column_stack([time, 2 * time, time, 3 * time]))
    columns = sim.read_wrdata(path, ["a", "b"], stop=1e-9)
    assert columns["b"] == pytest.approx(3 * time)
    with pytest.raises(sim.SimulationError):
        sim.read_wrdata(path, ["a", "b"], stop=2e-9)
    with pytest.raises(sim.SimulationError):
        sim.read_wrdata(path, ["a"])


def test_wrdata_garbled_or_missing(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 0.1\n1e-12 nonsense\n")
    with pytest.raises(sim.SimulationError):
        sim.read_wrdata(path, ["a"])
    with pytest.raises(sim.SimulationError):
        sim.read_wrdata(tmp_path / "absent.txt", ["a"])


RC_DECK = """rc step
v1 in 0 pwl(0 0 1p 1)
r1 in out 1k
c1 out 0 1p
.control
tran 1p 3n
wrdata rc.txt v(out)
.endc
.end
"""


def test_ngspice_runs_a_known_circuit(tmp_path):
    sim.run_ngspice(RC_DECK, tmp_path, "rc")
    columns = sim.read_wrdata(tmp_path / "rc.txt", ["out"], stop=3e-9)
    at_tau = np.interp(1e-9 + 1e-12, columns["time"], columns["out"])
    assert at_tau == pytest.approx(1 - math.exp(-1), abs=0.01)


def test_ngspice_failure_is_raised(tmp_path):
    with pytest.raises(sim.SimulationError):
        sim.run_ngspice(RC_DECK.replace("r1 in out 1k", "x1 in out nosuchcell"), tmp_path, "bad")


def test_cosim_reversals_are_counted_and_not_fatal(tmp_path):
    log = "\n".join([
        "Error: time reversal (1.4019575e-08->1.401948479e-08) in Icarus Shim VPI!",
        "Error: time reversal (1.06019575e-07->1.060189084e-07) in Icarus Shim VPI!",
    ])
    count, largest = sim.cosim_reversals(log)
    assert count == 2
    assert largest == pytest.approx(0.6666e-12, rel=1e-3)
    assert sim.cosim_reversals("no events\n") == (0, 0.0)
    with pytest.raises(sim.SimulationError):
        sim.cosim_reversals("Error: time reversal (1e-9->2e-9) in Icarus Shim VPI!")
