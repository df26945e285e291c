import numpy as np
import pytest

import measure
import settling

PERIOD = 1.25e-9


def first_order(time, t_step, move, tau):
    return move * (1 - np.exp(-np.clip(time - t_step, 0, None) / tau))


def second_order(time, t_step, move, damping, ring_period):
    ringing = 2 * np.pi / ring_period
    natural = ringing / np.sqrt(1 - damping**2)
    elapsed = np.clip(time - t_step, 0, None)
    decay = np.exp(-damping * natural * elapsed) / np.sqrt(1 - damping**2)
    return move * (1 - decay * np.sin(ringing * elapsed + np.arccos(damping)))


def expected_settle_cycles(tau, period=PERIOD):
    """Cycles for a first-order step to come within 2 % of its move, read through a mean over one
    period centred on each point, which scales the exponential by sinh(x) / x."""
    half = period / (2 * tau)
    return tau / period * np.log(50 * np.sinh(half) / half)


def ripple(time, amplitude=0.25e-3, period=PERIOD):
    return amplitude * np.sin(2 * np.pi * time / period)


def step_wave(response, cycles_before=5, cycles_after=40, period=PERIOD):
    time = np.arange(0, (cycles_before + cycles_after) * period, period / 100)
    t_step = cycles_before * period
    return time, 0.6 + response(time, t_step), t_step, time[-1]


@pytest.mark.parametrize("tau_cycles", [1.0, 2.0])
@pytest.mark.parametrize("move", [10e-3, -10e-3])
def test_first_order_settles_in_known_cycles(tau_cycles, move):
    time, vbp, t_step, t_end = step_wave(
        lambda time, t_step: first_order(time, t_step, move, tau_cycles * PERIOD))
    response = settling.step_response(time, vbp, PERIOD, t_step, t_end)
    assert response.move_v == pytest.approx(move, rel=1e-3)
    assert response.settle_cycles == pytest.approx(expected_settle_cycles(tau_cycles * PERIOD), abs=0.02)
    assert response.overshoot_pct == pytest.approx(0.0, abs=0.01)
    assert response.rings == 0


def test_settling_reads_through_the_line_ripple():
    time, vbp, t_step, t_end = step_wave(
        lambda time, t_step: first_order(time, t_step, -8e-3, PERIOD) + ripple(time))
    response = settling.step_response(time, vbp, PERIOD, t_step, t_end)
    assert response.settle_cycles == pytest.approx(expected_settle_cycles(PERIOD), abs=0.02)
    assert response.overshoot_pct == pytest.approx(0.0, abs=0.1)
    assert response.rings == 0


@pytest.mark.parametrize("move", [10e-3, -10e-3])
def test_second_order_overshoot_and_ringing(move):
    damping = 0.3
    time, vbp, t_step, t_end = step_wave(
        lambda time, t_step: second_order(time, t_step, move, damping, 20 * PERIOD),
        cycles_after=100)
    response = settling.step_response(time, vbp, PERIOD, t_step, t_end)
    overshoot = 100 * np.exp(-np.pi * damping / np.sqrt(1 - damping**2))
    assert overshoot == pytest.approx(37.2, abs=0.1)
    assert response.overshoot_pct == pytest.approx(overshoot, rel=0.01)
    assert response.rings == 1


def test_small_overshoot_that_stays_out_of_the_band_does_not_ring():
    damping = 0.8
    time, vbp, t_step, t_end = step_wave(
        lambda time, t_step: second_order(time, t_step, 10e-3, damping, 20 * PERIOD),
        cycles_after=100)
    response = settling.step_response(time, vbp, PERIOD, t_step, t_end)
    assert 0.5 < response.overshoot_pct < 2.0
    assert response.rings == 0


def test_overshoot_that_returns_without_crossing_does_not_ring():
    def response(time, t_step):
        elapsed = np.clip(time - t_step, 0, None) / (2 * PERIOD)
        return -10e-3 * (1 - np.exp(-4 * elapsed) + 0.3 * elapsed * np.exp(1 - elapsed))
    time, vbp, t_step, t_end = step_wave(response, cycles_after=80)
    result = settling.step_response(time, vbp, PERIOD, t_step, t_end)
    peak = 100 * np.max(response(time, t_step) / -10e-3 - 1)
    assert peak == pytest.approx(28.7, abs=0.1)
    assert result.overshoot_pct == pytest.approx(peak, rel=0.03)
    assert result.rings == 0


def test_unsettled_hold_fails():
    time, vbp, t_step, t_end = step_wave(
        lambda time, t_step: first_order(time, t_step, 10e-3, 8 * PERIOD), cycles_after=20)
    with pytest.raises(measure.NotSettled):
        settling.step_response(time, vbp, PERIOD, t_step, t_end)


def test_vbp_moving_before_the_step_fails():
    time, vbp, t_step, t_end = step_wave(
        lambda time, t_step: first_order(time, t_step, 10e-3, PERIOD) + 2e-4 * time / PERIOD)
    with pytest.raises(measure.NotSettled):
        settling.step_response(time, vbp, PERIOD, t_step, t_end)


def test_move_too_small_to_read_fails():
    time, vbp, t_step, t_end = step_wave(
        lambda time, t_step: first_order(time, t_step, 0.5e-3, PERIOD))
    with pytest.raises(measure.MeasureError):
        settling.step_response(time, vbp, PERIOD, t_step, t_end)


def chains(delays_before, delay_first, delays_after, t_step=20 * PERIOD):
    count_before, count_after = len(delays_before), len(delays_after)
    starts = t_step + PERIOD / 4 + PERIOD * np.arange(-count_before, count_after + 1)
    return starts, np.array(list(delays_before) + [delay_first] + list(delays_after))


@pytest.mark.parametrize("first, settled, ratio", [
    (0.61e-9, 0.64e-9, 0.25), (0.66e-9, 0.64e-9, 1.5), (0.58e-9, 0.54e-9, 1 / 3)])
def test_first_edge_ratio_known_answer(first, settled, ratio):
    starts, delays = chains([0.5e-9, 0.6e-9, 0.6e-9], first, [0.62e-9] * 6 + [settled] * 2)
    t_step, t_end = 20 * PERIOD, 29 * PERIOD
    assert settling.first_edge_ratio(starts, delays, PERIOD, t_step, t_end) == pytest.approx(ratio)


def test_chain_across_the_step_stays_out_of_the_mean_before():
    starts, delays = chains([0.6e-9] * 3, 0.66e-9, [0.62e-9] * 6 + [0.64e-9] * 2)
    t_step, t_end = 20 * PERIOD, 29 * PERIOD
    across_start = t_step - 0.3e-9
    starts = np.append(starts, across_start)
    delays = np.append(delays, 0.9e-9)
    order = np.argsort(starts)
    ratio = settling.first_edge_ratio(starts[order], delays[order], PERIOD, t_step, t_end)
    assert ratio == pytest.approx(1.5)


def test_first_edge_ratio_needs_a_delay_move():
    starts, delays = chains([0.6e-9] * 3, 0.6e-9, [0.6e-9] * 8)
    with pytest.raises(measure.MeasureError):
        settling.first_edge_ratio(starts, delays, PERIOD, 20 * PERIOD, 29 * PERIOD)


def test_first_edge_ratio_is_not_read_where_the_line_drops_edges():
    starts, delays = chains([], 0.61e-9, [0.64e-9] * 8)
    assert settling.first_edge_ratio(starts, delays, PERIOD, 20 * PERIOD, 29 * PERIOD) is None
    starts, delays = chains([0.6e-9] * 3, 0.61e-9, [])
    assert settling.first_edge_ratio(starts, delays, PERIOD, 20 * PERIOD, 29 * PERIOD) is None
