import os
import sys

import pytest

import bench_times
import measure

CASES = os.path.join(os.path.dirname(__file__), "cases")
GARBLED_RUNS = os.path.join(CASES, "bench_times")
RUNS = os.path.join(CASES, "bench_times_runs")
TABLES = os.path.join(CASES, "bench_times_tables")
LOOP = "loop/tt_fin_mhz_800.0"


def table(name):
    return os.path.join(TABLES, f"{name}.csv")


def run_main(monkeypatch, *arguments):
    monkeypatch.setattr(sys, "argv", ["bench_times", *arguments])
    return bench_times.main()


def test_sums_each_run(tmp_path):
    run = tmp_path / "loop" / "tt"
    run.mkdir(parents=True)
    run.joinpath("run.log").write_text(open(os.path.join(GARBLED_RUNS, "loop", "tt", "run.log")).read())
    assert bench_times.bench_times(tmp_path) == {"loop/tt": 17.0}


def test_allocation_is_cost_times_sections_times_cycles():
    allocation = bench_times.read_allocation(table("loop_over"))
    assert allocation == {"dline/tt": pytest.approx(150.0), LOOP: pytest.approx(240.0)}


def test_known_answer_marks_the_run_over_its_allocation():
    lines = bench_times.report(bench_times.bench_times(RUNS), bench_times.read_allocation(table("loop_over")))
    dline = next(line for line in lines if "dline/tt" in line)
    loop = next(line for line in lines if LOOP in line)
    total = lines[-1]
    assert dline.split()[1:] == ["120.5", "150.0"]
    assert loop.split()[1:] == ["300.0", "240.0", "over"]
    assert total.split()[2:] == ["420.5", "6000.0"]


def test_other_order_marks_the_other_run():
    lines = bench_times.report(bench_times.bench_times(RUNS), bench_times.read_allocation(table("dline_over")))
    dline = next(line for line in lines if "dline/tt" in line)
    loop = next(line for line in lines if LOOP in line)
    assert dline.split()[1:] == ["120.5", "60.0", "over"]
    assert loop.split()[1:] == ["300.0", "360.0"]


def test_main_prints_the_table(monkeypatch, capsys):
    assert run_main(monkeypatch, RUNS, table("loop_over")) == 0
    output = capsys.readouterr().out
    assert "300.0" in output and "over" in output and "420.5" in output


def test_committed_table_loads():
    allocation = bench_times.read_allocation()
    assert sum(allocation.values()) <= bench_times.TOTAL_LIMIT_S
    for corner in ("tt", "ss_hot", "ff_cold"):
        runs = [f"dline/{corner}/band_{band}" for band in range(5)]
        runs += [f"dline/{corner}/clamp_{code}" for code in range(4, 8)] + [f"dline/{corner}/start_0"]
        assert all(run in allocation for run in runs)


def test_run_over_the_limit_of_one_run_is_marked():
    lines = bench_times.report({"dline/tt": 650.0, LOOP: 100.0}, {"dline/tt": 700.0, LOOP: 50.0})
    dline = next(line for line in lines if "dline/tt" in line)
    loop = next(line for line in lines if LOOP in line)
    assert dline.split()[1:] == ["650.0", "700.0", "over", "600", "s"]
    assert loop.split()[1:] == ["100.0", "50.0", "over"]


def test_sum_over_the_limit_of_all_runs_is_marked():
    times = {f"bench{k}/tt": 560.0 for k in range(11)}
    lines = bench_times.report(times, dict(times))
    assert lines[-1].split()[2:] == ["6160.0", "6000.0", "over"]
    assert not any("over" in line for line in lines[:-1])


def test_allocation_over_the_limit_of_one_run_loads():
    allocation = bench_times.read_allocation(table("run_over_limit"))
    assert allocation["dline/tt"] == pytest.approx(1500.0)


@pytest.mark.parametrize("name", [
    "empty", "header_only", "wrong_columns", "short_row", "not_a_number", "negative", "twice",
    "total_over_limit",
])
def test_garbled_or_over_limit_table_fails(name, monkeypatch):
    with pytest.raises(measure.MeasureError):
        bench_times.read_allocation(table(name))
    assert run_main(monkeypatch, RUNS, table(name)) == 1


def test_missing_table_fails(monkeypatch, tmp_path):
    assert run_main(monkeypatch, RUNS, str(tmp_path / "absent.csv")) == 1


def test_run_without_allocation_fails(monkeypatch):
    assert run_main(monkeypatch, RUNS, table("without_loop")) == 1


def test_allocation_without_run_fails(monkeypatch):
    assert run_main(monkeypatch, RUNS, table("extra_row")) == 1


def test_run_without_time_fails(monkeypatch):
    assert run_main(monkeypatch, GARBLED_RUNS, table("loop_over")) == 1


def test_run_with_garbled_time_fails(monkeypatch):
    assert run_main(monkeypatch, os.path.join(CASES, "bench_times_garbled"), table("loop_over")) == 1


def test_missing_folder_fails(tmp_path, monkeypatch):
    assert run_main(monkeypatch, str(tmp_path / "absent"), table("loop_over")) == 1


def test_folder_without_runs_fails(tmp_path, monkeypatch):
    assert run_main(monkeypatch, str(tmp_path), table("loop_over")) == 1


def test_allocation_rows_give_every_run_one_share_within_the_limit(monkeypatch):
    rows = bench_times.allocation_rows({"dline/tt": 6000.0, "loop/tt": 2000.0}, "a run")
    assert rows[0] == bench_times.COLUMNS
    assert [row[0] for row in rows[1:]] == ["dline/tt", "loop/tt"]
    assert [row[2] for row in rows[1:]] == ["0.75", "0.75"]
    assert [row[3] for row in rows[1:]] == ["6000.0", "2000.0"]
    assert "--allocate" in rows[1][4]
    # a whole run within the limit keeps its measured time
    assert bench_times.allocation_rows({"loop/tt": 300.0}, "a run")[1][2] == "1"
    with pytest.raises(measure.MeasureError):
        bench_times.allocation_rows({}, "a run")


def test_main_writes_an_allocation_that_loads(monkeypatch, tmp_path):
    path = tmp_path / "allocation.csv"
    assert run_main(monkeypatch, "--allocate", RUNS, "a run", str(path)) == 0
    assert bench_times.read_allocation(str(path)) == {"dline/tt": pytest.approx(120.5),
                                                      LOOP: pytest.approx(300.0)}
    assert run_main(monkeypatch, "--allocate", str(tmp_path / "none"), "a run", str(path)) == 1
