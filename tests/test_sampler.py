import os
import subprocess
import sys

import numpy as np
import pytest

import measure
import sampler
from sampler_waves import PERIOD, STEPS, VDD, walk_wave

BENCHES = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches")


def test_instants_come_within_half_a_step_of_the_sampler_s_own():
    rises, falls, readings = sampler.decisions(walk_wave(300e-12, 360e-12), VDD, PERIOD)
    rise, fall = sampler.instants(rises, falls, readings, PERIOD)
    assert rise == pytest.approx(300e-12, abs=PERIOD / STEPS / 2 + 1e-12)
    assert fall == pytest.approx(360e-12, abs=PERIOD / STEPS / 2 + 1e-12)


def test_instants_keep_the_rising_and_falling_edge_apart():
    rises, falls, readings = sampler.decisions(walk_wave(420e-12, 260e-12), VDD, PERIOD)
    rise, fall = sampler.instants(rises, falls, readings, PERIOD)
    assert rise == pytest.approx(420e-12, abs=11e-12)
    assert fall == pytest.approx(260e-12, abs=11e-12)


def test_instant_past_half_a_period_reads_no_lock():
    wave = walk_wave(700e-12, 720e-12)
    rises, falls, readings = sampler.decisions(wave, VDD, PERIOD)
    rise, _ = sampler.instants(rises, falls, readings, PERIOD)
    assert rise == pytest.approx(700e-12, abs=11e-12)
    assert sampler.reading_at(rises, readings, PERIOD / 2) == 1
    assert sampler.reading_at(rises, readings, 0.0) == 0


def test_instant_inside_the_window_reads_lock_and_harmonic():
    rises, falls, readings = sampler.decisions(walk_wave(300e-12, 320e-12), VDD, PERIOD)
    assert sampler.reading_at(rises, readings, PERIOD / 2) == 0
    assert sampler.reading_at(rises, readings, 0.0) == 1


def test_instants_scale_with_the_period():
    period = 2.5e-9
    rises, falls, readings = sampler.decisions(walk_wave(300e-12, 340e-12, period=period), VDD, period)
    rise, fall = sampler.instants(rises, falls, readings, period)
    assert rise == pytest.approx(300e-12, abs=period / STEPS / 2 + 1e-12)
    assert fall == pytest.approx(340e-12, abs=period / STEPS / 2 + 1e-12)


def test_margins_take_the_nearer_edge_on_each_side():
    assert sampler.margins(300e-12, 340e-12, PERIOD) == pytest.approx((325e-12, 285e-12))
    assert sampler.margins(340e-12, 300e-12, PERIOD) == pytest.approx((285e-12, 325e-12))
    assert sampler.margins(200e-12, 180e-12, PERIOD) == pytest.approx((180e-12, 200e-12))
    assert sampler.margins(180e-12, 200e-12, PERIOD) == pytest.approx((200e-12, 180e-12))
    lock, double = sampler.margins(700e-12, 720e-12, PERIOD)
    assert lock == pytest.approx(-75e-12)
    assert double == pytest.approx(-95e-12)


def test_flip_ignores_the_wrap_of_the_window():
    offsets = np.array([600, 620, 640, -360, -340, -320]) * 1e-12
    readings = np.array([1, 1, 1, 0, 0, 0])
    with pytest.raises(measure.MeasureError):
        sampler.flip(offsets, readings, 1, 0, PERIOD)


def test_flip_refuses_changes_far_apart():
    offsets = np.arange(0, 20) * 20e-12
    readings = np.array([1] * 5 + [0] * 5 + [1] * 5 + [0] * 5)
    with pytest.raises(measure.MeasureError):
        sampler.flip(offsets, readings, 1, 0, PERIOD)


def test_sampler_that_never_changes_fails():
    wave = walk_wave(300e-12, 360e-12)
    wave["v(s_harm)"] = np.full(wave["time"].size, VDD)
    rises, falls, readings = sampler.decisions(wave, VDD, PERIOD)
    with pytest.raises(measure.MeasureError):
        sampler.instants(rises, falls, readings, PERIOD)


def test_still_tap_fails():
    wave = walk_wave(300e-12, 360e-12)
    wave["tap2"] = np.full(wave["time"].size, -0.5)
    with pytest.raises(measure.MeasureError):
        sampler.decisions(wave, VDD, PERIOD)


def test_missing_column_fails():
    wave = walk_wave(300e-12, 360e-12)
    del wave["v(c0d)"]
    with pytest.raises(KeyError):
        sampler.decisions(wave, VDD, PERIOD)


def run_post(folder, fin_mhz="800"):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD))
    if fin_mhz is not None:
        environment["SIGNOFF_FIN_MHZ"] = fin_mhz
    return subprocess.run([sys.executable, os.path.join(BENCHES, "sampler.py")], env=environment,
                          capture_output=True, text=True)


def write_run(folder, wave):
    wave = dict(wave)
    wave["v(c0)"] = VDD * (wave["tap0"] > 0)
    names = list(wave)
    columns = np.column_stack([wave[name] for name in names])
    np.savetxt(folder / "sampler", columns, header=" ".join(names), comments="")
    (folder / "run.log").write_text("Total analysis time (seconds) = 3.5\n")


def test_post_prints_the_margins(tmp_path):
    write_run(tmp_path, walk_wave(300e-12, 340e-12))
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["instant_rise_ps"]) == pytest.approx(300, abs=10.5)
    assert float(figures["margin_ps"]) == pytest.approx(285, abs=10.5)
    assert figures["lock_reads_lock"] == "1"
    assert float(figures["clock_delay_ps"]) == pytest.approx(250, abs=2)


def test_post_without_the_rate_fails(tmp_path):
    write_run(tmp_path, walk_wave(300e-12, 340e-12))
    assert run_post(tmp_path, fin_mhz=None).returncode != 0


def test_post_on_a_garbled_file_fails(tmp_path):
    (tmp_path / "sampler").write_text("time tap0 tap2\n0 1 x\n")
    (tmp_path / "run.log").write_text("Total analysis time (seconds) = 3.5\n")
    assert run_post(tmp_path).returncode != 0
