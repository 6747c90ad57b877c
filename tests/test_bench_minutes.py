import importlib.util
import os
from pathlib import Path

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "bench_minutes.py"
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


def test_deck_and_command_runs(tmp_path, capsys):
    make_run(tmp_path, "window", "ss", "run.sp", "run.log",
             "Total analysis time (seconds) = 30\nTotal analysis time (seconds) = 240\n", 300)
    make_run(tmp_path, "loop", "tt", "header.spice", "command.log",
             "ngspice cpu seconds: 60.0\nngspice cpu seconds: 1200.0\n", 1260)
    make_run(tmp_path, "logic", "tt", "header.spice", "command.log",
             "reset_unknowns = 0\nsimulator cpu seconds: 6.0\n", 10)
    found = {bench: (wall, cpu) for bench, _, wall, cpu in bench_minutes.runs(tmp_path)}
    assert found["window"] == (300, 270.0)
    assert found["loop"] == (1260, 1200.0)
    assert found["logic"] == (10, 6.0)
    assert bench_minutes.main_for(tmp_path) == 0
    out = capsys.readouterr().out
    assert "window" in out and "4.5" in out and "20.0" in out


def test_run_without_cpu_fails(tmp_path, capsys):
    make_run(tmp_path, "bbpd", "tt", "run.sp", "run.log", "bb_fbc_late = 0\n", 60)
    assert bench_minutes.main_for(tmp_path) == 1
    assert "bbpd/tt" in capsys.readouterr().out


def test_empty_folder_fails(tmp_path):
    assert bench_minutes.main_for(tmp_path / "missing") == 1
