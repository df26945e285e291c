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


def lane_edges(lags_ps, codes=loop.LANE_CODES):
    t0 = np.arange(30) * PERIOD
    return t0, [t0 + code * PERIOD / 64 + lag * 1e-12 for code, lag in zip(codes, lags_ps)]


def test_lane_phase_of_lanes_whose_latency_wraps_the_period():
    # edges of the locked loop at tt and 800 MHz, 535.3 to 553.6 ps after their ideal code x T/64
    t0, lanes = lane_edges([535.3, 536.5, 553.6, 538.1])
    errors = loop.lane_phase_errors_lsb(t0, lanes, loop.LANE_CODES, PERIOD, 5 * PERIOD, 25 * PERIOD)
    step_ps = PERIOD / 64 * 1e12
    expected = np.array([535.3, 536.5, 553.6, 538.1]) - 540.875
    assert np.allclose(errors, expected / step_ps, atol=1e-3)


def test_lane_phase_sign_follows_the_late_lane():
    t0, lanes = lane_edges([500.0, 500.0, 500.0, 540.0])
    late_last = loop.lane_phase_errors_lsb(t0, lanes, loop.LANE_CODES, PERIOD, 5 * PERIOD, 25 * PERIOD)
    t0, lanes = lane_edges([540.0, 500.0, 500.0, 500.0])
    late_first = loop.lane_phase_errors_lsb(t0, lanes, loop.LANE_CODES, PERIOD, 5 * PERIOD, 25 * PERIOD)
    assert late_last[3] == pytest.approx(1.536, abs=0.01)
    assert late_first[0] == pytest.approx(1.536, abs=0.01)
    assert late_last[0] == pytest.approx(-0.512, abs=0.01)


def test_lane_phase_needs_edges_in_the_window():
    t0, lanes = lane_edges([500.0, 500.0, 500.0, 500.0])
    lanes[2] = lanes[2][:3]
    with pytest.raises(measure.MeasureError):
        loop.lane_phase_errors_lsb(t0, lanes, loop.LANE_CODES, PERIOD, 5 * PERIOD, 25 * PERIOD)
