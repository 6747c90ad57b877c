import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

from gista import measure

spec = importlib.util.spec_from_file_location("loop", Path(__file__).parent.parent / "scripts" / "loop.py")
loop = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop)


def waveform(text, name):
    """Time and level of one pwl source of the reference deck."""
    body = text.split(f"v{name} ")[1].split("\n+ )")[0]
    numbers = [float(word) for word in re.findall(r"-?\d+\.\d+(?:e[-+]?\d+)?", body.split("pwl(")[1])]
    return np.array(numbers[0::2]), np.array(numbers[1::2])


def differential_rises(text):
    time_p, level_p = waveform(text, "refp")
    time_n, level_n = waveform(text, "refn")
    assert np.array_equal(time_p, time_n)
    return measure.crossings(time_p, level_p - level_n, 0.0, "rise")


def test_reference_crosses_at_its_edges_and_swings_75_mv_a_side():
    edges = loop.reference_edges()
    text = loop.reference_source(edges)
    assert differential_rises(text) == pytest.approx(edges, abs=1e-15)
    _, level = waveform(text, "refp")
    assert level.min() == pytest.approx(0.275)
    assert level.max() == pytest.approx(0.425)
    assert "rrefp refp_src refp 50" in text


def test_the_reference_runs_fast_until_the_dco_is_enabled():
    edges = loop.reference_edges()
    assert np.diff(edges[:loop.REF_FAST_EDGES]) == pytest.approx(loop.REF_FAST)
    assert np.diff(edges[loop.REF_FAST_EDGES - 1:]) == pytest.approx(loop.T_REF)
    assert edges.size == loop.REF_EDGES


def test_a_reference_step_moves_every_later_edge_earlier():
    plain = loop.reference_edges()
    stepped = loop.reference_edges(10, 270e-12)
    assert stepped[:10] == pytest.approx(plain[:10])
    assert stepped[10:] == pytest.approx(plain[10:] - 270e-12)
    rises = differential_rises(loop.reference_source(stepped))
    assert rises[10] - rises[9] == pytest.approx(loop.T_REF - 270e-12, abs=1e-15)
    assert rises[11] - rises[10] == pytest.approx(loop.T_REF, abs=1e-15)
    later = loop.reference_edges(10, -100e-12)
    assert later[10] - later[9] == pytest.approx(loop.T_REF + 100e-12)


def test_overlapping_reference_edges_fail():
    edges = loop.reference_edges()
    edges[5] = edges[4] + 10e-12
    with pytest.raises(measure.MeasureError):
        loop.reference_source(edges)


def test_gains_follow_the_measured_steps():
    # 250 ppm a fine LSB is 1 ps a reference cycle, 20 ppm a prop unit 0.08 ps
    assert loop.gains(250e-6, 20e-6) == (12, 9, 12)
    # twice the gain halves every step, and the smaller KP takes a smaller KI
    assert loop.gains(500e-6, 40e-6) == (6, 10, 6)
    # steps clamp to their fields
    assert loop.gains(50e-6, 2e-6) == (15, 9, 15)
    assert loop.gains(5e-3, 1e-3) == (1, 10, 1)
    with pytest.raises(measure.MeasureError):
        loop.gains(-250e-6, 20e-6)
    with pytest.raises(measure.MeasureError):
        loop.gains(250e-6, 0.0)


ROOT = Path(__file__).parent.parent


def joined(path):
    """A deck's lines with their continuations joined."""
    lines = []
    for line in (ROOT / path).read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def widths_in(text):
    widths = {}
    for high, names in re.findall(r"^\s*logic\s+(?:\[(\d+):0\])?\s*([\w ,]+);", text, re.M):
        for name in names.split(","):
            widths[name.strip()] = int(high) + 1 if high else 1
    return widths


def wrapper_fields():
    """The fields of the wrapper's output vector, most significant first, with their widths."""
    text = (ROOT / "rtl" / "gista_cosim.sv").read_text()
    widths = widths_in(text)
    names = [name.strip() for name in re.search(r"assign dout = \{([^}]*)\};", text).group(1).split(",")]
    return [(name, widths[name]) for name in names]


def bits_of(fields):
    return [f"{name}{bit}" if width > 1 else name for name, width in fields for bit in reversed(range(width))]


def test_the_controller_bridges_follow_the_wrapper_vector():
    fields = wrapper_fields()
    bits = bits_of(fields)
    assert len(bits) == 32, "the Icarus shim carries 32 bits on a port"
    assert ("prop", 6) in fields
    lines = joined("bench/controller.sp")
    actrl = next(line for line in lines if line.startswith("Actrl "))
    aout = next(line for line in lines if line.startswith("Aout "))
    ports = next(line for line in lines if line.startswith(".subckt controller")).split()
    cosim_out = re.findall(r"\[([^\]]*)\]", actrl)[1].split()
    bridge_in, bridge_out = (group.split() for group in re.findall(r"\[([^\]]*)\]", aout))
    assert cosim_out == [f"d{bit}" for bit in bits]
    assert bridge_in == cosim_out and bridge_out == bits
    assert sorted(ports[-len(bits) - 2:-2]) == sorted(bits)
    xctrl = next(line for line in joined("bench/loop.sp") if line.startswith("xctrl "))
    assert xctrl.split()[1:-1] == ports[2:-2] + ["vdd", "0"]


def test_the_model_loop_slices_the_wrapper_vector():
    text = (ROOT / "model" / "gista_model_loop.sv").read_text()
    names, low = re.search(r"assign \{([^}]*)\} = dout\[31:(\d+)\];", text).groups()
    names = [name.strip() for name in names.split(",")]
    widths = widths_in(text)
    leading = wrapper_fields()[:len(names)]
    assert leading == [(name, widths[name]) for name in names]
    assert int(low) == 32 - sum(width for _, width in leading)
