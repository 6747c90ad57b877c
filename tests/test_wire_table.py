import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("wire_table", ROOT / "scripts" / "wire_table.py")
wire_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(wire_table)

BOUNDS = {
    "dco_high": {"min": 6.3, "max": None, "unit": "GHz", "stretch": False},
    "duty_low": {"min": 47, "max": None, "unit": "%", "stretch": False},
    "ref_spur": {"min": None, "max": -35, "unit": "dBc", "stretch": False},
    "receiver_duty": {"min": 45, "max": 55, "unit": "%", "stretch": False},
    "lock": {"min": 1, "max": None, "unit": "", "stretch": False},
}


def write(path, lines):
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{line},x,schematic\n" for line in lines))
    return path


def test_margins_against_known_limits(tmp_path):
    base = write(tmp_path / "a.csv", ["dco_high,ss temp=0,7.0", "duty_low,tt,48.5", "ref_spur,ss,-41",
                                     "receiver_duty,tt,51", "lock,tt,1"])
    double = write(tmp_path / "b.csv", ["dco_high,ss temp=0,6.5", "duty_low,tt,47.2", "ref_spur,ss,-34",
                                       "receiver_duty,tt,46", "lock,tt,1"])
    lines = {line["row"]: line for line in wire_table.compare(wire_table.read_values(base),
                                                              wire_table.read_values(double), BOUNDS)}
    assert float(lines["dco_high"]["margin_pct"]) == pytest.approx(100 * 0.2 / 6.3, abs=0.05)
    assert lines["dco_high"]["status"] == "met, margin under 10 %"
    assert float(lines["dco_high"]["change_pct"]) == pytest.approx(100 * (6.5 / 7.0 - 1), abs=0.005)
    assert float(lines["duty_low"]["margin_pct"]) == pytest.approx(100 * 0.2 / 3, abs=0.05)
    assert lines["ref_spur"]["status"] == "missed" and lines["ref_spur"]["margin_pct"] == ""
    assert float(lines["receiver_duty"]["margin_pct"]) == pytest.approx(20.0)
    assert lines["lock"]["status"] == "met" and lines["lock"]["margin_pct"] == ""


def test_two_sided_row_takes_the_nearer_limit_either_way(tmp_path):
    for value, expected in (("46", 1.0), ("54.5", 0.5)):
        base = write(tmp_path / "a.csv", ["receiver_duty,tt,50"])
        double = write(tmp_path / "b.csv", [f"receiver_duty,tt,{value}"])
        line = wire_table.compare(wire_table.read_values(base), wire_table.read_values(double), BOUNDS)[0]
        assert float(line["distance"]) == pytest.approx(expected)


def test_a_row_missing_from_the_doubled_run_is_written_as_such(tmp_path):
    base = write(tmp_path / "a.csv", ["lock,tt,1", "dco_high,tt,7"])
    double = write(tmp_path / "b.csv", ["lock,tt,1"])
    lines = wire_table.compare(wire_table.read_values(base), wire_table.read_values(double), BOUNDS)
    assert lines[1]["status"] == "not measured at twice the wire load"


def test_missing_or_garbled_files_fail(tmp_path):
    with pytest.raises(wire_table.TableError):
        wire_table.read_values(tmp_path / "none.csv")
    bad = tmp_path / "bad.csv"
    bad.write_text("row,where,value\nlock,tt,one\n")
    with pytest.raises(wire_table.TableError):
        wire_table.read_values(bad)
    bad.write_text("name,value\nlock,1\n")
    with pytest.raises(wire_table.TableError):
        wire_table.read_values(bad)


def test_an_unknown_row_fails(tmp_path):
    base = write(tmp_path / "a.csv", ["mystery,tt,1"])
    with pytest.raises(wire_table.TableError):
        wire_table.compare(wire_table.read_values(base), {}, BOUNDS)


def test_limits_of_the_project_read():
    rows = wire_table.limits()
    assert rows["dco_high"]["min"] == 6.3 and rows["ref_spur"]["max"] == -35


def test_run_logs_fill_a_row_only_at_its_own_corners_and_ends(tmp_path):
    bounds = {"ends": {"min": None, "max": 0.1, "unit": "T", "stretch": False, "figure": "window.bound_err_t",
                       "corners": ["ss"], "temps": [0, 110]},
              "typical": {"min": None, "max": 0.1, "unit": "T", "stretch": False, "figure": "window.bound_err_t",
                          "corners": ["tt"], "temps": None}}
    for folder, text in (("ss_temp_110", "bound_err_t = 0.02\n"), ("tt", "bound_err_t = 0.03 T\n"),
                         ("ff_temp_0", "bound_err_t = 0.04\n"), ("ss_temp_0", "no figure here\n")):
        (tmp_path / "window" / folder).mkdir(parents=True)
        (tmp_path / "window" / folder / "run.log").write_text(text)
    values = wire_table.run_values(tmp_path, bounds)
    assert values == {("ends", "ss temp=110"): 0.02, ("typical", "tt"): 0.03}
    with pytest.raises(wire_table.TableError):
        wire_table.run_values(tmp_path / "absent", bounds)


def test_printed_figures_are_read_per_run_and_compared(tmp_path):
    for side, value in (("a", "20.0"), ("b", "12.5")):
        folder = tmp_path / side / "loop" / "ss"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(f"kp = 5\nprop_unit_ppm = {value}\n")
    base = wire_table.printed_values(tmp_path / "a", {"loop.prop_unit_ppm": "ppm"})
    doubled = wire_table.printed_values(tmp_path / "b", {"loop.prop_unit_ppm": "ppm"})
    assert base == {("loop.prop_unit_ppm", "ss"): 20.0}
    line = wire_table.compare_printed(base, doubled, {"loop.prop_unit_ppm": "ppm"})[0]
    assert float(line["change_pct"]) == pytest.approx(-37.5)
    assert line["status"] == "printed, no limit"
    assert wire_table.compare_printed(base, {}, {"loop.prop_unit_ppm": "ppm"})[0]["status"].startswith("not measured")


def test_where_is_spelt_one_way():
    assert wire_table.where_name("ss temp=0.0") == "ss temp=0"
    assert wire_table.where_name("ff temp=110.0 vdd=0.665") == "ff temp=110 vdd=0.665"
    assert wire_table.where_name("tt") == "tt"
