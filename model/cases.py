"""Inputs and fits for the special cases that the logic bench runs against the model.

Each function takes a fit and gives an input rate, or a changed copy of the fit, for one
case. The cases themselves (stopping the input, stepping the supply, leaking the filter
node) are calls on AnalogSide.
"""

import copy

from .loop import PRESET_FRACTION, Fit
from .search import search_rule


def below_every_band_mhz(fit, margin=0.9):
    """An input slower than band 0 reaches at the vsrch trip, so the search ends in
    FAIL_LOW."""
    return margin * 1e-6 / fit.delay(0, fit.trip("vsrch"))


def above_every_band_mhz(fit, margin=1.1):
    """An input faster than band 4 at VC_PRE, so s_sign reads 1 in the first preset and
    the search reports FAIL_HIGH."""
    return margin * 1e-6 / fit.delay(4, PRESET_FRACTION * fit.vdd)


def with_band_gap(fit, band, gap_ps=150.0):
    """A copy of the fit in which `band` and every shorter band lose delay in proportion, so
    that D(band − 1, VC_PRE) lies gap_ps above D(band, VC_SRCH) instead of below it.

    Returns the fit and an input rate inside the gap, which no band locks.
    """
    if not 1 <= band <= 4:
        raise ValueError("a gap lies between band − 1 and band, so band must be 1 to 4")
    data = copy.deepcopy(fit.data)
    search_level = fit.trip("vsrch")
    preset_level = PRESET_FRACTION * fit.vdd
    longer_short_end = fit.delay(band - 1, preset_level)
    shorter_long_end = fit.delay(band, search_level)
    # The shorter bands are scaled rather than shifted, because a shift as large as the
    # overlap of the two-section line's bands leaves band 4 negative at the top.
    scale = (longer_short_end - gap_ps * 1e-12) / shorter_long_end
    if scale <= 0:
        raise ValueError(f"band {band - 1} at VC_PRE is shorter than the gap of {gap_ps} ps")
    for shorter in range(band, 5):
        data["line"]["delay_ps"][shorter] = [d * scale for d in data["line"]["delay_ps"][shorter]]
    changed = Fit(data)
    middle = (changed.delay(band, search_level) + changed.delay(band - 1, preset_level)) / 2
    return changed, 1e-6 / middle


def release_period_ps(fit, band, excess_ps=250.0):
    """The input period for which a release at VC_PRE in `band` happens with the line
    excess_ps longer than one period (D = T + excess), the run to 2T."""
    return fit.delay(band, PRESET_FRACTION * fit.vdd) * 1e12 - excess_ps


def search_edge_lock(fit, vdd=None, above=0.001, low=400.0, high=800.0):
    """The highest band, and the input rate from low to high MHz, at which the search's rule
    locks `above` volts over VC_SRCH at the supply vdd. None when no band does."""
    level = fit.trip("vsrch", vdd) + above
    for band in range(4, -1, -1):
        fin_mhz = 1e-6 / fit.delay(band, level)
        if not low <= fin_mhz <= high:
            continue
        rule = search_rule(fit, fin_mhz, vdd)
        if rule.outcome == "LOCK" and rule.band == band and abs(rule.level - level) < above / 2:
            return band, fin_mhz
    return None


def search_edge_lock_or_slower(fit, vdd=None, above=0.001, slowest=200.0):
    """As search_edge_lock from 400 to 800 MHz, or from slowest to 400 MHz where no rate of the
    range locks there. At ss_hot, and at tt at 1.71 V, every lock at VC_SRCH lies below 400 MHz."""
    return (search_edge_lock(fit, vdd, above)
            or search_edge_lock(fit, vdd, above, low=slowest, high=400.0))
