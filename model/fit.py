"""Fit of the loop model from the block decks that benches/loop_model.py runs.

    python3 -m model.fit RUN_FOLDER [--line LINE_FOLDER] [--out FILE]

reads the results in RUN_FOLDER (the sign-off run folder of the bench model at one corner)
and the line decks in LINE_FOLDER (that of the bench line_fit at the same corner, by default
RUN_FOLDER), and writes the fit, by default to model/fits/CORNER.json. The corner, supply and
temperature come from the runs' header.spice.

A fresh fit agrees with the committed one when every line delay is within 3 %, every pump
current within 5 % or 2 uA, every rail trip within 10 mV, the filter capacitance within 3 %,
and the detector reset and the harmonic sampler's instant δ within 20 ps each (TOLERANCE).
"""

import argparse
import json
import os
import re
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure
import sampler

BANDS = range(5)
LEVEL_TOLERANCE = 1e-3
STEP_MARGIN = 50e-12
HYSTERESIS = 0.1
GENERATOR = "python3 -m model.fit RUN_FOLDER, from the block decks of benches/loop_model.py"
SAMPLER_FIN_MHZ = 800.0
# the ladder's taps as fractions of vdd
DEFAULT_TRIPS = {"vlo": 0.372222, "vsrch": 0.45, "vhi": 0.727778}

# tolerances of a fresh fit against the committed one
TOLERANCE = {
    "delay_pct": 3.0,
    "current_pct": 5.0,
    "current_floor_ua": 2.0,
    "trip_mv": 10.0,
    "filter_pct": 3.0,
    "reset_ps": 20.0,
    "sampler_instant_ps": 20.0,
}


def clean_rises(time, value, share=HYSTERESIS):
    """Rising zero crossings of a differential tap, each counted only after the tap has been
    below −share of its swing since the last one, so that ringing near zero adds none."""
    threshold = share * np.abs(value).max()
    crossings = measure.crossings(time, value, 0.0, "rise")
    kept, armed, index = [], False, 0
    below = value < -threshold
    for crossing in crossings:
        while index < time.size and time[index] < crossing:
            armed = armed or below[index]
            index += 1
        if armed:
            kept.append(crossing)
            armed = False
    return np.array(kept)


def line_curve(path, period, vdd):
    """Line delay D = (t1 − t0) + 3 (t2 − t1) at each level of the vctrl staircase, from the
    last edge that crosses both stages within the level. The levels are found from vctrl
    itself, and a level that no edge crossed takes its neighbour's delay."""
    wave = measure.read_wrdata(path)
    for name in ("t0", "t1", "t2", "v(vctrl)"):
        if name not in wave:
            raise measure.MeasureError(f"{path} has no column {name}")
    time, vctrl = wave["time"], wave["v(vctrl)"]
    for name in ("t0", "t1", "t2"):
        if np.abs(wave[name]).max() > vdd:
            raise measure.MeasureError(f"{path}: {name} swings past the supply, so the line is not running")
    levels = np.unique(np.round(vctrl[np.abs(np.gradient(vctrl, time)) * period < LEVEL_TOLERANCE], 4))
    levels = levels[np.concatenate(([True], np.diff(levels) > 10 * LEVEL_TOLERANCE))]
    if levels.size < 4:
        raise measure.MeasureError(f"{path}: vctrl holds {levels.size} levels, fewer than four")

    taps = [clean_rises(time, wave[f"t{k}"]) for k in range(3)]
    starts, first = measure.chained_delays(taps[:2], period / 2)
    delays = np.full(levels.size, np.nan)
    for start, delay in zip(starts, first):
        second = taps[2][(taps[2] > start + delay) & (taps[2] < start + delay + period / 2)]
        if second.size == 0:
            continue
        # the next step must still be STEP_MARGIN away when the edge leaves S2
        begin, end = np.interp([start, second[0] + STEP_MARGIN], time, vctrl)
        level = np.argmin(np.abs(levels - begin))
        if abs(begin - levels[level]) < LEVEL_TOLERANCE and abs(end - levels[level]) < LEVEL_TOLERANCE:
            # later edges overwrite earlier ones, so each level keeps its last
            delays[level] = delay + 3 * (second[0] - start - delay)
    return levels, fill_gaps(delays)


def fill_gaps(values):
    """Grid points with no delay take their nearest neighbour's, so the line holds its last
    measured delay where it stopped."""
    valid = np.nonzero(np.isfinite(values))[0]
    if valid.size < 3:
        raise measure.MeasureError("fewer than three points of the tuning curve hold a delay")
    index = np.arange(values.size)
    nearest = valid[np.abs(index[:, None] - valid[None, :]).argmin(axis=1)]
    return values[nearest]


def pump_curves(run_folder):
    up, down, grid = [], [], None
    for band in BANDS:
        for side, store, sign in (("up", up, 1.0), ("dn", down, -1.0)):
            path = os.path.join(run_folder, f"pump_{band}_{side}")
            data = measure.read_wrdata(path, scale=None)
            if "v(vctrl)" not in data or "pump_current" not in data:
                raise measure.MeasureError(f"{path} lacks v(vctrl) or pump_current")
            if grid is None:
                grid = data["v(vctrl)"]
            elif data["v(vctrl)"].size != grid.size or np.any(np.abs(data["v(vctrl)"] - grid) > 1e-6):
                raise measure.MeasureError(f"{path} is not on the sweep of the other pump files")
            current = sign * data["pump_current"] * 1e6
            if np.median(current) <= 0:
                raise measure.MeasureError(f"{path}: the pump current has the wrong sign")
            store.append(current)
    return grid, np.array(up), np.array(down)


def trip_fractions(run_folder, vdd):
    """vlo and vsrch trip as vctrl falls and vhi as it rises. A flag the rail monitor does
    not have yet keeps its planned trip."""
    rising = measure.read_wrdata(os.path.join(run_folder, "railmon_up"), scale=None)
    falling = measure.read_wrdata(os.path.join(run_folder, "railmon_down"), scale=None)
    trips, measured = {}, []
    for name, data, direction in (("vlo", falling, "rise"), ("vsrch", falling, "rise"),
                                  ("vhi", rising, "rise")):
        column = f"v({name})"
        if column not in data:
            trips[name] = DEFAULT_TRIPS[name]
            continue
        # the sweep runs down in the falling file, so its flags rise along the file
        position = np.arange(data[column].size, dtype=float)
        found = measure.crossings(position, data[column], vdd / 2, direction)
        if found.size != 1:
            raise measure.MeasureError(f"{name} changes {found.size} times over its sweep")
        trips[name] = float(np.interp(found[0], position, data["v(vctrl)"])) / vdd
        measured.append(name)
    return trips, measured


def filter_capacitance_pf(run_folder):
    path = os.path.join(run_folder, "filter.txt")
    try:
        text = open(path).read()
    except OSError as error:
        raise measure.MeasureError(f"cannot read {path}: {error}") from None
    found = re.search(r"capacitance\s*=\s*(\S+)", text)
    if not found:
        raise measure.MeasureError(f"{path} gives no capacitance")
    value = measure._finite("filter capacitance", found.group(1)) * 1e12
    if not 0.1 < value < 100:
        raise measure.MeasureError(f"filter capacitance {value} pF is not plausible")
    return value


def reset_time(run_folder, vdd):
    """Detector pulse width with ref and fb together, its reset time, over the second half of
    the run."""
    wave = measure.read_wrdata(os.path.join(run_folder, "timing"))
    half = wave["time"][-1] / 2
    widths = []
    for line in ("v(up)", "v(dn)"):
        rises = measure.crossings(wave["time"], wave[line], vdd / 2, "rise")
        falls = measure.crossings(wave["time"], wave[line], vdd / 2, "fall")
        rises = rises[rises > half]
        for rise in rises:
            after = falls[falls > rise]
            if after.size:
                widths.append(after[0] - rise)
    if len(widths) < 4:
        raise measure.MeasureError("the detector gave fewer than four pulses")
    return float(np.mean(widths)) * 1e12


def sampler_instant(run_folder, vdd):
    """The harmonic sampler's instant δ after t0, as t2's rising crossing sees it, from the
    sampler deck at SAMPLER_FIN_MHZ."""
    period = 1e-6 / SAMPLER_FIN_MHZ
    wave = measure.read_wrdata(os.path.join(run_folder, "sampler"))
    rise, _ = sampler.instants(*sampler.decisions(wave, vdd, period), period)
    return rise * 1e12


def run_conditions(run_folder):
    path = os.path.join(run_folder, "header.spice")
    try:
        text = open(path).read()
    except OSError as error:
        raise measure.MeasureError(f"cannot read {path}: {error}") from None
    corner = re.search(r"^\*\s*(\S+)", text)
    vdd = re.search(r"^\.param vdd\s*=\s*(\S+)", text, re.MULTILINE)
    temp = re.search(r"^\.temp\s+(\S+)", text, re.MULTILINE)
    if not (corner and vdd and temp):
        raise measure.MeasureError(f"{path} names no corner, vdd or temperature")
    return corner.group(1), float(vdd.group(1)), float(temp.group(1))


def line_section(line_folder, vdd):
    """The line's tuning curves from the line decks of one corner, with the input period each
    level was read at, from line_periods.json. The decks read every level at the period at
    which the line locks there, within 400 to 800 MHz, so edges are chained within half of the
    longest period."""
    path = os.path.join(line_folder, "line_periods.json")
    try:
        periods = json.load(open(path))
        periods = [[float(value) for value in periods[str(band)]] for band in BANDS]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise measure.MeasureError(f"cannot read the line's periods from {path}: {error!r}") from None
    rows, grid = [], None
    for band in BANDS:
        grid, row = line_curve(os.path.join(line_folder, f"line_{band}"), max(periods[band]), vdd)
        if len(periods[band]) != row.size:
            raise measure.MeasureError(f"band {band} has {len(periods[band])} periods for {row.size} levels")
        rows.append(row)
    return {"vctrl_v": [round(v, 5) for v in grid],
            "delay_ps": [[round(d * 1e12, 2) for d in row] for row in rows],
            "period_ps": [[round(p * 1e12, 1) for p in reversed(band_periods)] for band_periods in periods]}


def build(run_folder, corner, vdd, temp, line=None):
    """The fit from the block decks in run_folder, with the line's curves from its line decks
    unless line gives them."""
    if line is None:
        line = line_section(run_folder, vdd)
    pump_grid, up, down = pump_curves(run_folder)
    trips, measured = trip_fractions(run_folder, vdd)
    reset_ps = reset_time(run_folder, vdd)
    instant_ps = sampler_instant(run_folder, vdd)
    return {
        "generated": GENERATOR,
        "corner": corner,
        "vdd": vdd,
        "temp_c": temp,
        "line": line,
        "pump": {"vctrl_v": [round(v, 5) for v in pump_grid],
                 "up_ua": [[round(i, 4) for i in row] for row in up],
                 "down_ua": [[round(i, 4) for i in row] for row in down]},
        "railmon": {**{name: round(value, 5) for name, value in trips.items()},
                    "measured": measured},
        "filter_pf": round(filter_capacitance_pf(run_folder), 4),
        "reset_ps": round(reset_ps, 2),
        "sampler_instant_ps": round(instant_ps, 2),
    }


def _relative(a, b):
    a, b = np.asarray(a, dtype=float), np.asarray(b, dtype=float)
    return np.abs(a - b) / np.maximum(np.abs(b), 1e-30)


def compare_line(fresh, committed):
    """Differences of fresh tuning curves from the committed ones beyond TOLERANCE, as text."""
    try:
        if fresh["vctrl_v"] != committed["vctrl_v"]:
            return ["line vctrl grids differ"]
        delay = _relative(fresh["delay_ps"], committed["delay_ps"]) * 100
    except (KeyError, TypeError, ValueError) as error:
        return [f"line section is incomplete or garbled: {error!r}"]
    if delay.shape != (len(BANDS), len(fresh["vctrl_v"])):
        return [f"line delays have the shape {delay.shape}"]
    if delay.max() > TOLERANCE["delay_pct"]:
        return [f"line delay differs by up to {delay.max():.1f} %"]
    return []


def compare(fresh, committed):
    """Differences of a fresh fit from the committed one beyond TOLERANCE, as text."""
    differences = []
    try:
        if fresh["corner"] != committed["corner"]:
            return [f"corner {fresh['corner']} against {committed['corner']}"]
        differences += compare_line(fresh["line"], committed["line"])
        if fresh["pump"]["vctrl_v"] != committed["pump"]["vctrl_v"]:
            return differences + ["pump vctrl grids differ"]
        for key in ("up_ua", "down_ua"):
            a = np.asarray(fresh["pump"][key], dtype=float)
            b = np.asarray(committed["pump"][key], dtype=float)
            excess = np.abs(a - b) - np.maximum(TOLERANCE["current_pct"] / 100 * np.abs(b),
                                                TOLERANCE["current_floor_ua"])
            if excess.max() > 0:
                differences.append(f"pump {key} differs by up to {np.abs(a - b).max():.2f} uA")
        for name in ("vlo", "vsrch", "vhi"):
            shift = abs(fresh["railmon"][name] - committed["railmon"][name]) * fresh["vdd"] * 1e3
            if shift > TOLERANCE["trip_mv"]:
                differences.append(f"{name} trip moved {shift:.1f} mV")
        if _relative(fresh["filter_pf"], committed["filter_pf"]) * 100 > TOLERANCE["filter_pct"]:
            differences.append("filter capacitance differs")
        for key, limit in (("reset_ps", TOLERANCE["reset_ps"]),
                           ("sampler_instant_ps", TOLERANCE["sampler_instant_ps"])):
            if abs(fresh[key] - committed[key]) > limit:
                differences.append(f"{key} differs by {abs(fresh[key] - committed[key]):.1f} ps")
    except (KeyError, TypeError, ValueError) as error:
        return [f"fit file is incomplete or garbled: {error!r}"]
    return differences


def agrees(fresh, committed_path):
    """(True, []) when the fresh fit agrees with the committed fit file within TOLERANCE."""
    try:
        with open(committed_path) as file:
            committed = json.load(file)
    except (OSError, json.JSONDecodeError) as error:
        return False, [f"cannot read {committed_path}: {error}"]
    differences = compare(fresh, committed)
    return not differences, differences


def main():
    parser = argparse.ArgumentParser(prog="python3 -m model.fit")
    parser.add_argument("run_folder")
    parser.add_argument("--line", help="run folder of the line decks, when they ran apart")
    parser.add_argument("--out")
    arguments = parser.parse_args()
    corner, vdd, temp = run_conditions(arguments.run_folder)
    line = None
    if arguments.line:
        if run_conditions(arguments.line) != (corner, vdd, temp):
            raise measure.MeasureError(f"{arguments.line} ran at other conditions than {arguments.run_folder}")
        line = line_section(arguments.line, vdd)
    fit = build(arguments.run_folder, corner, vdd, temp, line)
    out = arguments.out or os.path.join(ROOT, "model", "fits", f"{corner}.json")
    with open(out, "w") as file:
        json.dump(fit, file, indent=1)
        file.write("\n")
    print(f"wrote {out}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        print(f"model.fit: {error}", file=sys.stderr)
        sys.exit(1)
