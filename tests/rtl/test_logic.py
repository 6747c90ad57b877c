import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("logic", Path(__file__).parents[2] / "scripts" / "logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)


def test_count_read_from_a_finished_run():
    log = "unknown or wrong after reset: en\nreset_unknowns = 3\n0 passed, 1 failed\n$finish called\n"
    assert logic.reset_unknowns(log) == 3
    assert logic.reset_unknowns("reset_unknowns = 0\n1 passed, 0 failed\n") == 0


@pytest.mark.parametrize("log", [
    "",
    "reset_unknowns = 0\n",
    "1 passed, 0 failed\n",
    "reset_unknowns = 0\nreset_unknowns = 0\n1 passed, 0 failed\n",
    "reset_unknowns = x\n1 passed, 0 failed\n",
    "reset_unknowns = -1\n1 passed, 0 failed\n",
    "reset_unknowns = 0 \n1 passed, 0 failed\n",
])
def test_missing_or_garbled_log_fails(log):
    with pytest.raises(logic.LogicError):
        logic.reset_unknowns(log)


def test_reset_test_runs_clean(tmp_path):
    assert logic.reset_unknowns(logic.run(tmp_path)) == 0


def test_a_missing_reset_is_counted(tmp_path):
    source = (Path(logic.ROOT) / "rtl" / "gista_sequencer.sv").read_text()
    broken = source.replace("      en           <= 1'b0;\n      rstdiv       <= 1'b1;\n", "", 1)
    assert broken != source
    copy = tmp_path / "gista_sequencer.sv"
    copy.write_text(broken)
    sources = [copy if path.name == copy.name else path for path in logic.SOURCES]
    original = logic.SOURCES
    logic.SOURCES = sources
    try:
        assert logic.reset_unknowns(logic.run(tmp_path / "run")) >= 2
    finally:
        logic.SOURCES = original
