import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "crossings.py"
spec = importlib.util.spec_from_file_location("crossings", SCRIPT)
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)

VALUES = """row,where,value,unit,netlist
detector_offset,ss temp=0.0,-1.25,ps,schematic
detector_fbc_late,ss temp=0.0,0,,schematic
"""

TABLE = """
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| skew at which bb changes | at least -1, at most 1 | -1.25 | ps | ss temp=0.0 | -1.25 | -1.25 | missed on the schematic |
| bb reads 0 with fbc late | at most 0 | 0 | | ss temp=0.0 | 0 | 0 | met on the schematic |
"""

ROWS = {
    "bbpd.offset_ps": [("detector_offset", "skew at which bb changes", "ss,ff")],
    "bbpd.bb_fbc_late": [("detector_fbc_late", "bb reads 0 with fbc late", "tt")],
}

LOG = """Circuit: bbpd testbench
No. of Data Rows : 2340
bb_fbc_late = 0
offset_ps = -1.25
power_mw = 0.4312
Total analysis time (seconds) = 2.5
"""


def make_run(tmp_path, log, console="row detector_offset, missed\n", values=VALUES, table=TABLE):
    folder = tmp_path / "ss_cold" / "bbpd"
    run = folder / "spec" / "bbpd" / "ss_temp_0.0"
    run.mkdir(parents=True)
    (run / "run.log").write_text(log)
    if values is not None:
        (folder / "spec" / "values.csv").write_text(values)
    if table is not None:
        (folder / "spec" / "table.md").write_text(table)
    (folder.parent / "bbpd.console").write_text(console)
    (folder.parent / "bbpd.json").write_text('{"commit": "f71c023", "exit": 1, "cpu_minutes": 4.1}\n')
    return folder


def lines_of(folder):
    return crossings.run_lines("ss_cold", "bbpd", "bbpd", folder, ROWS)


def test_figures_in_order():
    found = crossings.read_figures("x\nbb_fbc_late = 0\noffset_ps = -1.25\nTotal analysis time (seconds) = 2\n")
    assert found == [("bb_fbc_late", 0.0), ("offset_ps", -1.25)]
    with pytest.raises(crossings.CrossingError):
        crossings.read_figures("offset_ps = -1.2.5\n")


def test_values_and_statuses(tmp_path):
    (tmp_path / "values.csv").write_text(VALUES)
    (tmp_path / "table.md").write_text(TABLE)
    values = crossings.read_values(tmp_path / "values.csv")
    assert values == {("detector_offset", "ss temp=0.0"): -1.25, ("detector_fbc_late", "ss temp=0.0"): 0.0}
    statuses = crossings.read_statuses(tmp_path / "table.md")
    assert statuses["skew at which bb changes"] == ("at least -1, at most 1", "missed on the schematic")
    assert statuses["bb reads 0 with fbc late"] == ("at most 0", "met on the schematic")


def test_missing_or_garbled_files_fail(tmp_path):
    with pytest.raises(crossings.CrossingError):
        crossings.read_values(tmp_path / "values.csv")
    with pytest.raises(crossings.CrossingError):
        crossings.read_statuses(tmp_path / "table.md")
    (tmp_path / "values.csv").write_text(VALUES.replace("-1.25", "minus"))
    with pytest.raises(crossings.CrossingError):
        crossings.read_values(tmp_path / "values.csv")
    (tmp_path / "values.csv").write_text("name,number\noffset,1\n")
    with pytest.raises(crossings.CrossingError):
        crossings.read_values(tmp_path / "values.csv")
    (tmp_path / "table.md").write_text(TABLE.replace("| Status |", "|"))
    with pytest.raises(crossings.CrossingError):
        crossings.read_statuses(tmp_path / "table.md")
    (tmp_path / "table.md").write_text(TABLE.replace(" met on the schematic |", ""))
    with pytest.raises(crossings.CrossingError):
        crossings.read_statuses(tmp_path / "table.md")


def test_rows_follow_includes(tmp_path):
    (tmp_path / "limits.toml").write_text('[[spec]]\nname = "a"\nfigure = "bbpd.offset_ps"\nabout = "first"\n')
    (tmp_path / "main.toml").write_text('include = "limits.toml"\n[[spec]]\nname = "b"\nfigure = "bbpd.offset_ps"\n'
                                        'corners = ["ss", "ff"]\n')
    rows = crossings.read_rows(tmp_path / "main.toml", root=tmp_path)
    assert sorted(rows["bbpd.offset_ps"]) == [("a", "first", "every"), ("b", "b", "ss,ff")]
    with pytest.raises(crossings.CrossingError):
        crossings.read_rows(tmp_path / "absent.toml", root=tmp_path)


def test_run_with_rows(tmp_path):
    lines = lines_of(make_run(tmp_path, LOG))
    by_figure = {line["figure"]: line for line in lines}
    assert [line["figure"] for line in lines] == ["bb_fbc_late", "offset_ps", "power_mw"]
    assert by_figure["offset_ps"]["value"] == "-1.25"
    assert by_figure["offset_ps"]["row"] == "detector_offset"
    assert by_figure["offset_ps"]["limit"] == "at least -1, at most 1"
    assert by_figure["offset_ps"]["status"] == "missed on the schematic"
    assert by_figure["bb_fbc_late"]["status"] == "met on the schematic"
    assert by_figure["power_mw"]["row"] == "none" and by_figure["power_mw"]["status"] == "no row"
    assert all(line["commit"] == "f71c023" for line in lines)


def test_crashed_and_timed_out_runs(tmp_path):
    crashed = lines_of(make_run(tmp_path / "a", "Circuit: bbpd testbench\nerror: the run stopped early\n"))
    assert len(crashed) == 1
    assert crashed[0]["value"] == "crashed"
    assert crashed[0]["status"] == "crashed: error: the run stopped early"

    timed = lines_of(make_run(tmp_path / "b", "Circuit: bbpd testbench\n", console="bbpd ss: timed out after 15 minutes\n"))
    assert timed[0]["value"] == "timed out" and timed[0]["status"].startswith("timed out")

    no_table = lines_of(make_run(tmp_path / "c", LOG, values=None))
    assert no_table[0]["value"] == "crashed" and "values.csv" in no_table[0]["status"]

    never = crossings.run_lines("ss_cold", "bbpd", "bbpd", tmp_path / "d" / "ss_cold" / "bbpd", ROWS)
    assert never[0]["value"] == "not run" and never[0]["status"] == "not run"

    folder = make_run(tmp_path / "e", LOG)
    (folder.parent / "bbpd.json").unlink()
    assert lines_of(folder)[0]["value"] == "interrupted"

    (folder.parent / "bbpd.json").write_text("{}\n")
    with pytest.raises(crossings.CrossingError):
        lines_of(folder)


def test_figures_of_a_failed_run_are_marked(tmp_path):
    lines = lines_of(make_run(tmp_path, LOG + "error: a measure failed\n"))
    assert all("run failed: error: a measure failed" in line["status"] for line in lines)
    assert not any(line["status"] in ("met on the schematic", "no row") for line in lines)
