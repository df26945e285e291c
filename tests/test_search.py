import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from model import AnalogSide, Fit, load_fit
from model import cases, search

VDD = 1.8
GRID = np.round(np.arange(0.40, 0.745, 0.01) * VDD, 5)
SEARCH_LEVEL = 0.50 * VDD
CREEP_PERIOD_PS = 1500.0
LOW_SUPPLY, HIGH_SUPPLY = 1.71, 1.89


def linear_delay(band, level):
    return 1250.0 + 250.0 * (4 - band) - 2000.0 * (level - 0.6 * VDD)


def fit_of(rows):
    """A fit with the given delay rows (ps on GRID), a fixed 50 µA pump on 2 pF, and a line
    that follows vctrl at once (a direct share of 1 in its lag)."""
    return Fit({
        "corner": "tt",
        "vdd": VDD,
        "line": {"vctrl_v": list(GRID), "delay_ps": [list(row) for row in rows]},
        "pump": {"vctrl_v": list(GRID), "up_ua": [[50.0] * GRID.size] * 5, "down_ua": [[50.0] * GRID.size] * 5},
        "railmon": {"vlo": 0.44 - 0.05 / VDD, "vsrch": 0.50, "vhi": 0.70 + 0.05 / VDD},
        "filter_pf": 2.0,
        "reset_ps": 0.0,
        "sampler_instant_ps": 300.0,
        "line_lag": {"vctrl_v": [float(GRID[0]), float(GRID[-1])], "natural_mhz": [20000.0, 20000.0],
                     "damping": [1.0, 1.0], "direct": [1.0, 1.0]},
    })


def linear_fit():
    return fit_of([[linear_delay(band, level) for level in GRID] for band in range(5)])


def creeping_fit(band_3_shift_ps=0.0):
    """Band 4 rises towards 3 ps short of CREEP_PERIOD_PS and stays flat from 55 mV above
    VC_SRCH down, so the loop crawls there, is declared locked, and reaches vsrch inside the
    confirmation window. Band 3 locks the period, or with a shift of its curve lies longer
    than the period at VC_PRE."""
    rows = [[linear_delay(band, level) for level in GRID] for band in range(5)]
    rows[4] = [min(delay, CREEP_PERIOD_PS - 3.0) for delay in rows[4]]
    rows[3] = [delay + band_3_shift_ps for delay in rows[3]]
    for band in range(3):
        rows[band] = [delay + band_3_shift_ps for delay in rows[band]]
    return fit_of(rows)


def texts(result):
    return [text for time_s, text in result.log]


# the rule from the curves


def test_rule_locks_where_the_line_first_reaches_the_period():
    fit = linear_fit()
    rule = search.search_rule(fit, 700.0)
    assert (rule.outcome, rule.band) == ("LOCK", 4)
    assert rule.level == pytest.approx(0.6 * VDD - (1e6 / 700.0 - 1250.0) / 2000.0, abs=1e-4)
    assert search.selected_lock(fit, 700.0) == (4, pytest.approx(rule.level))
    rule = search.search_rule(fit, 500.0)
    assert (rule.outcome, rule.band) == ("LOCK", 2)


def test_rule_reports_each_failure():
    fit = linear_fit()
    assert search.search_rule(fit, cases.above_every_band_mhz(fit)).outcome == "FAIL_HIGH"
    assert search.search_rule(fit, cases.below_every_band_mhz(fit)).outcome == "FAIL_LOW"
    gapped, inside = cases.with_band_gap(fit, 2)
    rule = search.search_rule(gapped, inside)
    assert (rule.outcome, rule.band) == ("FAIL_GAP", 1)
    assert search.selected_lock(gapped, inside) is None


def test_rule_passes_a_band_that_peaks_short_of_the_period():
    fin_mhz = 1e6 / CREEP_PERIOD_PS
    rule = search.search_rule(creeping_fit(), fin_mhz)
    assert (rule.outcome, rule.band) == ("LOCK", 3)
    rule = search.search_rule(creeping_fit(band_3_shift_ps=300.0), fin_mhz)
    assert (rule.outcome, rule.band) == ("FAIL_GAP", 3)


def test_band_edges_follow_the_longest_delay_of_each_band():
    edges = search.band_edges_mhz(creeping_fit())
    assert 1e6 / (CREEP_PERIOD_PS - 3.0) == pytest.approx(edges[-1], rel=1e-4)
    assert len(search.band_edges_mhz(linear_fit())) == len(edges)


# the search on the model


def test_search_locks_in_the_band_of_the_rule():
    fit = linear_fit()
    for fin_mhz in (420.0, 600.0, 760.0):
        result = search.run_search(fit, fin_mhz)
        assert (result.outcome, result.band) == ("LOCK", search.search_rule(fit, fin_mhz).band)
        assert abs(result.error_ps) <= search.SETTLED_PS


def test_window_moves_a_creeping_lock_to_the_next_longer_band():
    result = search.run_search(creeping_fit(), 1e6 / CREEP_PERIOD_PS)
    assert (result.outcome, result.band) == ("LOCK", 3)
    assert texts(result)[:4] == ["band 4 preset, s_sign 0", "band 4 lock", "band 4 longer", "band 3 preset, s_sign 0"]
    lock_time, moved_time = result.log[1][0], result.log[2][0]
    logic_cycle = 8 * CREEP_PERIOD_PS * 1e-12
    assert 0 < moved_time - lock_time < search.RELEASE_CYCLES * logic_cycle


def test_creeping_lock_over_a_gap_reports_after_two_passes():
    result = search.run_search(creeping_fit(band_3_shift_ps=300.0), 1e6 / CREEP_PERIOD_PS)
    assert result.outcome == "FAIL_GAP"
    assert texts(result).count("band 4 lock") == 2
    assert texts(result).count("band 3 preset, s_sign 1") == 2


def test_failures_restart_once_and_high_reports_at_once():
    fit = linear_fit()
    low = search.run_search(fit, cases.below_every_band_mhz(fit))
    assert low.outcome == "FAIL_LOW"
    assert texts(low).count("band 0 longer") == 2
    high = search.run_search(fit, cases.above_every_band_mhz(fit))
    assert high.outcome == "FAIL_HIGH"
    assert texts(high) == ["band 4 preset, s_sign 1"]


def test_reported_failure_is_retried_after_the_interval():
    fit = linear_fit()
    fin_mhz = cases.below_every_band_mhz(fit)
    result = search.run_search(fit, fin_mhz, retries=1)
    assert result.outcome == "FAIL_LOW"
    retry = [index for index, text in enumerate(texts(result)) if text.startswith("FAIL_LOW reported")]
    assert len(retry) == 1
    after = result.log[retry[0] + 1]
    assert after[1] == "band 4 preset, s_sign 0"
    logic_cycle = 8 / fin_mhz * 1e-6
    waited = after[0] - result.log[retry[0]][0]
    assert waited == pytest.approx((search.RETRY_CYCLES + search.PRESET_CYCLES) * logic_cycle, rel=1e-6)
    assert texts(result)[retry[0] + 1:].count("band 0 longer") == 1


def test_monitor_counts_flagged_cycles():
    fit = linear_fit()
    analog = AnalogSide(fit, fin_mhz=700.0)
    result = search.run_search(fit, 700.0, analog=analog)
    assert search.monitor(analog, result.band, 100) is None
    # a supply that raises the vlo trip above the lock point flags every cycle
    analog.set_supply(1.1 * analog.vctrl / fit.trips["vlo"])
    assert search.monitor(analog, result.band, 100) == search.LOSS_CYCLES - 1


# supply drift (DR-37)


@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
def test_lock_at_the_search_edge_survives_the_supply_drift(corner):
    fit = load_fit(corner)
    edge = cases.search_edge_lock_or_slower(fit, vdd=LOW_SUPPLY, above=0.001)
    assert edge is not None, f"no band locks 1 mV above VC_SRCH at {LOW_SUPPLY} V from 200 to 800 MHz"
    band, fin_mhz = edge
    analog = AnalogSide(fit, fin_mhz=fin_mhz, vdd=LOW_SUPPLY)
    result = search.run_search(fit, fin_mhz, analog=analog)
    assert (result.outcome, result.band) == ("LOCK", band)
    assert analog.vctrl - fit.trip("vsrch", LOW_SUPPLY) == pytest.approx(0.001, abs=0.002)
    analog.set_supply(HIGH_SUPPLY)
    lost = search.monitor(analog, band, 200)
    assert lost is None, (f"lock lost {lost} cycles after the supply moved to {HIGH_SUPPLY} V, vctrl "
                          f"{analog.vctrl:.3f} V against the vlo trip {fit.trip('vlo', HIGH_SUPPLY):.3f} V")


def test_search_edge_lock_is_found_and_refused():
    fit = linear_fit()
    band, fin_mhz = cases.search_edge_lock(fit, above=0.001)
    assert band == 4
    assert fin_mhz == pytest.approx(1e6 / linear_delay(4, SEARCH_LEVEL + 0.001), rel=1e-6)
    assert cases.search_edge_lock(fit, above=0.001, low=900.0, high=950.0) is None


def test_search_edge_lock_below_the_range_only_where_the_range_has_none():
    fit = linear_fit()
    assert cases.search_edge_lock_or_slower(fit, above=0.001) == cases.search_edge_lock(fit, above=0.001)
    # every band twice as long puts each lock at VC_SRCH at half its rate
    slow = fit_of([[2 * linear_delay(band, level) for level in GRID] for band in range(5)])
    band, fin_mhz = cases.search_edge_lock_or_slower(slow, above=0.001, slowest=100.0)
    assert fin_mhz < 400.0
    assert fin_mhz == pytest.approx(1e6 / (2 * linear_delay(band, SEARCH_LEVEL + 0.001)), rel=1e-6)
    assert cases.search_edge_lock_or_slower(slow, above=0.001, slowest=399.0) is None
