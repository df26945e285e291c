import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, crossings, emit, read_wrdata

POINTS = {"lo": 0, "mid": 2, "hi": 4}
POINT_COUNT = 5


def held_currents(data, vdd, line):
    """Mean pump current over the second half of every interval where `line` is high.

    The mean is taken over time by the trapezoid rule, because trap integration leaves
    the current of the held vctrl node alternating between time points after each edge.
    """
    time = data["time"]
    rises = crossings(time, data[line], vdd / 2, "rise")
    falls = crossings(time, data[line], vdd / 2, "fall")
    currents = []
    for start in rises:
        later = falls[falls > start]
        if later.size == 0:
            raise MeasureError(f"{line} rises at {start:.3e} s and never falls")
        stop = later[0]
        window = (time >= (start + stop) / 2) & (time <= stop)
        if np.count_nonzero(window) < 5:
            raise MeasureError(f"too few samples while {line} is held")
        window_time = time[window]
        charge = np.trapezoid(data["pump_current"][window], window_time)
        currents.append(charge / (window_time[-1] - window_time[0]))
    return np.array(currents)


def main():
    run_folder = os.environ.get("SIGNOFF_DIR")
    if not run_folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    vdd = float(os.environ["SIGNOFF_VDD"])
    data = read_wrdata(os.path.join(run_folder, "pump.txt"))
    for name in ("v(up)", "v(dn)", "pump_current"):
        if name not in data:
            raise MeasureError(f"pump.txt has no column {name}")

    # up sources into vctrl and dn sinks from it, so their signs differ
    up = held_currents(data, vdd, "v(up)") * 1e6
    down = -held_currents(data, vdd, "v(dn)") * 1e6
    if up.size != POINT_COUNT or down.size != POINT_COUNT:
        raise MeasureError(f"expected {POINT_COUNT} up and dn intervals, got {up.size} and {down.size}")
    if np.any(up <= 0) or np.any(down <= 0):
        raise MeasureError("a pump current has the wrong sign")

    for label, index in POINTS.items():
        emit(f"i_up_ua_{label}", up[index])
        emit(f"i_dn_ua_{label}", down[index])
    mismatch = np.abs(up - down) / ((up + down) / 2) * 100
    emit("mismatch_max_pct", float(np.max(mismatch)))


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, ValueError) as error:
        print(f"pump.py: {error}", file=sys.stderr)
        sys.exit(1)
