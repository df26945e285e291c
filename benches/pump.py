import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, analysis_seconds, crossings, emit, most_positive, read_wrdata

BANDS = range(5)
POINTS = ("lo", "srch", "mid", "pre", "hi")
COLUMNS = ("v(vctrl)", "v(up)", "v(dn)", "v(en)", "v(xpump.dummy)", "pump_current")


def held_means(data, vdd, line, column):
    """Mean of a column over the second half of every interval where `line` is high.

    The mean is taken over time by the trapezoid rule, because trap integration leaves
    the current of the held vctrl node alternating between time points after each edge.
    """
    time = data["time"]
    rises = crossings(time, data[line], vdd / 2, "rise")
    falls = crossings(time, data[line], vdd / 2, "fall")
    means = []
    for start in rises:
        later = falls[falls > start]
        if later.size == 0:
            raise MeasureError(f"{line} rises at {start:.3e} s and never falls")
        stop = later[0]
        window = (time >= (start + stop) / 2) & (time <= stop)
        if np.count_nonzero(window) < 5:
            raise MeasureError(f"too few samples while {line} is held")
        window_time = time[window]
        area = np.trapezoid(data[column][window], window_time)
        means.append(area / (window_time[-1] - window_time[0]))
    return np.array(means)


def held_currents(data, vdd, line):
    return held_means(data, vdd, line, "pump_current")


def mismatch_pct(up, down):
    """Up against down at each point, as a share of their mean."""
    return np.abs(up - down) / ((up + down) / 2) * 100


def band_figures(data, vdd):
    """Up and down currents in uA at the held points with en high, the held current with en
    low, and the worst offset of the idle node from vctrl in mV while a current is held."""
    for name in COLUMNS:
        if name not in data:
            raise MeasureError(f"no column {name}")
    intervals = len(POINTS) + 1
    # up sources into vctrl and dn sinks from it, so their signs differ
    up = held_currents(data, vdd, "v(up)") * 1e6
    down = -held_currents(data, vdd, "v(dn)") * 1e6
    if up.size != intervals or down.size != intervals:
        raise MeasureError(f"expected {intervals} up and dn intervals, got {up.size} and {down.size}")
    enabled, disabled = slice(0, len(POINTS)), slice(len(POINTS), None)
    if np.any(up[enabled] <= 0) or np.any(down[enabled] <= 0):
        raise MeasureError("a pump current has the wrong sign")
    hold = most_positive(np.abs(np.concatenate([up[disabled], down[disabled]])))

    offsets = []
    for line in ("v(up)", "v(dn)"):
        offsets.append(held_means(data, vdd, line, "v(xpump.dummy)") - held_means(data, vdd, line, "v(vctrl)"))
    dummy_error = most_positive(np.abs(np.concatenate([offset[enabled] for offset in offsets]))) * 1e3
    return up[enabled], down[enabled], hold, dummy_error


def main():
    run_folder = os.environ.get("SIGNOFF_DIR")
    if not run_folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    vdd = float(os.environ["SIGNOFF_VDD"])

    mismatches, holds, dummy_errors = [], [], []
    for band in BANDS:
        data = read_wrdata(os.path.join(run_folder, f"pump_{band}"))
        try:
            up, down, hold, dummy_error = band_figures(data, vdd)
        except MeasureError as error:
            raise MeasureError(f"band {band}: {error}") from None
        for label, up_current, down_current in zip(POINTS, up, down):
            emit(f"i_up_ua_b{band}_{label}", up_current)
            emit(f"i_dn_ua_b{band}_{label}", down_current)
        mismatch = most_positive(mismatch_pct(up, down))
        emit(f"mismatch_b{band}_pct", mismatch)
        mismatches.append(mismatch)
        holds.append(hold)
        dummy_errors.append(dummy_error)

    emit("mismatch_max_pct", most_positive(mismatches))
    emit("hold_current_ua_max", most_positive(holds))
    emit("dummy_error_mv_max", most_positive(dummy_errors))
    emit("cpu_s", analysis_seconds(run_folder))


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, ValueError) as error:
        print(f"pump.py: {error}", file=sys.stderr)
        sys.exit(1)
