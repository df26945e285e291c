import importlib.util
import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, os.path.join(ROOT, path))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


logic_run = load("logic_run", "tb/logic/run.py")
reset_run = load("reset_run", "tb/reset/run.py")

CASE_FITS = os.path.join(ROOT, "tests", "cases", "logic_fits")


def result(corner, case, passed):
    return {"corner": corner, "case": case, "passed": passed, "detail": ""}


def test_summary_counts_failed_cases():
    report = {"complete": True, "results": [
        result("tt", "lock_800", True), result("tt", "below_every_band", True), result("tt", "lane_codes", False),
        result("ss_hot", "lock_800", False), result("ss_hot", "below_every_band", True)]}
    assert logic_run.summary(report, ["tt", "ss_hot"]) == {"failures": 2, "cases": 5, "below_band_fail": 1}


def test_below_band_needs_every_corner():
    for first, second in ((True, False), (False, True)):
        report = {"complete": True, "results": [
            result("tt", "below_every_band", first), result("ff_cold", "below_every_band", second)]}
        assert logic_run.summary(report, ["tt", "ff_cold"])["below_band_fail"] == 0


def test_summary_refuses_an_unfinished_or_garbled_report():
    with pytest.raises(logic_run.BenchError):
        logic_run.summary({"complete": False, "results": [result("tt", "lock_800", True)]}, ["tt"])
    with pytest.raises(logic_run.BenchError):
        logic_run.summary({"complete": True, "results": []}, ["tt"])
    with pytest.raises(logic_run.BenchError):
        logic_run.summary({"complete": True, "results": [{"corner": "tt"}]}, ["tt"])
    with pytest.raises(logic_run.BenchError):
        logic_run.summary({"complete": True, "results": [result("tt", "lock_800", True)]}, ["tt", "ss_hot"])
    with pytest.raises(logic_run.BenchError):
        logic_run.summary({"complete": True, "results": [result("tt", "fit", False)]}, ["tt"])


def test_reset_log_is_read():
    log = "checks = 8\nunknown_outputs = 3\npreset_missing = 0\nreset_tb.sv:105: $finish called at 840000 (1ps)\n"
    assert reset_run.parse(log) == {"checks": 8, "unknown_outputs": 3, "preset_missing": 0}


def test_reset_log_must_be_whole():
    with pytest.raises(reset_run.BenchError):
        reset_run.parse("checks = 8\nunknown_outputs = 0\n$finish called\n")
    with pytest.raises(reset_run.BenchError):
        reset_run.parse("checks = 8\nunknown_outputs = 0\npreset_missing = 0\n")
    with pytest.raises(reset_run.BenchError):
        reset_run.parse("checks = 8\nunknown_outputs = 0\nunknown_outputs = 0\npreset_missing = 0\n$finish called\n")


def copy_rtl(tmp_path):
    folder = tmp_path / "rtl"
    shutil.copytree(os.path.join(ROOT, "rtl"), folder)
    return folder


def test_reset_bench_passes_the_logic(tmp_path):
    assert reset_run.run(os.path.join(ROOT, "rtl"), str(tmp_path)) == {
        "checks": 8, "unknown_outputs": 0, "preset_missing": 0}


def test_reset_bench_finds_a_flop_without_reset(tmp_path):
    folder = copy_rtl(tmp_path)
    path = folder / "dll_stepper.sv"
    text = path.read_text()
    path.write_text(text.replace("      w    <= '0;\n", "", 1))
    figures = reset_run.run(str(folder), str(tmp_path))
    assert figures["unknown_outputs"] > 0


def test_reset_bench_finds_preset_low_in_reset(tmp_path):
    folder = copy_rtl(tmp_path)
    path = folder / "dll_sequencer.sv"
    path.write_text(path.read_text().replace("preset           <= 1'b1;", "preset           <= 1'b0;", 1))
    assert reset_run.run(str(folder), str(tmp_path))["preset_missing"] > 0


def run_logic(tmp_path, rtl):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    completed = subprocess.run(
        [sys.executable, os.path.join(ROOT, "tb", "logic", "run.py"), "--corners", "tt",
         "--fit-folder", CASE_FITS, "--rtl", str(rtl)],
        capture_output=True, text=True, env=environment, timeout=600)
    assert completed.returncode == 0, completed.stderr[-2000:]
    return dict(line.split(" = ") for line in completed.stdout.splitlines() if " = " in line)


def test_logic_bench_passes_on_overlapping_bands(tmp_path):
    figures = run_logic(tmp_path, os.path.join(ROOT, "rtl"))
    assert figures["failures"] == "0", "the logic bench fails cases on overlapping bands"
    assert int(figures["cases"]) >= 10
    assert figures["below_band_fail"] == "1"


def test_logic_bench_catches_two_bits_in_one_step(tmp_path):
    folder = copy_rtl(tmp_path)
    subprocess.run(["patch", "-s", "-p1", "-d", str(tmp_path), "-i",
                    os.path.join(ROOT, "tests", "faults", "logic_two_bits.patch")], check=True)
    figures = run_logic(tmp_path, folder)
    assert int(figures["failures"]) > 0


def test_logic_bench_fails_without_a_fit(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    completed = subprocess.run(
        [sys.executable, os.path.join(ROOT, "tb", "logic", "run.py"), "--corners", "tt",
         "--fit-folder", str(tmp_path / "none")], capture_output=True, text=True, env=environment, timeout=600)
    assert completed.returncode != 0
    assert "failures =" not in completed.stdout


# Slips the bench must catch, each applied to a copy of the RTL. A slip that the bench is
# known to miss is listed here with the reason, and its test is an expected failure.
SLIPS = ("band_write_restarts", "loss_count_kept", "loss_after_one_cycle")
MISSED_SLIPS = {}


@pytest.mark.parametrize("slip", SLIPS)
def test_logic_bench_catches_the_slip(tmp_path, slip):
    folder = copy_rtl(tmp_path)
    subprocess.run(["patch", "-s", "-p1", "-d", str(tmp_path), "-i",
                    os.path.join(ROOT, "tests", "slips", f"{slip}.patch")], check=True)
    figures = run_logic(tmp_path, folder)
    caught = int(figures["failures"]) > 0
    print(f"slip {slip}: {'caught' if caught else 'missed'}, failures = {figures['failures']}")
    if not caught and slip in MISSED_SLIPS:
        pytest.xfail(MISSED_SLIPS[slip])
    assert caught, f"the logic bench misses the slip {slip}"


def test_every_slip_says_it_is_a_deliberate_bug():
    folder = os.path.join(ROOT, "tests", "slips")
    names = sorted(name.removesuffix(".patch") for name in os.listdir(folder))
    assert names == sorted(SLIPS)
    for name in names:
        with open(os.path.join(folder, f"{name}.patch")) as handle:
            assert handle.readline().startswith("Deliberate test bug")
