from pathlib import Path

import pytest

from pamvcocolumn import logic
from pamvcocolumn.logic import LogicError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def test_figures_of_good_and_failing_logs():
    assert logic.figures(CASES / "logic_bench_good.log", CASES / "logic_reset_good.log") == {
        "failures": 0, "checks": 557568, "unknowns": 0, "reset_checks": 31570}
    assert logic.figures(CASES / "logic_bench_failed.log", CASES / "logic_reset_unknown.log") == {
        "failures": 95, "checks": 557568, "unknowns": 2, "reset_checks": 31570}


@pytest.mark.parametrize("bench, reset", [
    ("logic_bench_truncated.log", "logic_reset_good.log"),
    ("logic_bench_garbled.log", "logic_reset_good.log"),
    ("logic_bench_hidden.log", "logic_reset_good.log"),
    ("logic_bench_good.log", "logic_reset_garbled.log"),
    ("logic_bench_good.log", "logic_missing.log"),
])
def test_unreadable_logs_fail(bench, reset):
    with pytest.raises(LogicError):
        logic.figures(CASES / bench, CASES / reset)


def test_log_without_checks_fails(tmp_path):
    (tmp_path / "bench.log").write_text("0 passed, 0 failed\n")
    with pytest.raises(LogicError, match="no checks"):
        logic.figures(tmp_path / "bench.log", CASES / "logic_reset_good.log")
    (tmp_path / "empty.log").write_text("")
    with pytest.raises(LogicError, match="no closing line"):
        logic.figures(tmp_path / "empty.log", CASES / "logic_reset_good.log")


def test_build_error_and_missing_source_fail(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    with pytest.raises(LogicError, match="iverilog exited"):
        logic.build("tb_broken", ["tests/cases/logic_broken.sv"], tmp_path)
    with pytest.raises(LogicError, match="missing"):
        logic.build("tb_broken", ["tests/cases/logic_missing.sv"], tmp_path)


def test_missing_tool_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    monkeypatch.setenv("PATH", str(tmp_path))
    assert logic.main([str(tmp_path / "run")]) == 1


def test_folder_is_needed(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert logic.main([]) == 2


def test_real_build_and_reset_test(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    bench = logic.build(*logic.BENCH, tmp_path)
    assert bench.stat().st_size > 0
    log = logic.run(logic.build(*logic.RESET, tmp_path), tmp_path / "reset.log")
    checks, unknowns = logic.closing_counts(log, logic.RESET_CLOSING)
    assert checks > 10000
    assert unknowns == 0
