import os
import subprocess
import sys

import numpy as np
import pytest

import measure
import replica_step

VDD = 1.8
PERIOD = 1.25e-9
T_CLOCK = 0.5e-9
HOLD = 10
STEP = 10
SCRIPT = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches",
                      "replica_step.py")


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
    response = replica_step.step_response(time, vbp, PERIOD, t_step, t_end)
    assert response.move_v == pytest.approx(move, rel=1e-3)
    assert response.settle_cycles == pytest.approx(expected_settle_cycles(tau_cycles * PERIOD), abs=0.02)
    assert response.overshoot_pct == pytest.approx(0.0, abs=0.01)
    assert response.rings == 0


def test_settling_reads_through_the_line_ripple():
    time, vbp, t_step, t_end = step_wave(
        lambda time, t_step: first_order(time, t_step, -8e-3, PERIOD) + ripple(time))
    response = replica_step.step_response(time, vbp, PERIOD, t_step, t_end)
    assert response.settle_cycles == pytest.approx(expected_settle_cycles(PERIOD), abs=0.02)
    assert response.overshoot_pct == pytest.approx(0.0, abs=0.1)
    assert response.rings == 0


@pytest.mark.parametrize("move", [10e-3, -10e-3])
def test_second_order_overshoot_and_ringing(move):
    damping = 0.3
    time, vbp, t_step, t_end = step_wave(
        lambda time, t_step: second_order(time, t_step, move, damping, 20 * PERIOD),
        cycles_after=100)
    response = replica_step.step_response(time, vbp, PERIOD, t_step, t_end)
    overshoot = 100 * np.exp(-np.pi * damping / np.sqrt(1 - damping**2))
    assert overshoot == pytest.approx(37.2, abs=0.1)
    assert response.overshoot_pct == pytest.approx(overshoot, rel=0.01)
    assert response.rings == 1


def test_small_overshoot_that_stays_out_of_the_band_does_not_ring():
    damping = 0.8
    time, vbp, t_step, t_end = step_wave(
        lambda time, t_step: second_order(time, t_step, 10e-3, damping, 20 * PERIOD),
        cycles_after=100)
    response = replica_step.step_response(time, vbp, PERIOD, t_step, t_end)
    assert 0.5 < response.overshoot_pct < 2.0
    assert response.rings == 0


def test_overshoot_that_returns_without_crossing_does_not_ring():
    def response(time, t_step):
        elapsed = np.clip(time - t_step, 0, None) / (2 * PERIOD)
        return -10e-3 * (1 - np.exp(-4 * elapsed) + 0.3 * elapsed * np.exp(1 - elapsed))
    time, vbp, t_step, t_end = step_wave(response, cycles_after=80)
    result = replica_step.step_response(time, vbp, PERIOD, t_step, t_end)
    peak = 100 * np.max(response(time, t_step) / -10e-3 - 1)
    assert peak == pytest.approx(28.7, abs=0.1)
    assert result.overshoot_pct == pytest.approx(peak, rel=0.03)
    assert result.rings == 0


def test_unsettled_hold_fails():
    time, vbp, t_step, t_end = step_wave(
        lambda time, t_step: first_order(time, t_step, 10e-3, 8 * PERIOD), cycles_after=20)
    with pytest.raises(measure.NotSettled):
        replica_step.step_response(time, vbp, PERIOD, t_step, t_end)


def test_vbp_moving_before_the_step_fails():
    time, vbp, t_step, t_end = step_wave(
        lambda time, t_step: first_order(time, t_step, 10e-3, PERIOD) + 2e-4 * time / PERIOD)
    with pytest.raises(measure.NotSettled):
        replica_step.step_response(time, vbp, PERIOD, t_step, t_end)


def test_move_too_small_to_read_fails():
    time, vbp, t_step, t_end = step_wave(
        lambda time, t_step: first_order(time, t_step, 0.5e-3, PERIOD))
    with pytest.raises(measure.MeasureError):
        replica_step.step_response(time, vbp, PERIOD, t_step, t_end)


def chains(delays_before, delay_first, delays_after, t_step=20 * PERIOD):
    count_before, count_after = len(delays_before), len(delays_after)
    starts = t_step + PERIOD / 4 + PERIOD * np.arange(-count_before, count_after + 1)
    return starts, np.array(list(delays_before) + [delay_first] + list(delays_after))


@pytest.mark.parametrize("first, settled, ratio", [
    (0.61e-9, 0.64e-9, 0.25), (0.66e-9, 0.64e-9, 1.5), (0.58e-9, 0.54e-9, 1 / 3)])
def test_first_edge_ratio_known_answer(first, settled, ratio):
    starts, delays = chains([0.5e-9, 0.6e-9, 0.6e-9], first, [0.62e-9] * 6 + [settled] * 2)
    t_step, t_end = 20 * PERIOD, 29 * PERIOD
    assert replica_step.first_edge_ratio(starts, delays, PERIOD, t_step, t_end) == pytest.approx(ratio)


def test_chain_across_the_step_stays_out_of_the_mean_before():
    starts, delays = chains([0.6e-9] * 3, 0.66e-9, [0.62e-9] * 6 + [0.64e-9] * 2)
    t_step, t_end = 20 * PERIOD, 29 * PERIOD
    across_start = t_step - 0.3e-9
    starts = np.append(starts, across_start)
    delays = np.append(delays, 0.9e-9)
    order = np.argsort(starts)
    ratio = replica_step.first_edge_ratio(starts[order], delays[order], PERIOD, t_step, t_end)
    assert ratio == pytest.approx(1.5)


def test_first_edge_ratio_needs_a_delay_move():
    starts, delays = chains([0.6e-9] * 3, 0.6e-9, [0.6e-9] * 8)
    with pytest.raises(measure.MeasureError):
        replica_step.first_edge_ratio(starts, delays, PERIOD, 20 * PERIOD, 29 * PERIOD)


def test_first_edge_ratio_is_not_read_where_the_line_drops_edges():
    starts, delays = chains([], 0.61e-9, [0.64e-9] * 8)
    assert replica_step.first_edge_ratio(starts, delays, PERIOD, 20 * PERIOD, 29 * PERIOD) is None
    starts, delays = chains([0.6e-9] * 3, 0.61e-9, [])
    assert replica_step.first_edge_ratio(starts, delays, PERIOD, 20 * PERIOD, 29 * PERIOD) is None


def schedule(period, hold=HOLD, step=STEP):
    """Breakpoints of vctrl as the deck writes them."""
    def at(cycles):
        return T_CLOCK + cycles * period
    pre, search, low, high = (fraction * VDD for fraction in (0.66, 0.50, 0.44, 0.70))
    return [
        (0.0, pre), (at(hold), pre), (at(hold) + 20e-12, pre + 0.02),
        (at(hold + step), pre + 0.02), (at(hold + step) + 0.5e-9, search),
        (at(2 * hold + step), search), (at(2 * hold + step) + 20e-12, search + 0.02),
        (at(2 * hold + 2 * step), search + 0.02), (at(2 * hold + 2 * step) + 0.5e-9, low),
        (at(3 * hold + 2 * step), low), (at(3 * hold + 2 * step) + 200e-12, high),
        (at(3 * hold + 3 * step), high),
    ]


def test_find_steps_reads_the_schedule():
    points = schedule(PERIOD)
    time = np.union1d(np.arange(0, points[-1][0], PERIOD / 50), [t for t, _ in points])
    vctrl = np.interp(time, *zip(*points))
    steps = replica_step.find_steps(time, vctrl, PERIOD, VDD)
    assert list(steps) == ["preset", "search", "range"]
    assert steps["preset"] == pytest.approx((T_CLOCK + 10 * PERIOD, T_CLOCK + 20 * PERIOD))
    assert steps["search"] == pytest.approx((T_CLOCK + 30 * PERIOD, T_CLOCK + 40 * PERIOD))
    assert steps["range"] == pytest.approx((T_CLOCK + 50 * PERIOD, T_CLOCK + 60 * PERIOD))


def test_find_steps_skips_the_start_at_vc_hi():
    points = schedule(PERIOD)
    high = 0.70 * VDD
    start = [(0.0, high), (4 * PERIOD, high)]
    shifted = [(t + 4 * PERIOD + 0.5e-9, v) for t, v in points]
    points = start + shifted
    time = np.union1d(np.arange(0, points[-1][0], PERIOD / 50), [t for t, _ in points])
    vctrl = np.interp(time, *zip(*points))
    steps = replica_step.find_steps(time, vctrl, PERIOD, VDD)
    offset = 4 * PERIOD + 0.5e-9
    assert steps["preset"] == pytest.approx((T_CLOCK + 10 * PERIOD + offset, T_CLOCK + 20 * PERIOD + offset))
    assert steps["range"] == pytest.approx((T_CLOCK + 50 * PERIOD + offset, T_CLOCK + 60 * PERIOD + offset))


def test_find_steps_fails_on_another_schedule():
    points = schedule(PERIOD)
    time = np.union1d(np.arange(0, points[-1][0], PERIOD / 50), [t for t, _ in points])
    vctrl = np.interp(time, *zip(*points))
    with pytest.raises(measure.MeasureError):
        replica_step.find_steps(time, vctrl - 0.01, PERIOD, VDD)
    with pytest.raises(measure.MeasureError):
        replica_step.find_steps(time[time < T_CLOCK + 45 * PERIOD],
                                vctrl[time < T_CLOCK + 45 * PERIOD], PERIOD, VDD)


def figures(output):
    lines = [line.split(" = ") for line in output.splitlines()]
    return {name: float(value) for name, value in lines}


def responses(settles, overshoots, rings=(0,) * 6):
    keys = [(code, name) for code in (0, 4) for name in ("preset", "search", "range")]
    return {key: replica_step.Response(-0.01, settle, overshoot, ring)
            for key, settle, overshoot, ring in zip(keys, settles, overshoots, rings)}


def test_worst_is_picked_in_both_orders(capsys):
    ratios = {(0, "preset"): 0.5}
    replica_step.emit_figures(responses((1.0, 3.5, 9.0, 2.0, 1.5, 9.0), (0, 4.0, 1.0, 0, 0, 7.0)), ratios)
    first = figures(capsys.readouterr().out)
    replica_step.emit_figures(responses((2.0, 1.5, 9.0, 1.0, 3.5, 9.0), (0, 0, 7.0, 0, 4.0, 1.0)), ratios)
    second = figures(capsys.readouterr().out)
    for read in (first, second):
        assert read["settle_cycles_max"] == 3.5
        assert read["overshoot_pct_max"] == 7.0
    assert first["settle_b0_search_cycles"] == 3.5 and second["settle_b4_search_cycles"] == 3.5
    assert first["overshoot_b4_range_pct"] == 7.0 and second["overshoot_b0_range_pct"] == 7.0


def test_rings_counts_the_steps_that_ring(capsys):
    replica_step.emit_figures(responses((1,) * 6, (0,) * 6, (1, 0, 1, 0, 0, 1)), {})
    assert figures(capsys.readouterr().out)["rings"] == 3


TAU = {0: 1.0, 4: 0.5}
FIRST_SHARE = {0: 0.6, 4: 0.3}


def line_delay(fraction, period):
    """Four-stage delay of the synthetic line, shorter as vctrl rises."""
    return period * (0.78 - (fraction - 0.44) * 0.9)


def synthetic_run(code):
    """Columns of a run whose vbp follows each change of vctrl in first order with time constant
    TAU cycles under the line's ripple, whose first edge after each small step takes FIRST_SHARE
    of the settled delay change, and whose replica draws 0.2 mA before the first step in band 4."""
    period = replica_step.dline.input_period(code)
    points = schedule(period)
    tap_edges = [[] for _ in range(5)]
    for cycle in range(3 * (HOLD + STEP)):
        edge = T_CLOCK + cycle * period
        delay = line_delay(np.interp(edge + period / 2, *zip(*points)) / VDD, period)
        if cycle in (HOLD, 2 * HOLD + STEP):
            old = line_delay(np.interp(edge - period / 2, *zip(*points)) / VDD, period)
            delay = old + FIRST_SHARE[code] * (delay - old)
        for k in range(5):
            tap_edges[k].append(edge + (k + 1) * delay / 4)

    # sampled at every tap edge, so that a kink of a tap's phase falls on a sample
    time = np.union1d(np.arange(0, points[-1][0], period / 100), [t for t, _ in points])
    time = np.union1d(time, np.concatenate(tap_edges))
    time = time[time <= points[-1][0]]
    vctrl = np.interp(time, *zip(*points))
    vbp = 1.2 - 0.5 * points[0][1] + ripple(time, period=period)
    for (begin, before), (_, after) in zip(points[:-1], points[1:]):
        if after != before:
            vbp = vbp + first_order(time, begin, -0.5 * (after - before), TAU[code] * period)
    wave = {"time": time}
    for k, edges in enumerate(tap_edges):
        wave[f"t{k}"] = np.sin(2 * np.pi * np.interp(time, edges, np.arange(len(edges))))
    wave["v(vctrl)"] = vctrl
    wave["v(vbp)"] = vbp
    current = -0.5e-3 if code == 0 else -0.2e-3
    wave["replica_current"] = np.where(time < T_CLOCK + HOLD * period + 10e-12, current, 1.5 * current)
    return wave


def write_run(folder, columns=None, rows_from=None):
    for code in (0, 4):
        wave = synthetic_run(code)
        names = list(wave)
        data = np.column_stack([wave[name] for name in names])
        lines = [" ".join(columns or names)]
        lines += [" ".join(f"{value:.10e}" for value in row) for row in data]
        if rows_from is not None:
            lines = rows_from(lines)
        (folder / f"replica_step_{code}").write_text("\n".join(lines) + "\n")
    (folder / "run.log").write_text(
        "Total analysis time (seconds) = 12.5\nTotal analysis time (seconds) = 30.25\n")


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD))
    return subprocess.run([sys.executable, SCRIPT], env=environment, capture_output=True, text=True)


def test_whole_run_known_answer(tmp_path):
    write_run(tmp_path)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    read = figures(result.stdout)
    for code in (0, 4):
        settle = expected_settle_cycles(TAU[code] * replica_step.dline.input_period(code),
                                        replica_step.dline.input_period(code))
        for name in ("preset", "search", "range"):
            assert read[f"settle_b{code}_{name}_cycles"] == pytest.approx(settle, abs=0.03)
            assert read[f"overshoot_b{code}_{name}_pct"] == pytest.approx(0.0, abs=0.1)
        assert read[f"move_b{code}_preset_mv"] == pytest.approx(-10.0, abs=0.01)
        assert read[f"move_b{code}_range_mv"] == pytest.approx(-0.5 * 0.26 * VDD * 1e3, abs=0.1)
        for name in ("preset", "search"):
            assert read[f"first_edge_ratio_b{code}_{name}"] == pytest.approx(FIRST_SHARE[code], abs=0.01)
    slowest = replica_step.dline.input_period(0)
    assert read["settle_cycles_max"] == pytest.approx(expected_settle_cycles(slowest, slowest), abs=0.03)
    assert read["rings"] == 0
    assert read["steps_with_dropped_edges"] == 0
    assert read["replica_power_mw"] == pytest.approx(0.36, rel=1e-3)
    assert read["cpu_s"] == pytest.approx(42.75)


def test_missing_run_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "replica_step_4").unlink()
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "replica_step_4" in result.stderr


def test_missing_column_fails(tmp_path):
    write_run(tmp_path, columns=["time", "t0", "t1", "t2", "t3", "t4", "v(vctrl)", "vbp",
                                 "replica_current"])
    assert run_post(tmp_path).returncode != 0


def test_garbled_value_fails(tmp_path):
    def garble(lines):
        fields = lines[500].split()
        fields[7] = "0.6x"
        lines[500] = " ".join(fields)
        return lines
    write_run(tmp_path, rows_from=garble)
    assert run_post(tmp_path).returncode != 0


def test_missing_time_in_the_log_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "run.log").write_text("no analysis ran\n")
    assert run_post(tmp_path).returncode != 0
