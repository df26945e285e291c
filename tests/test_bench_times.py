import os
import sys

import bench_times

CASES = os.path.join(os.path.dirname(__file__), "cases", "bench_times")


def test_sums_each_run():
    assert bench_times.bench_times(CASES) == {os.path.join("loop", "tt"): 12.5}


def test_missing_folder_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sys, "argv", ["bench_times", str(tmp_path / "absent")])
    assert bench_times.main() == 1


def test_folder_without_runs_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sys, "argv", ["bench_times", str(tmp_path)])
    assert bench_times.main() == 1
