import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure

# These repeat the schedule and thresholds of railmon.sp and must change with it.
SETTLE = 0.3e-6
RAMP = 4e-6
HOLD = 200e-9
STEPS = 3 * SETTLE + 2 * RAMP
READ_BEFORE = 10e-9
DELAY_LIMIT = 50e-9

# flag, threshold as a fraction of vdd, and whether the flag is high below the threshold
FLAGS = (
    ("vlo", 0.372222, True),
    ("vsrch", 0.45, True),
    ("vhi", 0.727778, False),
)


def ramp_trips(time, vctrl, flag, vdd, below):
    """vctrl where a flag asserts on the slow ramps, and where it releases.

    A flag that is high below its threshold asserts on the falling ramp and releases on the
    rising one, and a flag high above it does the opposite. Each ramp must hold exactly one
    edge. Its direction is left to flag_errors, so that a flag of the wrong sense still gives
    its trip points.
    """
    falling = (time >= SETTLE) & (time <= SETTLE + RAMP)
    rising = (time >= 2 * SETTLE + RAMP) & (time <= 2 * SETTLE + 2 * RAMP)
    trips = {}
    for name, window in (("assert", falling if below else rising), ("release", rising if below else falling)):
        edges = measure.crossings(time[window], flag[window], vdd / 2, "both")
        if edges.size != 1:
            raise measure.MeasureError(f"expected one {name} edge on its ramp, found {edges.size}")
        trips[name] = float(np.interp(edges[0], time, vctrl))
    return trips["assert"], trips["release"]


def flag_errors(time, vctrl, flag, vdd, fraction, below):
    """Readings against the level that vctrl holds, at the bottom and top of the ramps
    and at the end of every step."""
    at_times = [2 * SETTLE + RAMP - READ_BEFORE, STEPS - READ_BEFORE]
    at_times += [STEPS + (k + 1) * HOLD - READ_BEFORE for k in range(9)]
    readings = measure.logic_level(time, flag, at_times, vdd)
    levels = np.interp(at_times, time, vctrl)
    expected = (levels < fraction * vdd) if below else (levels > fraction * vdd)
    return int(np.count_nonzero(readings != expected.astype(int)))


def step_delays(time, vctrl, flag, vdd, fraction):
    """Delay from each step of vctrl across the threshold to the flag's edge, out and back."""
    after = time >= STEPS
    steps = measure.crossings(time[after], vctrl[after], fraction * vdd, "both")
    edges = measure.crossings(time[after], flag[after], vdd / 2, "both")
    delays = []
    for start in steps:
        later = edges[(edges > start) & (edges < start + DELAY_LIMIT)]
        if later.size == 0:
            raise measure.MeasureError(f"no flag edge within {DELAY_LIMIT * 1e9:.0f} ns of the step at {start:.3e} s")
        delays.append(later[0] - start)
    if len(delays) < 2:
        raise measure.MeasureError(f"expected two steps across the threshold, found {len(delays)}")
    return np.array(delays)


def main():
    run_folder = os.environ.get("SIGNOFF_DIR")
    if not run_folder:
        raise measure.MeasureError("SIGNOFF_DIR is not set")
    vdd = float(os.environ["SIGNOFF_VDD"])
    data = measure.read_wrdata(os.path.join(run_folder, "railmon.txt"))
    time, vctrl = data["time"], data["v(vctrl)"]

    trips = {}
    errors = 0
    for name, fraction, below in FLAGS:
        flag = data[f"v({name})"]
        errors += flag_errors(time, vctrl, flag, vdd, fraction, below)
        trip, release = ramp_trips(time, vctrl, flag, vdd, below)
        trips[name] = trip
        measure.emit(f"{name}_trip_v", trip)
        measure.emit(f"{name}_trip_fraction", trip / vdd)
        measure.emit(f"{name}_hysteresis_mv", abs(release - trip) * 1e3)
        measure.emit(f"{name}_delay_ns", measure.most_positive(step_delays(time, vctrl, flag, vdd, fraction)) * 1e9)

    measure.emit("flag_errors", errors)
    measure.emit("search_margin_mv", (trips["vsrch"] - trips["vlo"]) * 1e3)
    measure.emit("cpu_s", measure.analysis_seconds(run_folder))


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, KeyError, ValueError) as error:
        print(f"railmon.py: {error}", file=sys.stderr)
        sys.exit(1)
