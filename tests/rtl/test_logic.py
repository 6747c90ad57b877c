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


CASE_LOG = "pass: a\nFAIL: b\npass: c\nchecks = 3\nfailures = 1\n- Verilog $finish\n"


def test_case_counts_read_from_a_finished_case():
    assert logic.case_result(CASE_LOG) == (3, 1)
    assert logic.case_result("pass: a\nchecks = 1\nfailures = 0\n") == (1, 0)


@pytest.mark.parametrize("log", [
    "",
    "pass: a\nchecks = 1\n",
    "pass: a\nfailures = 0\n",
    "pass: a\nchecks = 1\nchecks = 1\nfailures = 0\n",
    "pass: a\nchecks = one\nfailures = 0\n",
    "checks = 0\nfailures = 0\n",
    "pass: a\nchecks = 2\nfailures = 0\n",
    "pass: a\nFAIL: b\nchecks = 2\nfailures = 0\n",
    "pass: a\npass: b\nchecks = 2\nfailures = 1\n",
])
def test_a_missing_or_garbled_case_log_fails(log):
    with pytest.raises(logic.LogicError):
        logic.case_result(log)


def test_landing_read_from_a_case():
    log = "landing_edge = 449\nlanding_phase_ps = 641.1210\nlanding_period_ps = 199.9364\nchecks = 1\n"
    assert logic.landing(log) == (449, 641.121, 199.9364)


@pytest.mark.parametrize("log", [
    "landing_edge = 449\nlanding_phase_ps = 641.1\n",
    "landing_edge = 449\nlanding_phase_ps = x\nlanding_period_ps = 200\n",
    "landing_edge = 449.5\nlanding_phase_ps = 641.1\nlanding_period_ps = 200\n",
    "landing_edge = 449\nlanding_phase_ps = 641.1\nlanding_period_ps = 0\n",
    "landing_edge = 449\nlanding_edge = 450\nlanding_phase_ps = 641.1\nlanding_period_ps = 200\n",
])
def test_a_garbled_landing_fails(log):
    with pytest.raises(logic.LogicError):
        logic.landing(log)


def test_reference_step_places_fbc_after_or_before_ref():
    landed = (449, 641.121, 200.0)
    early = logic.reference_step(landed, 1.5)
    late = logic.reference_step(landed, -10.0)
    assert early["ref_step_edge"] == late["ref_step_edge"] == 449
    assert early["ref_step"] == pytest.approx(-341.121e-12, abs=1e-16)
    assert late["ref_step"] == pytest.approx(-2641.121e-12, abs=1e-16)
    assert logic.reference_step((12, -120.0, 200.0), 1.5)["ref_step"] == pytest.approx(420e-12, abs=1e-16)


def fake_binary(path, text, code=0):
    path.write_text(f"#!/bin/sh\necho \"arguments: $*\"\ncat <<'END'\n{text}END\nexit {code}\n")
    path.chmod(0o755)
    return path


def test_a_case_that_cannot_run_counts_one_failure(tmp_path, monkeypatch):
    good = "pass: a\nFAIL: b\nchecks = 2\nfailures = 1\n"
    monkeypatch.setattr(logic, "CASES", [logic.Case("first", "lock"), logic.Case("second", "lock")])
    binary = fake_binary(tmp_path / "good", good)
    assert logic.run_cases(binary, tmp_path / "runs") == {"first": 1, "second": 1}
    assert (tmp_path / "runs" / "case_first" / "params.txt").exists()

    crashed = fake_binary(tmp_path / "crashed", "pass: a\n%Error: assertion\n", code=1)
    assert logic.run_cases(crashed, tmp_path / "crashes") == {"first": 1, "second": 1}
    silent = fake_binary(tmp_path / "silent", "pass: a\npass: b\nchecks = 2\nfailures = 0\n%Fatal: model\n")
    assert logic.run_cases(silent, tmp_path / "silent_runs") == {"first": 1, "second": 1}
    clean = fake_binary(tmp_path / "clean", "pass: a\npass: b\nchecks = 2\nfailures = 0\n")
    assert logic.run_cases(clean, tmp_path / "clean_runs") == {"first": 0, "second": 0}


def test_a_stepped_case_without_its_landing_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(logic, "CASES", [logic.Case(logic.LANDING, "phase"),
                                         logic.Case("stepped", "start", phase_target=1.5)])
    binary = fake_binary(tmp_path / "unlanded", "pass: a\nchecks = 1\nfailures = 0\n")
    assert logic.run_cases(binary, tmp_path / "runs") == {logic.LANDING: 1, "stepped": 1}
    landed = "pass: a\nchecks = 1\nfailures = 0\nlanding_edge = 10\nlanding_phase_ps = 50\nlanding_period_ps = 200\n"
    binary = fake_binary(tmp_path / "landed", landed)
    assert logic.run_cases(binary, tmp_path / "landed_runs") == {logic.LANDING: 0, "stepped": 0}
    log = (tmp_path / "landed_runs" / "case_stepped" / "case.log").read_text()
    assert "+case=start " in log and "+ref_step=2.5e-10 " in log and "+ref_step_edge=10 " in log
