import numpy as np
import pytest

import dline
import measure
import search_range
from test_dline import LineFit, line_wave

VDD = 1.8


def write_wave(folder, wave):
    names = ["time", "t0", "t1", "t2", "t3", "t4"]
    rows = np.column_stack([wave[name] for name in names])
    with open(folder / "dline", "w") as file:
        file.write(" ".join(names) + "\n")
        for row in rows:
            file.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def test_start_period_from_the_fit_or_at_400_mhz():
    fit = LineFit()
    # band 0 at 0.9 V is 1.9 ns × 1.25^4
    assert search_range.start_period(fit, 0.9) == pytest.approx(1.9e-9 * 1.25 ** 4)
    assert search_range.start_period(None, 0.9) == pytest.approx(2.5e-9)


def test_next_period_follows_the_delay_read():
    assert search_range.next_period(2.0e-9, 2.3e-9) == pytest.approx(2.3e-9)
    assert search_range.next_period(2.3e-9, 2.0e-9) == pytest.approx(2.0e-9)
    # no shorter than at 800 MHz, and twice as slow where no edge crossed the line
    assert search_range.next_period(2.0e-9, 0.9e-9) == pytest.approx(1.25e-9)
    assert search_range.next_period(2.0e-9, None) == pytest.approx(4.0e-9)


def test_read_delay_known_answer(tmp_path):
    period = 2.2e-9
    levels, times = search_range.held_level("search_0", 0.81, period)
    assert times[0].end == pytest.approx(dline.T_CLOCK + search_range.HOLD_CYCLES * period)
    write_wave(tmp_path, line_wave(2.05e-9, period, cycles=search_range.HOLD_CYCLES + 1))
    assert search_range.read_delay(tmp_path, levels, times) == pytest.approx(2.05e-9, abs=3e-12)


def test_read_delay_missing_or_garbled_fails(tmp_path):
    levels, times = search_range.held_level("preset", 1.19, 1.25e-9)
    with pytest.raises(measure.MeasureError):
        search_range.read_delay(tmp_path, levels, times)
    (tmp_path / "dline").write_text("time t0 t1 t2 t3 t4\n0 0 0 0 0\n1e-9 0 0 x 0 0\n")
    with pytest.raises(measure.MeasureError):
        search_range.read_delay(tmp_path, levels, times)


def settling_line(period, index, runs):
    """A line whose delay at VC_SRCH is 2.6 ns + 0.3 (T - 2.6 ns), which carries no edge driven
    faster than 1/1.3 of its delay."""
    runs.append(period)
    delay = 2.6e-9 + 0.3 * (period - 2.6e-9)
    return None if delay > 1.3 * period else delay


def test_each_pass_runs_at_the_delay_read_before():
    runs = []
    period, delay, count = search_range.lock_rate_delay(lambda t, k: settling_line(t, k, runs), 2.0e-9)
    # 2.0 ns reads 2.42 ns, and 2.42 ns reads 2.546 ns
    assert runs == pytest.approx([2.0e-9, 2.42e-9])
    assert period == pytest.approx(2.42e-9)
    assert delay == pytest.approx(2.546e-9)
    assert count == 2


def test_a_run_without_an_edge_is_followed_by_one_twice_as_slow():
    runs = []
    period, delay, count = search_range.lock_rate_delay(lambda t, k: settling_line(t, k, runs), 1.0e-9)
    # 1.0 ns carries no edge, 2.0 ns reads 2.42 ns, 2.42 ns reads 2.546 ns
    assert runs == pytest.approx([1.0e-9, 2.0e-9, 2.42e-9])
    assert count == 3
    assert delay == pytest.approx(2.546e-9)


def test_a_line_that_never_carries_an_edge_fails():
    runs = []
    with pytest.raises(measure.MeasureError):
        search_range.lock_rate_delay(lambda t, k: runs.append(t), 1.0e-9)
    assert len(runs) == search_range.MOST_RUNS
    assert runs[-1] == pytest.approx(16e-9)
