import math
from pathlib import Path

import numpy as np
import pytest

from gista.noise import edges, fixture

ROOT = Path(__file__).resolve().parent.parent


def test_jitter_of_a_synthetic_edge():
    # 7 mV rms on an edge of 70 V/ns is 100 fs, whichever way the edge goes
    assert edges.edge_jitter(7e-3, 70e9) == pytest.approx(100e-15)
    assert edges.edge_jitter(7e-3, -70e9) == pytest.approx(100e-15)
    assert edges.Part("fbca", 7e-3, 35e9).sigma == pytest.approx(200e-15)
    for noise, slew in ((7e-3, 0.0), (-1e-3, 70e9), (math.nan, 70e9), (7e-3, math.inf)):
        with pytest.raises(edges.NoiseError):
            edges.edge_jitter(noise, slew)


def test_window_of_a_synthetic_edge():
    # variance grows 2e7 V²/s for the 5 ps that 0.35 V takes at 70 V/ns: 1e-4 V², 10 mV, 142.9 fs
    part = edges.Part("fbca", 7e-3, -70e9, drift=2e7, swing=0.35)
    assert part.window == pytest.approx(10e-3 / 70e9, rel=1e-9)
    assert edges.Part("fbca", 7e-3, 70e9).window is None
    with pytest.raises(edges.NoiseError):
        edges.Part("fbca", 7e-3, 70e9, drift=-1.0, swing=0.35).window


def test_a_chain_sums_its_parts_in_either_order():
    parts = (edges.Part("a", 1e-3, 100e9), edges.Part("b", 6e-3, 200e9), edges.Part("c", 2e-3, 100e9))
    forward = edges.Budget("chain", parts)
    backward = edges.Budget("chain", parts[::-1])
    expected = math.sqrt(10e-15 ** 2 + 30e-15 ** 2 + 20e-15 ** 2)
    assert forward.sigma == pytest.approx(expected)
    assert backward.sigma == pytest.approx(expected)
    assert forward.largest().name == backward.largest().name == "b"
    with pytest.raises(edges.NoiseError):
        edges.Budget("empty").sigma


def test_window_budget_keeps_parts_without_a_window():
    parts = (edges.Part("stage", 7e-3, 70e9, drift=2e7, swing=0.35), edges.Part("sense", 3e-3, 100e9))
    assert edges.Budget("detector", parts).window == pytest.approx(math.hypot(10e-3 / 70e9, 30e-15))
    assert edges.Budget("detector", parts[::-1]).window == pytest.approx(math.hypot(10e-3 / 70e9, 30e-15))


def ramp(start, slope, level=0.7):
    time = np.linspace(0, 2e-9, 2001)
    return time, np.clip((time - start) * slope, 0, level) if slope > 0 else np.clip(level + (time - start) * slope, 0, level)


def test_crossing_of_a_known_edge():
    time, rising = ramp(1e-9, 70e9)
    edge = edges.crossing(time, rising, 0.35, "rise", 0.5e-9)
    assert edge.time == pytest.approx(1.005e-9, abs=1e-15)
    assert edge.slew == pytest.approx(70e9, rel=1e-6)

    time, falling = ramp(1e-9, -35e9)
    edge = edges.crossing(time, falling, 0.35, "fall", 0.5e-9)
    assert edge.time == pytest.approx(1.010e-9, abs=1e-15)
    assert edge.slew == pytest.approx(-35e9, rel=1e-6)
    with pytest.raises(edges.NoiseError):
        edges.crossing(time, falling, 0.35, "rise", 0.0)
    with pytest.raises(edges.NoiseError):
        edges.crossing(time, falling, 0.35, "fall", 1.2e-9)


def single_pole(density, pole, start=1e4, stop=1e12, per_decade=20):
    frequency = np.logspace(math.log10(start), math.log10(stop), int(per_decade * math.log10(stop / start)) + 1)
    return frequency, density / np.sqrt(1 + (frequency / pole) ** 2)


def test_noise_of_a_single_pole():
    frequency, density = single_pole(400e-9, 800e6)
    variance = (400e-9) ** 2 * 800e6 * (math.atan(1e12 / 800e6) - math.atan(1e4 / 800e6))
    assert edges.integrated_noise(frequency, density) == pytest.approx(math.sqrt(variance), rel=1e-3)
    assert edges.drift(frequency, density) == pytest.approx((400e-9 * 2 * math.pi * 800e6) ** 2 / 2, rel=1e-5)

    # a spectrum still flat at the top of the band has been cut short
    frequency, density = single_pole(400e-9, 1e13)
    with pytest.raises(edges.NoiseError):
        edges.integrated_noise(frequency, density)


def write_spectrum(path, rows):
    path.write_text("\n".join(" ".join(f"{value:.6e}" for value in row) for row in rows) + "\n")


def test_reads_a_noise_run(tmp_path):
    frequency, density = single_pole(400e-9, 800e6)
    rows = [(f, d, f, d / 38.6) for f, d in zip(frequency, density)]
    write_spectrum(tmp_path / "spectrum.txt", rows)
    read, (output, referred) = edges.read_spectrum(tmp_path / "spectrum.txt", 2)
    assert read == pytest.approx(frequency, rel=1e-6)
    assert output[0] / referred[0] == pytest.approx(38.6, rel=1e-5)


def test_a_missing_or_garbled_noise_run_fails(tmp_path):
    with pytest.raises(edges.NoiseError):
        edges.read_spectrum(tmp_path / "spectrum.txt", 2)

    frequency, density = single_pole(400e-9, 800e6)
    good = [(f, d, f, d) for f, d in zip(frequency, density)]
    cases = {
        "one column short": [row[:3] for row in good],
        "text": good[:5] + [("nan-ish",) * 4] + good[6:],
        "not finite": good[:5] + [(frequency[5], math.nan, frequency[5], 1e-7)] + good[6:],
        "zero density": good[:5] + [(frequency[5], 0.0, frequency[5], 1e-7)] + good[6:],
        "falling frequency": good[::-1],
        "frequencies apart": [(f, d, 2 * f, d) for f, d, _, _ in good],
        "one row": good[:1],
    }
    for name, rows in cases.items():
        path = tmp_path / f"{name.replace(' ', '_')}.txt"
        if name == "text":
            path.write_text("\n".join(" ".join(str(value) for value in row) for row in rows) + "\n")
        else:
            write_spectrum(path, rows)
        with pytest.raises(edges.NoiseError):
            edges.read_spectrum(path, 2)


def test_printed_values_are_read_or_refused():
    log = "Doing analysis\nv(x1.xbbpd.fbca) = 3.5001214251e-01\n"
    assert edges._value(log, "v(x1.xbbpd.fbca)") == pytest.approx(0.35001214251)
    with pytest.raises(edges.NoiseError):
        edges._value(log, "v(x1.xbbpd.fbcs)")
    with pytest.raises(edges.NoiseError):
        edges._value("v(x1.xbbpd.fbca) = nothing\n", "v(x1.xbbpd.fbca)")


def test_every_stage_is_found_in_the_loop(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text("\n".join((ROOT / "spice" / f"{name}.sp").read_text() for name in ("refrx", "bbpd", "window", "presc23", "drv")))
    parts = edges.cuts(edges.loop_elements(cells))
    fbca = parts["det", "fbca"]
    assert {element.name for element in fbca.elements} == {
        "x1.xbbpd.Nfd1p", "x1.xbbpd.Nfd1n", "x1.xbbpd.Nfd2p", "x1.xbbpd.Nfd2n", "x1.xbbpd.Cw_fbca"}
    assert fbca.held == ["vpd", "x1.xbbpd.fbcs"]

    # ref is loaded by the window, the detector's clock buffer and its wire, about 32 fins of gates
    ref = parts["rx", "ref"]
    fins = sum(float(element.rest.split("nfin=")[1].split()[0]) for element in fixture.gates_on(ref.elements, "ref"))
    assert fins == 32
    assert "x1.Cw_ref" in {element.name for element in ref.elements}
    assert {"xsource.refp_src", "xsource.refn_src"} == set(parts["rx", "pair"].driven)
    assert "xsource.rrefp" in {element.name for element in parts["rx", "pair"].elements}


LIBRARY = """
.subckt buffer a y vdd vss
Nn1 mid a vss vss nmos_rvt l=20n nfin=1 $ 1 fin
Np1 mid a vdd vdd pmos_rvt l=20n
+ nfin=2
Nn2 y mid vss vss nmos_rvt l=20n nfin=3
Cw_mid mid vss {cwire*cscale}
.ends
.subckt pair a y vdd vss params: width=1
x1 a link vdd vss buffer
x2 link y vdd vss buffer
Rtap link vss {width*50}
.ends
"""


def test_flatten_names_nets_as_ngspice_does():
    elements = fixture.flatten(LIBRARY, ["xtop in out vdd 0 pair width=3"])
    by_name = {element.name: element for element in elements}
    assert by_name["xtop.x1.Nn1"].nets == ("xtop.x1.mid", "in", "0", "0")
    assert by_name["xtop.x1.Np1"].nets == ("xtop.x1.mid", "in", "vdd", "vdd")
    assert "nfin=2" in by_name["xtop.x1.Np1"].rest
    assert by_name["xtop.x2.Nn2"].nets == ("out", "xtop.x2.mid", "0", "0")
    assert by_name["xtop.x1.Nn2"].nets == ("xtop.link", "xtop.x1.mid", "0", "0")
    assert by_name["xtop.Rtap"].rest == "{(3)*50}"
    assert by_name["xtop.x1.Cw_mid"].line() == "C_xtop_x1_Cw_mid xtop.x1.mid 0 {cwire*cscale}"


def test_a_cut_holds_the_rest_of_the_circuit():
    elements = fixture.flatten(LIBRARY, ["xtop in out vdd 0 pair"])
    part = fixture.cut(elements, ["xtop.x1.mid"], ["in"])
    assert {element.name for element in part.elements} == {"xtop.x1.Nn1", "xtop.x1.Np1", "xtop.x1.Nn2", "xtop.x1.Cw_mid"}
    assert part.held == ["vdd", "xtop.link"]
    deck = fixture.deck("cut", "header.spice", part, {"vdd": 0.7, "xtop.link": 0.01}, ["vprobe in 0 dc 0.35"], ["op"])
    assert "vheld1 xtop.link 0 dc 0.01" in deck.split("\n")
    with pytest.raises(fixture.FixtureError):
        fixture.deck("cut", "header.spice", part, {"vdd": 0.7}, [], ["op"])
    with pytest.raises(fixture.FixtureError):
        fixture.cut(elements, ["nowhere"])


def test_flatten_refuses_what_it_cannot_read():
    with pytest.raises(fixture.FixtureError):
        fixture.flatten(LIBRARY, ["xtop in out vdd pair"])
    with pytest.raises(fixture.FixtureError):
        fixture.flatten(LIBRARY, ["xtop in out vdd 0 nothing"])
    with pytest.raises(fixture.FixtureError):
        fixture.flatten(LIBRARY.replace("Rtap", "Etap"), ["xtop in out vdd 0 pair"])
    with pytest.raises(fixture.FixtureError):
        fixture.flatten(LIBRARY.replace(".ends\n.subckt pair", ".subckt pair"), ["xtop in out vdd 0 pair"])
