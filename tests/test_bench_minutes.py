import importlib.util
import os
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "bench_minutes.py"
spec = importlib.util.spec_from_file_location("bench_minutes", SCRIPT)
bench_minutes = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench_minutes)


def make_run(folder, bench, run, start, end, text, seconds):
    path = folder / "spec" / bench / run
    path.mkdir(parents=True)
    (path / start).write_text("")
    (path / end).write_text(text)
    os.utime(path / start, (1000, 1000))
    os.utime(path / end, (1000 + seconds, 1000 + seconds))


def make_report(folder, seconds):
    (folder / ".signoff").write_text("")
    (folder / "report.json").write_text('{"verdict": "OPEN"}')
    os.utime(folder / ".signoff", (5000, 5000))
    os.utime(folder / "report.json", (5000 + seconds, 5000 + seconds))


def command_run(folder, bench, run, cpu_seconds):
    make_run(folder, bench, run, "header.spice", "command.log",
             f"figure = 1\nsimulator cpu seconds: {cpu_seconds / 2}\nsimulator cpu seconds: {cpu_seconds}\n",
             cpu_seconds)


def marked(out, name):
    line = next(line for line in out.splitlines() if line.split() and line.split()[0] == name)
    return line.rstrip().endswith("over") or "over  (" in line


def test_deck_and_command_runs(tmp_path, capsys):
    make_run(tmp_path, "window", "ss", "run.sp", "run.log",
             "Total analysis time (seconds) = 30\nTotal analysis time (seconds) = 240\n", 300)
    make_run(tmp_path, "loop", "tt", "header.spice", "command.log",
             "ngspice cpu seconds: 60.0\nngspice cpu seconds: 1200.0\n", 1260)
    make_run(tmp_path, "logic", "tt", "header.spice", "command.log",
             "reset_unknowns = 0\nsimulator cpu seconds: 6.0\n", 10)
    make_report(tmp_path, 1800)
    found = {bench: (wall, cpu) for bench, _, wall, cpu in bench_minutes.runs(tmp_path)}
    assert found["window"] == (300, 270.0)
    assert found["loop"] == (1260, 1200.0)
    assert found["logic"] == (10, 6.0)
    assert bench_minutes.main_for(tmp_path) == 0
    out = capsys.readouterr().out
    assert "window" in out and "4.5" in out and "20.0" in out
    assert "over" not in out


@pytest.mark.parametrize("over, under", [("dco", "fine"), ("fine", "dco")])
def test_budgets_and_totals(tmp_path, capsys, over, under):
    budgets = {"dco": 30, "fine": 30}
    command_run(tmp_path, over, "ss", 20 * 60)
    command_run(tmp_path, over, "ff_temp_110", 15 * 60)
    command_run(tmp_path, under, "tt", 29 * 60)
    make_report(tmp_path, 90 * 60)
    lines = {line["bench"]: line for line in bench_minutes.table(bench_minutes.runs(tmp_path), budgets)}
    assert lines[over]["cpu"] == pytest.approx(35.0)
    assert lines[over]["runs"] == 2 and lines[over]["over"]
    assert lines[under]["cpu"] == pytest.approx(29.0)
    assert not lines[under]["over"]
    assert bench_minutes.run_wall_minutes(tmp_path) == pytest.approx(90.0)

    assert bench_minutes.main_for(tmp_path, budgets=dict(bench_minutes.BUDGETS, **budgets)) == 0
    out = capsys.readouterr().out
    assert marked(out, over) and not marked(out, under)
    assert "64.0" in out
    assert marked(out, "signoff")


def test_total_over_budget(tmp_path, capsys):
    for index in range(5):
        command_run(tmp_path, "loop", f"run{index}", 100 * 60)
    make_report(tmp_path, 30 * 60)
    assert bench_minutes.main_for(tmp_path) == 0
    out = capsys.readouterr().out
    assert marked(out, "loop") and marked(out, "total")
    assert "500.0" in out and "480" in out
    assert not marked(out, "signoff")


def test_every_configured_bench_has_a_budget():
    with open(ROOT / "signoff" / "gista.toml", "rb") as handle:
        names = {bench["name"] for bench in tomllib.load(handle)["bench"]}
    assert names <= set(bench_minutes.BUDGETS)
    assert bench_minutes.unbudgeted() == []


def test_bench_without_budget_fails(tmp_path, capsys):
    command_run(tmp_path, "flow", "tt", 60)
    make_report(tmp_path, 60)
    assert bench_minutes.main_for(tmp_path) == 1
    assert "no budget for bench flow" in capsys.readouterr().out


def test_configured_bench_without_budget_fails(tmp_path, capsys):
    command_run(tmp_path, "dco", "tt", 60)
    make_report(tmp_path, 60)
    config = tmp_path / "config.toml"
    config.write_text('[[bench]]\nname = "dco"\n\n[[bench]]\nname = "flow"\n')
    assert bench_minutes.main_for(tmp_path, config=config) == 1
    assert "no budget: flow" in capsys.readouterr().out


def test_run_without_cpu_fails(tmp_path, capsys):
    make_run(tmp_path, "bbpd", "tt", "run.sp", "run.log", "bb_fbc_late = 0\n", 60)
    make_report(tmp_path, 60)
    assert bench_minutes.main_for(tmp_path) == 1
    assert "bbpd/tt" in capsys.readouterr().out


@pytest.mark.parametrize("end, text", [
    ("command.log", "simulator cpu seconds: 12.5.1\n"),
    ("command.log", "simulator cpu seconds: \n"),
    ("command.log", "ngspice cpu seconds: 1e3 s\n"),
    ("run.log", "Total analysis time (seconds) = 30\nTotal analysis time (seconds) = nan\n"),
    ("run.log", "Total analysis time (seconds) = -4\n"),
])
def test_garbled_cpu_line_fails(tmp_path, capsys, end, text):
    start = "run.sp" if end == "run.log" else "header.spice"
    make_run(tmp_path, "dco", "ss", start, end, text, 60)
    make_report(tmp_path, 60)
    with pytest.raises(bench_minutes.MinutesError):
        bench_minutes.runs(tmp_path)
    assert bench_minutes.main_for(tmp_path) == 1
    assert "dco/ss" in capsys.readouterr().out


def test_missing_report_fails(tmp_path, capsys):
    command_run(tmp_path, "dco", "tt", 60)
    assert bench_minutes.main_for(tmp_path) == 1
    out = capsys.readouterr().out
    assert "is missing, so the run's wall time is not known" in out and "dco" in out


def test_empty_folder_fails(tmp_path):
    assert bench_minutes.main_for(tmp_path / "missing") == 1
