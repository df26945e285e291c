import os
import sys

import bench_times

CASES = os.path.join(os.path.dirname(__file__), "cases", "bench_times")


def test_sums_each_run(tmp_path):
    run = tmp_path / "loop" / "tt"
    run.mkdir(parents=True)
    run.joinpath("run.log").write_text(open(os.path.join(CASES, "loop", "tt", "run.log")).read())
    assert bench_times.bench_times(tmp_path) == {os.path.join("loop", "tt"): 17.0}


def test_run_without_time_fails(monkeypatch):
    monkeypatch.setattr(sys, "argv", ["bench_times", CASES])
    assert bench_times.main() == 1


def test_missing_folder_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sys, "argv", ["bench_times", str(tmp_path / "absent")])
    assert bench_times.main() == 1


def test_folder_without_runs_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sys, "argv", ["bench_times", str(tmp_path)])
    assert bench_times.main() == 1
