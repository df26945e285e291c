"""The sequencer's band search run on the model, and the loop gain at every lock point
that the search can select.

The search follows the sequencer of the logic. It starts at band 4 and presets vctrl to
VC_PRE for PRESET_CYCLES logic cycles. A 1 on s_sign at the end of the preset reports
FAIL_HIGH in band 4 and FAIL_GAP in a longer band. The pump is then released. vsrch or vlo
moves the search to the next longer band (k − 1), or in band 0 reports FAIL_LOW. s_harm or
vhi restarts the count of QUIET_CYCLES clean logic cycles, after which CHECK_CYCLES more of
the false-lock check give lock. s_harm during the check, or RELEASE_CYCLES without lock,
restarts the search once from band 4 and then reports FAIL_SEARCH. The logic clock is the
input over eight.
"""

import math
from dataclasses import dataclass

import numpy as np

from .loop import PRESET_FRACTION, AnalogSide, bandwidth_ratio

LOGIC_DIVIDE = 8
PRESET_CYCLES = 8
QUIET_CYCLES = 16
CHECK_CYCLES = 32
RELEASE_CYCLES = 256
SETTLED_PS = 5.0
SETTLE_LIMIT_CYCLES = 2048
FAILED_US = 1000.0


@dataclass
class SearchResult:
    outcome: str
    band: int
    lock_time_s: float
    error_ps: float
    log: list


def run_search(fit, fin_mhz, vdd=None, analog=None):
    """Run the band search from reset release until lock or a reported failure.

    The lock time is the end of the false-lock check, or the first logic cycle after it
    where the phase error is within SETTLED_PS, whichever is later.
    """
    analog = analog or AnalogSide(fit, fin_mhz=fin_mhz, vdd=vdd)
    log = []
    retried = False
    band = 4
    while True:
        for _ in range(PRESET_CYCLES):
            flags = analog.advance(LOGIC_DIVIDE, band, preset=1, pump_en=0)
        log.append((analog.time_s, f"band {band} preset, s_sign {flags['s_sign']}"))
        if flags["s_sign"]:
            outcome = "FAIL_HIGH" if band == 4 else "FAIL_GAP"
            return SearchResult(outcome, band, analog.time_s, analog.error_ps, log)

        count, checking, outcome = 0, False, "timeout"
        for _ in range(RELEASE_CYCLES):
            flags = analog.advance(LOGIC_DIVIDE, band, preset=0, pump_en=1)
            if flags["vsrch"] or flags["vlo"]:
                outcome = "longer"
                break
            if checking and flags["s_harm"]:
                outcome = "false lock"
                break
            if flags["s_harm"] or flags["vhi"]:
                count, checking = 0, False
                continue
            count += 1
            if not checking and count == QUIET_CYCLES:
                count, checking = 0, True
            elif checking and count == CHECK_CYCLES:
                outcome = "lock"
                break

        log.append((analog.time_s, f"band {band} {outcome}"))
        if outcome == "longer":
            if band == 0:
                return SearchResult("FAIL_LOW", band, analog.time_s, analog.error_ps, log)
            band -= 1
        elif outcome == "lock":
            declared = analog.time_s
            for _ in range(SETTLE_LIMIT_CYCLES // LOGIC_DIVIDE):
                if analog.locked_ps(SETTLED_PS):
                    return SearchResult("LOCK", band, max(declared, analog.time_s), analog.error_ps, log)
                analog.advance(LOGIC_DIVIDE, band, preset=0, pump_en=1)
            return SearchResult("FALSE_LOCK", band, declared, analog.error_ps, log)
        elif retried:
            return SearchResult("FAIL_SEARCH", band, analog.time_s, analog.error_ps, log)
        else:
            retried = True
            band = 4


def band_edges_mhz(fit, low=400.0, high=800.0):
    """Input rates where the selected band changes: 1 / D(k, VC_SRCH) for each band."""
    edges = []
    for band in range(5):
        edge = 1e-6 / fit.delay(band, fit.trip("vsrch"))
        if low <= edge <= high:
            edges.append(edge)
    return edges


def lock_frequencies(fit, low=400.0, high=800.0, step=10.0):
    frequencies = set(np.round(np.arange(low, high + step / 2, step), 3))
    for edge in band_edges_mhz(fit, low, high):
        for offset in (0.998, 1.002):
            if low <= edge * offset <= high:
                frequencies.add(round(edge * offset, 3))
    return sorted(frequencies)


@dataclass
class WorstLock:
    time_us: float
    fin_mhz: float
    results: dict


def worst_lock_time(fit, frequencies=None):
    """Longest lock time over the input rates; a search that does not lock counts as
    FAILED_US."""
    results = {}
    worst = WorstLock(-1.0, math.nan, results)
    for fin in frequencies or lock_frequencies(fit):
        result = run_search(fit, fin)
        results[fin] = result
        time_us = result.lock_time_s * 1e6 if result.outcome == "LOCK" else FAILED_US
        if time_us > worst.time_us:
            worst.time_us, worst.fin_mhz = time_us, fin
    return worst


def selected_lock(fit, fin_mhz, vdd=None):
    """Band and lock vctrl that the search's rule selects for an input rate: the highest
    band with D(k, VC_SRCH) ≥ T, locked where D(k, vctrl) = T. None when no band reaches T
    inside [VC_SRCH, VC_PRE]."""
    period = 1e-6 / fin_mhz
    search_level = fit.trip("vsrch", vdd)
    preset_level = PRESET_FRACTION * (fit.vdd if vdd is None else vdd)
    for band in range(4, -1, -1):
        if fit.delay(band, search_level) < period:
            continue
        levels = np.linspace(search_level, preset_level, 400)
        delays = np.array([fit.delay(band, v) for v in levels])
        shorter = np.nonzero(delays <= period)[0]
        if shorter.size == 0:
            return None
        k = shorter[0]
        if k == 0:
            return band, float(levels[0])
        fraction = (delays[k - 1] - period) / (delays[k - 1] - delays[k])
        return band, float(levels[k - 1] + fraction * (levels[k] - levels[k - 1]))
    return None


@dataclass
class LoopGain:
    g_min: float
    g_max: float
    bw_ratio: float
    points: list


def loop_gain_extremes(fit, low=400.0, high=800.0, step=2.0):
    """g and the closed-loop bandwidth over input rate at every lock point the search selects."""
    points = []
    for fin in np.arange(low, high + step / 2, step):
        selected = selected_lock(fit, fin)
        if selected is None:
            continue
        band, level = selected
        g = fit.loop_gain(band, level)
        points.append((float(fin), band, level, g))
    if not points:
        raise ValueError("no input rate from 400 to 800 MHz has a lock point")
    gains = [point[3] for point in points]
    ratios = [bandwidth_ratio(min(max(g, 1e-9), 0.999)) for g in gains]
    return LoopGain(min(gains), max(gains), max(ratios), points)
