import math
import os
import re

import numpy as np


class MeasureError(Exception):
    pass


class NotSettled(MeasureError):
    pass


def _array(name, values):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds a value that is not finite")
    return array


def _waveform(time, value):
    time = _array("time", time)
    value = _array("value", value)
    if time.size != value.size:
        raise MeasureError(f"time has {time.size} points but the value has {value.size}")
    if time.size < 2:
        raise MeasureError("a waveform needs at least two points")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not in order")
    return time, value


def _finite(name, number):
    try:
        number = float(number)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a number: {number!r}") from None
    if not math.isfinite(number):
        raise MeasureError(f"{name} is not finite: {number!r}")
    return number


# reading ngspice wrdata

def read_wrdata(path, scale="time"):
    """Read a file that ngspice `wrdata` wrote under `set wr_vecnames` and
    `set wr_singlescale`, and return its columns by vector name in file order.

    The first column must be named `scale` (pass scale=None to accept any name).
    """
    path = os.fspath(path)
    try:
        with open(path, encoding="ascii", errors="replace") as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None

    rows = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not rows:
        raise MeasureError(f"{path}: file is empty")

    header_line, names = rows[0]
    if scale is not None and names[0] != scale:
        raise MeasureError(
            f"{path}: first column is {names[0]!r}, expected {scale!r} "
            "(was the file written with wr_vecnames?)")
    if len(set(names)) != len(names):
        raise MeasureError(
            f"{path}: repeated column names {names} (was the file written with wr_singlescale?)")
    if len(rows) < 2:
        raise MeasureError(f"{path}: header without data rows")

    data = np.empty((len(rows) - 1, len(names)))
    for index, (number, fields) in enumerate(rows[1:]):
        if len(fields) != len(names):
            raise MeasureError(
                f"{path}:{number}: {len(fields)} fields where the header names {len(names)}")
        try:
            data[index] = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {' '.join(fields)!r}") from None
    if not np.all(np.isfinite(data)):
        row = int(np.nonzero(~np.all(np.isfinite(data), axis=1))[0][0])
        raise MeasureError(f"{path}:{rows[row + 1][0]}: value that is not finite")
    if scale == "time" and np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time is not in order")

    return {name: data[:, column].copy() for column, name in enumerate(names)}


# edges

def crossings(time, value, level, direction):
    """Times at which value crosses level, by linear interpolation between samples.

    direction is 'rise', 'fall' or 'both'. A sample exactly at the level counts as above it.
    """
    if direction not in ("rise", "fall", "both"):
        raise MeasureError(f"direction must be 'rise', 'fall' or 'both', not {direction!r}")
    time, value = _waveform(time, value)
    offset = value - _finite("level", level)

    above = offset >= 0
    rising = ~above[:-1] & above[1:]
    falling = above[:-1] & ~above[1:]
    if direction == "rise":
        selected = rising
    elif direction == "fall":
        selected = falling
    else:
        selected = rising | falling

    index = np.nonzero(selected)[0]
    before = offset[index]
    after = offset[index + 1]
    fraction = before / (before - after)
    return time[index] + fraction * (time[index + 1] - time[index])


def differential_crossings(time, vp, vn, direction):
    """Zero crossings of vp - vn. 'rise' is vp going above vn."""
    vp = _array("vp", vp)
    vn = _array("vn", vn)
    if vp.size != vn.size:
        raise MeasureError(f"vp has {vp.size} points but vn has {vn.size}")
    return crossings(time, vp - vn, 0.0, direction)


def following_edges(early_edges, late_edges, limit_s):
    """Each early edge with the first late edge after it, kept where the gap is below limit_s.

    Returns (early times, gaps) in seconds.
    """
    early = _array("early_edges", early_edges)
    late = _array("late_edges", late_edges)
    limit = _finite("limit_s", limit_s)
    if np.any(np.diff(late) <= 0):
        raise MeasureError("late edges are not in order")
    index = np.searchsorted(late, early, side="right")
    valid = index < late.size
    early, index = early[valid], index[valid]
    gap = late[index] - early
    near = gap < limit
    return early[near], gap[near]


def chained_delays(edge_lists, limit_s):
    """Delay through a chain of stages, one stage at a time.

    For each edge of the first list, each next list gives its first edge after the one
    before, and that step must be shorter than limit_s. Only chains complete to the last
    list are kept, so no edge count from the start of the run is needed. Returns (start
    times, total delays) in seconds.
    """
    lists = [_array(f"edge list {k}", edges) for k, edges in enumerate(edge_lists)]
    if len(lists) < 2:
        raise MeasureError("a chain needs at least two edge lists")
    limit = _finite("limit_s", limit_s)
    start = lists[0]
    edge = start.copy()
    complete = np.ones(start.size, dtype=bool)
    for later in lists[1:]:
        if np.any(np.diff(later) <= 0):
            raise MeasureError("edges are not in order")
        if later.size == 0:
            return start[:0], start[:0]
        index = np.searchsorted(later, edge, side="right")
        found = index < later.size
        following = np.where(found, later[np.minimum(index, later.size - 1)], np.inf)
        complete &= found & (following - edge < limit)
        edge = np.where(complete, following, edge)
    return start[complete], edge[complete] - start[complete]


def settle_cycles(errors_ps, band_ps=5.0, hold=32, tail=16):
    """First index n from which every error stays within band_ps of the mean of the
    last `tail` errors, with at least `hold` errors after index n."""
    errors = _array("errors_ps", errors_ps)
    if band_ps <= 0 or hold < 0 or tail < 1:
        raise MeasureError(f"bad settling limits band_ps={band_ps} hold={hold} tail={tail}")
    if errors.size < tail:
        raise NotSettled(f"{errors.size} errors, fewer than the tail of {tail}")

    final = errors[-tail:].mean()
    outside = np.nonzero(np.abs(errors - final) > band_ps)[0]
    first = int(outside[-1]) + 1 if outside.size else 0
    after = errors.size - 1 - first
    if after < hold:
        raise NotSettled(
            f"within {band_ps} ps of {final:.3f} ps only from index {first}, "
            f"{after} errors after it where {hold} are needed")
    return first


def settle_or_bound(errors_ps, limit, band_ps=5.0, hold=32, tail=16):
    """settle_cycles, or for a run that ends unsettled the first cycle it cannot confirm.

    That bound is returned only where it already exceeds limit, so that a run too short to
    decide raises instead of passing. Returns (cycles, settled).
    """
    try:
        return settle_cycles(errors_ps, band_ps, hold, tail), True
    except NotSettled as error:
        bound = len(errors_ps) - hold
        if bound <= limit:
            raise NotSettled(f"{error}, and the run is too short to show more than {limit} cycles") from None
        return bound, False


def analysis_seconds(run_folder):
    """CPU seconds of every ngspice analysis in the run, from the run's log.

    A deck that runs several analyses resets between them and prints `rusage time` after each,
    because ngspice reports only the analysis since the last reset.
    """
    path = os.path.join(run_folder, "run.log")
    try:
        text = open(path, errors="replace").read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    found = re.findall(r"Total analysis time \(seconds\) = (\S+)", text)
    if not found:
        raise MeasureError(f"{path} gives no analysis time")
    return sum(_finite("analysis time", value) for value in found)


# waveform figures

def duty_cycle_pct(time, value, level, start, stop):
    """High time over period, in percent, for the whole periods (rising edge to
    rising edge) that lie between start and stop."""
    start = _finite("start", start)
    stop = _finite("stop", stop)
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    rises = rises[(rises >= start) & (rises <= stop)]
    if rises.size < 2:
        raise MeasureError(
            f"fewer than two rising edges between {start:g} and {stop:g}, so no whole period")

    high = 0.0
    for rise, next_rise in zip(rises[:-1], rises[1:]):
        fall = falls[(falls > rise) & (falls < next_rise)]
        if fall.size != 1:
            raise MeasureError(f"{fall.size} falling edges in the period from {rise:g}")
        high += fall[0] - rise
    return 100.0 * high / (rises[-1] - rises[0])


def _window_mean(time, value, start, stop):
    time, value = _waveform(time, value)
    start = _finite("start", start)
    stop = _finite("stop", stop)
    if not start < stop:
        raise MeasureError(f"window start {start:g} is not before stop {stop:g}")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(
            f"window {start:g} to {stop:g} is outside the waveform, {time[0]:g} to {time[-1]:g}")

    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate(([np.interp(start, time, value)], value[inside],
                              [np.interp(stop, time, value)]))
    area = np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(points))
    return area / (stop - start)


def mean_power_mw(time, supply_current, vdd, start, stop):
    """Mean power in mW that a supply delivers over start to stop.

    supply_current is the source's branch current as ngspice writes it, i(vdd), which
    is negative while the source delivers power. The result is -vdd times its time
    average, so a supply that feeds the circuit reads positive. A negative result means
    the current was passed already negated, and raises MeasureError.
    """
    vdd = _finite("vdd", vdd)
    current = _window_mean(time, supply_current, start, stop)
    power = -vdd * current * 1e3
    if power < 0:
        raise MeasureError(
            f"mean power {power:.6g} mW is negative: pass i(vdd) as ngspice writes it, not -i(vdd)")
    return power


# interpolator steps

def _steps_ps(edge_times_ps, period_ps):
    edges = _array("edge_times_ps", edge_times_ps)
    period = _finite("period_ps", period_ps)
    if period <= 0:
        raise MeasureError(f"period must be positive, got {period!r}")
    if edges.size < 2:
        raise MeasureError("need the edges of at least two codes")
    steps = np.mod(np.roll(edges, -1) - edges, period)
    return np.where(steps > period / 2, steps - period, steps), period


def dnl_lsb(edge_times_ps, period_ps):
    """DNL of each step from code k to code k+1, the last step being the wrap from
    code N-1 back to code 0. Each step is taken modulo the period into
    (-period/2, period/2], and LSB = period / N with N = len(edge_times_ps)."""
    steps, period = _steps_ps(edge_times_ps, period_ps)
    lsb = period / steps.size
    return steps / lsb - 1.0


def monotonic(edge_times_ps, period_ps):
    """1 when every step, the wrap included, is positive, else 0."""
    steps, _ = _steps_ps(edge_times_ps, period_ps)
    return int(np.all(steps > 0))


# logic readings

def logic_level(time, value, at_times, vdd):
    """0 or 1 for each of at_times, reading value against vdd/2."""
    time, value = _waveform(time, value)
    at_times = _array("at_times", np.atleast_1d(at_times))
    threshold = _finite("vdd", vdd) / 2
    if np.any(at_times < time[0]) or np.any(at_times > time[-1]):
        raise MeasureError("a reading time lies outside the waveform")
    return (np.interp(at_times, time, value) > threshold).astype(int)


# picking a figure

def _values(values):
    try:
        flat = np.ravel(np.asarray(values, dtype=float))
    except (TypeError, ValueError) as error:
        raise MeasureError(f"values are not numeric: {error}") from None
    array = _array("values", flat)
    if array.size == 0:
        raise MeasureError("no values to pick from")
    return array


def most_negative(values):
    return float(_values(values).min())


def most_positive(values):
    return float(_values(values).max())


# output

def emit(name, value):
    """Print `name = value` for the sign-off tool."""
    if not name or any(character.isspace() or character == "=" for character in name):
        raise MeasureError(f"bad figure name {name!r}")
    if isinstance(value, (bool, np.bool_)):
        text = str(int(value))
    elif isinstance(value, (int, np.integer)):
        text = str(int(value))
    else:
        text = repr(_finite(name, value))
    print(f"{name} = {text}", flush=True)
