import time

import numpy as np
import pytest

from pamvcocolumn import measure, post


def write_start(folder, seconds_ago=2.0):
    (folder / "start_time").write_text(f"{time.time() - seconds_ago:.3f}\n")


def test_missing_record_or_start_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_start(tmp_path)
    assert post.main(["trim_step"]) == 1
    (tmp_path / "start_time").unlink()
    assert post.main(["runtime"]) == 1
    (tmp_path / "start_time").write_text("garbled\n")
    assert post.main(["runtime"]) == 1


def test_unknown_bench_is_a_usage_error():
    assert post.main(["nokit"]) == 2
    assert post.main([]) == 2


def run_trim_step(folder, rows, monkeypatch, capsys):
    (folder / "trim_gains.txt").write_text("".join(f"{code} {gain}\n" for code, gain in rows))
    write_start(folder)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    status = post.main(["trim_step"])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    return status, printed


def test_trim_step_takes_only_neighbouring_codes(tmp_path, monkeypatch, capsys):
    # 3 to 7 is no carry pair, so its large change does not count
    rows = [(0, 1.60), (1, 1.614), (3, 1.64), (7, 1.70), (8, 1.7153)]
    status, printed = run_trim_step(tmp_path, rows, monkeypatch, capsys)
    assert status == 0
    assert float(printed["step_pct"]) == pytest.approx(0.9, rel=1e-3)


def test_trim_step_sees_the_worst_pair_in_either_order(tmp_path, monkeypatch, capsys):
    rows = [(31, 1.99), (32, 2.011), (0, 1.60), (1, 1.6176)]
    status, printed = run_trim_step(tmp_path, rows, monkeypatch, capsys)
    assert status == 0
    assert float(printed["step_pct"]) == pytest.approx(1.1, rel=1e-3)


def test_trim_step_refuses_garbled_records(tmp_path, monkeypatch, capsys):
    assert run_trim_step(tmp_path, [(0, 1.6), (2, 1.63)], monkeypatch, capsys)[0] == 1
    assert run_trim_step(tmp_path, [(0, 1.6), (0, 1.61), (1, 1.62)], monkeypatch, capsys)[0] == 1
    assert run_trim_step(tmp_path, [(0.5, 1.6), (1.5, 1.62)], monkeypatch, capsys)[0] == 1
