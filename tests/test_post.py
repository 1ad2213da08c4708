import time

import numpy as np
import pytest

from pamvcocolumn import measure, post


def write_start(folder, seconds_ago=2.0):
    (folder / "start_time").write_text(f"{time.time() - seconds_ago:.3f}\n")


def test_missing_record_or_start_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "start_time").unlink(missing_ok=True)
    assert post.main(["runtime"]) == 1
    (tmp_path / "start_time").write_text("garbled\n")
    assert post.main(["runtime"]) == 1


def test_unknown_bench_is_a_usage_error():
    assert post.main(["nokit"]) == 2
    assert post.main([]) == 2


