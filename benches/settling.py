import os
import sys
from typing import NamedTuple

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure

BAND_SHARE = 0.02
MOVE_MIN_V = 1e-3
DELAY_MOVE_MIN_S = 1e-12
POINTS_PER_PERIOD = 200


class Response(NamedTuple):
    move_v: float
    settle_cycles: float
    overshoot_pct: float
    rings: int


def cumulative_area(time, value):
    return np.concatenate(([0.0], np.cumsum(0.5 * (value[1:] + value[:-1]) * np.diff(time))))


def mean_between(time, area, start, stop):
    """Mean of a waveform from start to stop, from its cumulative area."""
    if start < time[0] or stop > time[-1]:
        raise measure.MeasureError(
            f"window {start:g} to {stop:g} is outside the waveform, {time[0]:g} to {time[-1]:g}")
    return (np.interp(stop, time, area) - np.interp(start, time, area)) / (stop - start)


def step_response(time, vbp, period, t_step, t_end):
    """Move, settling, overshoot and ringing of vbp after a step of vctrl at t_step, held to t_end.

    vbp is read as its mean over one input period centred on each point. The mean takes out the
    line's ripple on vbp, about 0.5 mV peak to peak and wider than 2 % of a 20 mV step's move,
    and it is what an edge sees, since an edge takes about one period through the line.
    """
    time, vbp = np.asarray(time, dtype=float), np.asarray(vbp, dtype=float)
    area = cumulative_area(time, vbp)
    v_before = mean_between(time, area, t_step - period, t_step)
    v_final = mean_between(time, area, t_end - 2 * period, t_end)
    move = v_final - v_before
    if abs(move) < MOVE_MIN_V:
        raise measure.MeasureError(
            f"vbp moves {move * 1e3:.3f} mV at {t_step:g}, under {MOVE_MIN_V * 1e3:g} mV")
    band = BAND_SHARE * abs(move)
    # A first-order tail lies about its drift a cycle times its time constant in cycles from its
    # end, so a drift of a quarter of the band a cycle leaves more than the band for a tail
    # slower than four cycles.
    for end, where in ((t_step, "before the step"), (t_end, "at the end of the hold")):
        drift = abs(mean_between(time, area, end - period, end)
                    - mean_between(time, area, end - 2 * period, end - period))
        if drift > band / 4:
            raise measure.NotSettled(
                f"vbp still moves {drift * 1e3:.3f} mV a cycle {where} at {t_step:g}, "
                f"over a quarter of the band of {band * 1e3:.3f} mV")

    grid = np.arange(t_step, t_end - period / 2, period / POINTS_PER_PERIOD)
    smooth = (np.interp(grid + period / 2, time, area)
              - np.interp(grid - period / 2, time, area)) / period
    # error is beyond v_final in the direction of the move where positive
    error = np.sign(move) * (smooth - v_final)
    outside = np.nonzero(np.abs(error) > band)[0]
    if outside.size and grid[outside[-1]] >= t_end - 2 * period:
        raise measure.NotSettled(
            f"vbp is still outside {band * 1e3:.3f} mV of its final value in the last two cycles "
            f"of the hold after the step at {t_step:g}")
    if outside.size == 0:
        settled_at = t_step
    else:
        last = outside[-1]
        a, b = abs(error[last]) - band, abs(error[last + 1]) - band
        settled_at = grid[last] + a / (a - b) * (grid[last + 1] - grid[last])

    passed = np.nonzero(error >= 0)[0]
    rings = int(passed.size > 0 and bool(np.any(error[passed[0]:] < -band)))
    overshoot = max(0.0, float(error.max())) / abs(move) * 100
    return Response(float(move), (settled_at - t_step) / period, overshoot, rings)


def first_edge_ratio(starts, delays, period, t_step, t_end):
    """Line delay change at the first edge after the step over its settled change, or None
    where the line drops edges about the step, as it does near VC_SRCH at ss_hot.

    The delay before is the mean of the chains that start in the last two cycles before the
    step and end before it, the settled delay that of the chains in the last two cycles of the
    hold.
    """
    ends = starts + delays
    before = (starts >= t_step - 2 * period) & (ends <= t_step)
    settled = (starts >= t_end - 2 * period) & (ends <= t_end)
    after = np.nonzero(starts > t_step)[0]
    if not before.any() or not settled.any() or after.size == 0:
        return None
    d_before = delays[before].mean()
    d_settled = delays[settled].mean()
    d_first = delays[after[0]]
    if abs(d_settled - d_before) < DELAY_MOVE_MIN_S:
        raise measure.MeasureError(
            f"the line delay moves {(d_settled - d_before) * 1e12:.3f} ps after the step at "
            f"{t_step:g}, too little to read")
    return float((d_first - d_before) / (d_settled - d_before))
