import io
import os
import subprocess
import sys
from contextlib import redirect_stdout

import numpy as np
import pytest

import lanes
import measure

BENCHES = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches")
PERIOD = 1.25e-9
VDD = 1.8
START = 4 * PERIOD
STOP = 9 * PERIOD


def square(duty, delay=0.3e-9, points=4000, stop=STOP):
    """A lane at the rail levels with 20 ps edges, rising at delay plus whole periods."""
    time = np.linspace(0, stop, points)
    phase = np.mod(time - delay, PERIOD) / PERIOD
    edge = 20e-12 / PERIOD
    high = duty / 100
    rising = np.clip(phase / edge, 0, 1)
    falling = np.clip((phase - high) / edge, 0, 1)
    return time, VDD * (rising - falling)


def waves(duties, delays=None):
    data = {}
    for lane, duty in enumerate(duties):
        time, wave = square(duty, delay=(delays or [0.3e-9] * 4)[lane])
        data["time"] = time
        data[f"v(lane{lane})"] = wave
    data["v(period_probe)"] = np.full(time.size, PERIOD)
    data["v(read_probe)"] = np.full(time.size, START)
    return data


def rows(data):
    output = io.StringIO()
    with redirect_stdout(output):
        lanes.lane_rows(data, VDD)
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in output.getvalue().splitlines()}


def test_square_wave_reads_its_duty_and_toggles():
    time, wave = square(30.0)
    rises = measure.crossings(time, wave, VDD / 2, "rise")
    assert lanes.lane_toggles(rises, PERIOD, START, STOP) == 1
    assert lanes.lane_duty_pct(time, wave, VDD, START, STOP) == pytest.approx(30.0, abs=0.2)


def test_inverted_lane_reads_the_complement():
    time, wave = square(30.0)
    assert lanes.lane_duty_pct(time, VDD - wave, VDD, START, STOP) == pytest.approx(70.0, abs=0.2)


def test_lane_stuck_low_or_high_does_not_toggle():
    time = np.linspace(0, STOP, 4000)
    for level, duty in ((0.4, 0.0), (1.66, 100.0)):
        wave = np.full(time.size, level)
        rises = measure.crossings(time, wave, VDD / 2, "rise")
        assert lanes.lane_toggles(rises, PERIOD, START, STOP) == 0
        assert lanes.lane_duty_pct(time, wave, VDD, START, STOP) == duty


def test_lane_that_skips_a_cycle_does_not_toggle():
    time, wave = square(50.0)
    wave[(time > 6 * PERIOD) & (time < 7 * PERIOD)] = 0.0
    rises = measure.crossings(time, wave, VDD / 2, "rise")
    assert lanes.lane_toggles(rises, PERIOD, START, STOP) == 0


def test_lane_at_twice_the_rate_does_not_toggle_once_a_cycle():
    time = np.linspace(0, STOP, 8000)
    phase = np.mod(time, PERIOD / 2) / (PERIOD / 2)
    wave = np.where(phase < 0.5, VDD, 0.0)
    rises = measure.crossings(time, wave, VDD / 2, "rise")
    assert lanes.lane_toggles(rises, PERIOD, START, STOP) == 0


def test_worst_duty_is_the_furthest_from_half_in_either_order():
    first = rows(waves([50.0, 46.0, 55.0, 50.0]))
    second = rows(waves([55.0, 50.0, 50.0, 46.0]))
    assert first["duty_error_max_pct"] == pytest.approx(5.0, abs=0.2)
    assert second["duty_error_max_pct"] == pytest.approx(5.0, abs=0.2)
    assert first["lane2_duty_pct"] == pytest.approx(55.0, abs=0.2)
    assert second["lane3_duty_pct"] == pytest.approx(46.0, abs=0.2)
    assert first["toggles_all"] == 1


def test_one_stopped_lane_clears_the_flag_and_reads_half_off():
    data = waves([50.0, 50.0, 50.0, 50.0])
    data["v(lane3)"] = np.full(data["time"].size, 0.4)
    figures = rows(data)
    assert figures["toggles_all"] == 0
    assert figures["lane3_toggles"] == 0
    assert figures["duty_error_max_pct"] == pytest.approx(50.0)


def test_read_window_shorter_than_a_period_fails():
    data = waves([50.0] * 4)
    data["v(read_probe)"] = np.full(data["time"].size, STOP - PERIOD / 2)
    with pytest.raises(measure.MeasureError):
        lanes.lane_rows(data, VDD)


def test_missing_lane_column_fails():
    data = waves([50.0] * 4)
    del data["v(lane2)"]
    with pytest.raises(KeyError):
        lanes.lane_rows(data, VDD)


def test_script_fails_without_its_environment():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, os.path.join(BENCHES, "lanes.py")], env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "SIGNOFF_DIR is not set" in result.stderr
