import math
from pathlib import Path

import numpy as np
import pytest

import measure
from measure import MeasureError, NotSettled

CASES = Path(__file__).parent / "cases"


def piecewise(knots, step):
    knot_times, knot_values = np.array(knots, dtype=float).T
    time = np.union1d(np.arange(knot_times[0], knot_times[-1], step), knot_times)
    return time, np.interp(time, knot_times, knot_values)


def square_wave(period, high, edge, cycles, low_level=0.0, high_level=1.0):
    knots = []
    for k in range(cycles):
        start = k * period
        knots += [(start, low_level), (start + edge, high_level),
                  (start + edge + high, high_level), (start + 2 * edge + high, low_level)]
    knots.append((cycles * period, low_level))
    return piecewise(knots, period / 200)


# read_wrdata

def test_read_wrdata_ngspice_file():
    data = measure.read_wrdata(CASES / "rc_pulse.txt")
    assert list(data) == ["time", "v(a)", "v(b)", "i(v1)"]
    assert all(column.size == 98 for column in data.values())
    assert data["time"][-1] == pytest.approx(12e-9)
    row = np.nonzero(data["time"] == 1.07e-9)[0][0]
    assert data["v(a)"][row] == pytest.approx(0.7)
    assert data["i(v1)"][row] == pytest.approx(-6.75654636e-04)


def test_read_wrdata_edges_of_ngspice_pulse():
    data = measure.read_wrdata(CASES / "rc_pulse.txt")
    rises = measure.crossings(data["time"], data["v(a)"], 0.5, "rise")
    falls = measure.crossings(data["time"], data["v(a)"], 0.5, "fall")
    np.testing.assert_allclose(rises, [1.05e-9, 6.05e-9, 11.05e-9], atol=1e-15)
    np.testing.assert_allclose(falls, [3.15e-9, 8.15e-9], atol=1e-15)
    assert measure.duty_cycle_pct(data["time"], data["v(a)"], 0.5, 0, 12e-9) == pytest.approx(42.0)


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        measure.read_wrdata(tmp_path / "absent.txt")


@pytest.mark.parametrize("name, message", [
    ("empty.txt", "empty"),
    ("header_only.txt", "without data rows"),
    ("short_row.txt", r"short_row.txt:5: 3 fields"),
    ("not_a_number.txt", r"not_a_number.txt:5: not a number"),
    ("not_finite.txt", r"not_finite.txt:4: value that is not finite"),
    ("no_vecnames.txt", "wr_vecnames"),
    ("no_singlescale.txt", "wr_singlescale"),
])
def test_read_wrdata_garbled(name, message):
    with pytest.raises(MeasureError, match=message):
        measure.read_wrdata(CASES / name)


def test_read_wrdata_time_out_of_order(tmp_path):
    path = tmp_path / "reversed.txt"
    path.write_text(" time v(a)\n 2e-12 0\n 1e-12 0\n")
    with pytest.raises(MeasureError, match="not in order"):
        measure.read_wrdata(path)


# crossings

def test_crossings_sine():
    frequency = 1e9
    time = np.linspace(0, 3e-9, 3001)
    value = np.sin(2 * np.pi * frequency * time)
    rises = measure.crossings(time, value, 0.5, "rise")
    falls = measure.crossings(time, value, 0.5, "fall")
    np.testing.assert_allclose(rises, np.array([0, 1, 2]) * 1e-9 + 1e-9 / 12, atol=0.2e-12)
    np.testing.assert_allclose(falls, np.array([0, 1, 2]) * 1e-9 + 5e-9 / 12, atol=0.2e-12)


def test_crossings_trapezoid_both_in_order():
    time, value = piecewise([(0, 0), (1e-9, 0), (1.1e-9, 1), (2e-9, 1), (2.05e-9, 0), (3e-9, 0)],
                            0.3e-9)
    both = measure.crossings(time, value, 0.25, "both")
    np.testing.assert_allclose(both, [1.025e-9, 2.0375e-9], atol=1e-18)


def test_crossings_sample_on_level_counts_once():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 0.5, 1.0, 1.0])
    np.testing.assert_array_equal(measure.crossings(time, value, 0.5, "rise"), [1.0])
    assert measure.crossings(time, value, 0.5, "fall").size == 0


def test_crossings_bad_direction():
    with pytest.raises(MeasureError, match="direction"):
        measure.crossings([0, 1], [0, 1], 0.5, "up")


def test_crossings_unequal_lengths():
    with pytest.raises(MeasureError, match="points"):
        measure.crossings([0, 1, 2], [0, 1], 0.5, "rise")


def test_differential_crossings():
    frequency = 800e6
    delay = 250e-12
    time = np.linspace(0, 2.5e-9, 2501)
    swing = 0.2 * np.sin(2 * np.pi * frequency * (time - delay))
    vp = 0.6 + swing
    vn = 0.6 - swing
    rises = measure.differential_crossings(time, vp, vn, "rise")
    falls = measure.differential_crossings(time, vp, vn, "fall")
    np.testing.assert_allclose(rises, [250e-12, 1500e-12], atol=0.1e-12)
    np.testing.assert_allclose(falls, [875e-12, 2125e-12], atol=0.1e-12)


# phase errors and settling

def test_settle_cycles_decay():
    errors = 100 * 0.5 ** np.arange(100) + 3.0
    assert measure.settle_cycles(errors) == 5


def test_settle_cycles_negative_final():
    errors = -20.0 - 100 * 0.5 ** np.arange(100)
    assert measure.settle_cycles(errors, band_ps=2.0) == 6


def test_settle_cycles_late_excursion():
    errors = np.full(100, 3.0)
    errors[80] = 30.0
    with pytest.raises(NotSettled):
        measure.settle_cycles(errors)
    assert measure.settle_cycles(errors, hold=18) == 81


def test_settle_cycles_hold_boundary():
    errors = np.concatenate(([50.0] * 10, [0.0] * 33))
    assert measure.settle_cycles(errors, hold=32) == 10
    with pytest.raises(NotSettled):
        measure.settle_cycles(errors, hold=33)


def test_settle_cycles_too_short():
    with pytest.raises(NotSettled):
        measure.settle_cycles(np.zeros(10))
    assert issubclass(NotSettled, MeasureError)


# duty cycle

def test_duty_cycle_thirty_percent():
    time, value = square_wave(period=2e-9, high=0.55e-9, edge=50e-12, cycles=6, high_level=1.8)
    duty = measure.duty_cycle_pct(time, value, 0.9, 0.3e-9, 11.9e-9)
    assert duty == pytest.approx(30.0, abs=1e-6)


def test_duty_cycle_inverted_wave():
    time, value = square_wave(period=2e-9, high=0.55e-9, edge=50e-12, cycles=6, high_level=1.8)
    duty = measure.duty_cycle_pct(time, 1.8 - value, 0.9, 0.3e-9, 11.9e-9)
    assert duty == pytest.approx(70.0, abs=1e-6)


def test_duty_cycle_needs_whole_period():
    time, value = square_wave(period=2e-9, high=0.55e-9, edge=50e-12, cycles=3)
    with pytest.raises(MeasureError, match="whole period"):
        measure.duty_cycle_pct(time, value, 0.5, 0.1e-9, 2.1e-9)


# power

def test_mean_power_ngspice_sign():
    time = np.linspace(0, 10e-9, 11)
    current = np.full(time.size, -2e-3)
    assert measure.mean_power_mw(time, current, 1.8, 1e-9, 9e-9) == pytest.approx(3.6)


def test_mean_power_time_weighted():
    # dense samples in the pulse make a plain sample mean read too high
    knots = [(0, -1e-3), (4e-9, -1e-3), (4e-9 + 1e-15, -5e-3), (6e-9, -5e-3),
             (6e-9 + 1e-15, -1e-3), (12e-9, -1e-3)]
    knot_times, knot_values = np.array(knots).T
    time = np.union1d(np.concatenate((np.linspace(0, 12e-9, 13), np.linspace(4e-9, 6e-9, 201))),
                      knot_times)
    current = np.interp(time, knot_times, knot_values)
    power = measure.mean_power_mw(time, current, 1.8, 1e-9, 9e-9)
    assert power == pytest.approx(1.8 * 2.0, rel=1e-6)


def test_mean_power_negated_current_raises():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(MeasureError, match="negative"):
        measure.mean_power_mw(time, np.full(time.size, 2e-3), 1.8, 1e-9, 9e-9)


def test_mean_power_window_outside():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(MeasureError, match="outside"):
        measure.mean_power_mw(time, np.full(time.size, -2e-3), 1.8, 5e-9, 11e-9)


# dnl and monotonicity

def edges_from_steps(steps_lsb, period, offset=0.0):
    lsb = period / len(steps_lsb)
    return offset + lsb * np.concatenate(([0.0], np.cumsum(steps_lsb[:-1])))


def test_dnl_one_long_step():
    period = 1250.0
    steps = [1, 1.5, 1, 1, 1, 1, 1, 0.5]
    edges = edges_from_steps(steps, period)
    np.testing.assert_allclose(measure.dnl_lsb(edges, period),
                               [0, 0.5, 0, 0, 0, 0, 0, -0.5], atol=1e-9)


def test_dnl_absolute_times_across_period():
    period = 2500.0
    steps = [1.0] * 64
    steps[20] = 1.5
    steps[41] = 0.5
    edges = edges_from_steps(steps, period, offset=1e6 + 1900.0)
    expected = np.zeros(64)
    expected[20] = 0.5
    expected[41] = -0.5
    np.testing.assert_allclose(measure.dnl_lsb(edges, period), expected, atol=1e-6)
    assert measure.monotonic(edges, period) == 1


def test_dnl_edges_reduced_modulo_period():
    period = 800.0
    edges = np.array([0, 100, 250, 350, 450, 550, 650, 750]) + np.arange(8) * period
    np.testing.assert_allclose(measure.dnl_lsb(edges, period),
                               [0, 0.5, 0, 0, 0, 0, 0, -0.5], atol=1e-9)


def test_monotonic_backward_step():
    period = 800.0
    edges = np.array([0, 100, 300, 200, 400, 500, 600, 700], dtype=float)
    assert measure.monotonic(edges, period) == 0
    assert measure.dnl_lsb(edges, period)[2] == pytest.approx(-2.0)


def test_monotonic_backward_wrap():
    period = 800.0
    edges = np.array([0, 100, 200, 300, 400, 500, 600, 850], dtype=float)
    assert measure.monotonic(edges, period) == 0
    assert measure.dnl_lsb(edges, period)[7] == pytest.approx(-1.5)


# logic levels

def test_logic_level_at_half_supply():
    time, value = piecewise([(0, 0), (1e-9, 0), (1.1e-9, 1.8), (3e-9, 1.8)], 0.1e-9)
    levels = measure.logic_level(time, value, [0.5e-9, 1.04e-9, 1.06e-9, 2e-9], 1.8)
    np.testing.assert_array_equal(levels, [0, 0, 1, 1])


def test_logic_level_outside_waveform():
    with pytest.raises(MeasureError, match="outside"):
        measure.logic_level([0, 1e-9], [0, 1.8], [2e-9], 1.8)


# picking

@pytest.mark.parametrize("values", [[1.0, -2.0], [-2.0, 1.0]])
def test_most_negative(values):
    assert measure.most_negative(values) == -2.0


@pytest.mark.parametrize("values", [[1.0, -2.0], [-2.0, 1.0]])
def test_most_positive(values):
    assert measure.most_positive(values) == 1.0


@pytest.mark.parametrize("pick", [measure.most_negative, measure.most_positive])
def test_pick_rejects_empty_and_nan(pick):
    with pytest.raises(MeasureError):
        pick([])
    with pytest.raises(MeasureError):
        pick([1.0, math.nan])


# emit

def test_emit_round_trip(capsys):
    measure.emit("spe_ps", 1 / 3)
    measure.emit("monotonic", np.int64(1))
    measure.emit("power_mw", np.float64(16.5))
    lines = capsys.readouterr().out.splitlines()
    name, text = lines[0].split(" = ")
    assert name == "spe_ps" and float(text) == 1 / 3
    assert lines[1:] == ["monotonic = 1", "power_mw = 16.5"]


def test_emit_rejects_bad_figure():
    with pytest.raises(MeasureError):
        measure.emit("dnl_lsb", math.nan)
    with pytest.raises(MeasureError):
        measure.emit("power mw", 1.0)


def test_following_edges_quarter_period():
    period = 1.25e-9
    early = np.arange(8) * period
    late = early + 0.3125e-9 + 5e-12
    times, gaps = measure.following_edges(early, late, period / 2)
    assert times.size == 8
    assert np.allclose(gaps, 0.3175e-9)


def test_following_edges_drops_far_and_missing():
    times, gaps = measure.following_edges([0.0, 1.0e-9, 3.0e-9], [0.2e-9, 2.5e-9], 0.5e-9)
    assert list(times) == [0.0]
    assert np.allclose(gaps, [0.2e-9])


def test_chained_delays_four_stages():
    period = 1.25e-9
    taps = [np.arange(6) * period + k * 0.32e-9 for k in range(5)]
    starts, delays = measure.chained_delays(taps, period / 2)
    assert starts.size == 6
    assert np.allclose(delays, 1.28e-9)


def test_chained_delays_drops_a_broken_chain():
    period = 1.25e-9
    taps = [np.arange(6) * period + k * 0.32e-9 for k in range(5)]
    taps[2] = np.delete(taps[2], 3)
    starts, delays = measure.chained_delays(taps, period / 2)
    assert list(np.round(starts / period)) == [0, 1, 2, 4, 5]
    assert np.allclose(delays, 1.28e-9)


def test_chained_delays_step_beyond_limit():
    starts, delays = measure.chained_delays([[0.0, 1e-9], [0.9e-9, 1.2e-9]], 0.5e-9)
    assert list(starts) == [1e-9]
    assert np.allclose(delays, [0.2e-9])


def test_settle_or_bound_settled_run():
    errors = np.concatenate([np.linspace(-100, 0, 21), np.zeros(60)])
    assert measure.settle_or_bound(errors, 200) == (19, True)


def test_settle_or_bound_gives_a_bound_above_the_limit():
    errors = np.linspace(-300, 0, 260)
    cycles, converged = measure.settle_or_bound(errors, 200)
    assert not converged
    assert cycles == 228


def test_settle_or_bound_short_run_cannot_decide():
    errors = np.linspace(-300, 0, 150)
    with pytest.raises(measure.NotSettled):
        measure.settle_or_bound(errors, 200)


def test_analysis_seconds_sums_every_analysis():
    folder = CASES / "bench_times" / "loop" / "tt"
    assert measure.analysis_seconds(folder) == 17.0


def test_analysis_seconds_garbled_report_fails():
    with pytest.raises(measure.MeasureError):
        measure.analysis_seconds(CASES / "analysis_garbled")


def test_analysis_seconds_missing_report_fails():
    folder = CASES / "bench_times" / "dline" / "ss_hot"
    with pytest.raises(measure.MeasureError):
        measure.analysis_seconds(folder)
