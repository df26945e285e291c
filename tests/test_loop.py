import numpy as np
import pytest

import loop
import measure

PERIOD = 1.25e-9


def test_detector_delay_adds_the_receiver_skew():
    t0 = np.arange(20) * PERIOD
    t4 = t0 + PERIOD - 20e-12
    c0 = t0 + 400e-12
    c4 = t4 + 430e-12
    delays = loop.detector_delays(t0, t4, c0, c4, PERIOD)
    assert np.allclose(delays, PERIOD + 10e-12)


def test_detector_delay_needs_every_receiver_edge():
    t0 = np.arange(20) * PERIOD
    c4 = np.delete(t0 + PERIOD + 400e-12, 5)
    with pytest.raises(measure.MeasureError):
        loop.detector_delays(t0, t0 + PERIOD, t0 + 400e-12, c4, PERIOD)


def test_lane_duty_of_a_running_and_a_stopped_lane():
    time = np.linspace(0, 20 * PERIOD, 20001)
    lane = np.where((time % PERIOD) < 0.3 * PERIOD, 1.8, 0.0)
    assert loop.lane_duty_pct(time, lane, 1.8, 2 * PERIOD) == pytest.approx(30.0, abs=0.2)
    assert loop.lane_duty_pct(time, np.zeros(time.size), 1.8, 2 * PERIOD) == 0.0
    assert loop.lane_duty_pct(time, np.full(time.size, 1.8), 1.8, 2 * PERIOD) == 100.0
