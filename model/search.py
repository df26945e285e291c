"""The sequencer's band search run on the model, and the loop gain at every lock point
that the search can select.

The search follows the sequencer of the logic. It starts at band 4 and presets vctrl to
VC_PRE for PRESET_CYCLES logic cycles. A 1 on s_sign at the end of the preset reports
FAIL_HIGH in band 4 and is a failed attempt (FAIL_GAP) in a longer band. The pump is then
released. vsrch or vlo moves the search to the next longer band (k − 1), and in band 0 it is
a failed attempt (FAIL_LOW). s_harm or vhi restarts the count of QUIET_CYCLES clean logic
cycles, after which CHECK_CYCLES more of the false-lock check give lock. s_harm during the
check, or RELEASE_CYCLES without lock, is a failed attempt (FAIL_SEARCH). For RELEASE_CYCLES
after lock, the confirmation window, vsrch or vlo still moves the search to the next longer
band, and LOSS_CYCLES flagged cycles are a failed attempt (FAIL_SEARCH). The first failed
attempt restarts the search from band 4 and the second is reported. A reported failure is
retried after RETRY_CYCLES in preset, one pass at a time. The logic clock is the input over
eight.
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
LOSS_CYCLES = 8
RETRY_CYCLES = 1024
SETTLED_PS = 5.0
SETTLE_LIMIT_CYCLES = 2048
FAILED_US = 1000.0
RULE_POINTS = 400


@dataclass
class SearchResult:
    outcome: str
    band: int
    lock_time_s: float
    error_ps: float
    log: list


def _release(analog, band):
    """One release in `band` until the search leaves it: "longer", "false lock", "timeout",
    or "lock" with the time of the declaration."""
    count, checking = 0, False
    for _ in range(RELEASE_CYCLES):
        flags = analog.advance(LOGIC_DIVIDE, band, preset=0, pump_en=1)
        if flags["vsrch"] or flags["vlo"]:
            return "longer"
        if checking and flags["s_harm"]:
            return "false lock"
        if flags["s_harm"] or flags["vhi"]:
            count, checking = 0, False
            continue
        count += 1
        if not checking and count == QUIET_CYCLES:
            count, checking = 0, True
        elif checking and count == CHECK_CYCLES:
            return "lock"
    return "timeout"


def _confirm(analog, band):
    """The confirmation window after lock: "longer", "loss", or "confirmed" with the first
    time in it at which the line stood within SETTLED_PS of T (None if never)."""
    flagged, settled_at = 0, None
    for _ in range(RELEASE_CYCLES):
        if settled_at is None and analog.locked_ps(SETTLED_PS):
            settled_at = analog.time_s
        flags = analog.advance(LOGIC_DIVIDE, band, preset=0, pump_en=1)
        if flags["vsrch"] or flags["vlo"]:
            return "longer", None
        flagged = flagged + 1 if flags["s_harm"] or flags["vhi"] else 0
        if flagged == LOSS_CYCLES:
            return "loss", None
    return "confirmed", settled_at


def run_search(fit, fin_mhz, vdd=None, analog=None, retries=0):
    """Run the band search from reset release until a confirmed lock or a reported failure,
    and after a reported failure retry it up to `retries` times.

    The lock time is the declaration of the lock that the window confirms, or the first
    logic cycle after it where the phase error is within SETTLED_PS, whichever is later.
    """
    analog = analog or AnalogSide(fit, fin_mhz=fin_mhz, vdd=vdd)
    log = []
    retried = False
    band = 4
    while True:
        for _ in range(PRESET_CYCLES):
            flags = analog.advance(LOGIC_DIVIDE, band, preset=1, pump_en=0)
        log.append((analog.time_s, f"band {band} preset, s_sign {flags['s_sign']}"))
        failure = None
        if flags["s_sign"]:
            failure = "FAIL_HIGH" if band == 4 else "FAIL_GAP"
        else:
            outcome = _release(analog, band)
            declared = analog.time_s
            if outcome == "lock":
                outcome, settled_at = _confirm(analog, band)
                log.append((declared, f"band {band} lock"))
            log.append((analog.time_s, f"band {band} {outcome}"))
            if outcome == "confirmed":
                if settled_at is not None:
                    return SearchResult("LOCK", band, max(declared, settled_at), analog.error_ps, log)
                for _ in range(SETTLE_LIMIT_CYCLES // LOGIC_DIVIDE):
                    if analog.locked_ps(SETTLED_PS):
                        return SearchResult("LOCK", band, analog.time_s, analog.error_ps, log)
                    analog.advance(LOGIC_DIVIDE, band, preset=0, pump_en=1)
                return SearchResult("FALSE_LOCK", band, declared, analog.error_ps, log)
            if outcome == "longer" and band > 0:
                band -= 1
                continue
            failure = "FAIL_LOW" if outcome == "longer" else "FAIL_SEARCH"

        if not retried and failure != "FAIL_HIGH":
            retried, band = True, 4
            continue
        if retries == 0:
            return SearchResult(failure, band, analog.time_s, analog.error_ps, log)
        retries -= 1
        log.append((analog.time_s, f"{failure} reported, retry in {RETRY_CYCLES} cycles"))
        for _ in range(RETRY_CYCLES):
            analog.advance(LOGIC_DIVIDE, band, preset=1, pump_en=0)
        retried, band = True, 4


def monitor(analog, band, cycles):
    """Runs a confirmed lock in `band` for `cycles` logic cycles as the sequencer's monitor
    does, and returns the cycle of the first loss of lock (LOSS_CYCLES flagged cycles of
    s_harm, vlo or vhi), or None. vsrch is not read after the confirmation window."""
    flagged = 0
    for cycle in range(cycles):
        flags = analog.advance(LOGIC_DIVIDE, band, preset=0, pump_en=1)
        flagged = flagged + 1 if flags["s_harm"] or flags["vlo"] or flags["vhi"] else 0
        if flagged == LOSS_CYCLES:
            return cycle
    return None


@dataclass
class RuleOutcome:
    outcome: str
    band: int
    level: float


def search_rule(fit, fin_mhz, vdd=None, start_band=4):
    """Outcome that the search's rule gives for an input rate, from the curves alone.

    From the start band down, a band whose D at VC_PRE is T or more ends the search
    (FAIL_HIGH in the start band, FAIL_GAP below it). Otherwise the loop runs down from
    VC_PRE and locks where D first reaches T, and a band in which D stays short of T down
    to VC_SRCH passes the search on to the next longer band. Band 0 without such a point
    gives FAIL_LOW. Returns the outcome, the band, and the lock level (None for a failure).
    """
    period = 1e-6 / fin_mhz
    search_level = fit.trip("vsrch", vdd)
    preset_level = PRESET_FRACTION * (fit.vdd if vdd is None else vdd)
    levels = np.linspace(preset_level, search_level, RULE_POINTS)
    for band in range(start_band, -1, -1):
        if fit.delay(band, preset_level) >= period:
            return RuleOutcome("FAIL_HIGH" if band == start_band else "FAIL_GAP", band, None)
        delays = np.array([fit.delay(band, level) for level in levels])
        reached = np.nonzero(delays >= period)[0]
        if reached.size:
            k = reached[0]
            fraction = (period - delays[k - 1]) / (delays[k] - delays[k - 1])
            return RuleOutcome("LOCK", band, float(levels[k - 1] + fraction * (levels[k] - levels[k - 1])))
    return RuleOutcome("FAIL_LOW", 0, None)


def band_edges_mhz(fit, low=400.0, high=800.0):
    """Input rates where the selected band changes: 1 / D for the longest delay of each band
    between VC_SRCH and VC_PRE, which is D(k, VC_SRCH) on a monotonic curve."""
    levels = np.linspace(fit.trip("vsrch"), PRESET_FRACTION * fit.vdd, RULE_POINTS)
    edges = []
    for band in range(5):
        edge = 1e-6 / max(fit.delay(band, level) for level in levels)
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
    """Band and lock vctrl that the search's rule selects for an input rate, or None when
    the rule ends in a failure (see search_rule)."""
    rule = search_rule(fit, fin_mhz, vdd)
    if rule.outcome != "LOCK":
        return None
    return rule.band, rule.level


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
