import csv
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure

FRACTION_LOW = 0.44
FRACTION_PRESET = 0.66
FRACTION_HIGH = 0.70
WINDOW = 0.006
POWER_FROM = 0.59
BANDS = range(5)
INVALID_CODES = (5, 6, 7)
CLAMP_FRACTIONS = (FRACTION_HIGH, FRACTION_PRESET, 0.55, FRACTION_LOW + 0.02)
SETTLE_CYCLES = 2.0
LEVEL_TOLERANCE_V = 1e-4


def input_period(code):
    return 1 / ((400 + 100 * min(code, 4)) * 1e6)


def line_chains(wave, period):
    """Start time and delay of each edge that crosses all four stages.

    Each stage's edge is the first one after the stage before it, within half a period, so
    the chains need no edge count from the start of the run.
    """
    time = wave["time"]
    taps = [measure.crossings(time, wave[f"t{k}"], 0.0, "rise") for k in range(5)]
    starts, delays = measure.chained_delays(taps, period / 2)
    if delays.size == 0:
        raise measure.MeasureError("no edge crossed the whole line")
    return starts, delays


def tuning_curve(wave, period, vdd):
    """Line delay against vctrl over vdd, one point for each edge that crosses all four stages."""
    time = wave["time"]
    starts, delays = line_chains(wave, period)
    return np.interp(starts, time, wave["v(vctrl)"]) / vdd, delays


def held_levels(time, vctrl, shortest):
    """Spans (begin, end, volts) of at least shortest seconds over which vctrl stays within
    LEVEL_TOLERANCE_V of one value."""
    spans = []
    begin = 0
    for index in range(1, time.size + 1):
        if index == time.size or abs(vctrl[index] - vctrl[begin]) > LEVEL_TOLERANCE_V:
            if time[index - 1] - time[begin] >= shortest:
                spans.append((float(time[begin]), float(time[index - 1]), float(vctrl[begin])))
            begin = index
    return spans


def ramp_curve(wave, period, vdd):
    """Line delay against vctrl over vdd on the ramp after the last held level, vctrl taken at
    each chain's first edge."""
    time, vctrl = wave["time"], wave["v(vctrl)"]
    spans = held_levels(time, vctrl, period)
    if not spans:
        raise measure.MeasureError("vctrl holds no level")
    starts, delays = line_chains(wave, period)
    after = starts > spans[-1][1]
    if not after.any():
        raise measure.MeasureError("no edge crossed the whole line on the ramp")
    return np.interp(starts[after], time, vctrl) / vdd, delays[after]


def joined(*curves):
    return tuple(np.concatenate(parts) for parts in zip(*curves))


def held_curve(wave, period, vdd):
    """Line delay against vctrl over vdd, read only on the levels that vctrl holds.

    A chain counts where it runs entirely inside one level and starts at least SETTLE_CYCLES
    after the level began, or after the line's first edge on the level held from the start.
    """
    time, vctrl = wave["time"], wave["v(vctrl)"]
    starts, delays = line_chains(wave, period)
    first_edge = starts[0]
    fractions, kept = [], []
    for begin, end, level in held_levels(time, vctrl, period):
        earliest = max(begin, first_edge) + SETTLE_CYCLES * period
        inside = (starts >= earliest) & (starts + delays <= end)
        fractions += [level / vdd] * int(inside.sum())
        kept += list(delays[inside])
    if not kept:
        raise measure.MeasureError("no held level gave a settled edge through the whole line")
    return np.array(fractions), np.array(kept)


def value_at(curve, fraction):
    """Mean delay of the points within WINDOW of a vctrl fraction, or None where there are none."""
    fractions, delays = curve
    near = np.abs(fractions - fraction) <= WINDOW
    return float(delays[near].mean()) if near.any() else None


def delay_range(curve):
    """Shortest and longest delay inside the matched range."""
    fractions, delays = curve
    inside = (fractions >= FRACTION_LOW - WINDOW) & (fractions <= FRACTION_HIGH + WINDOW)
    if not inside.any():
        raise measure.MeasureError("no point inside the matched range")
    return float(delays[inside].min()), float(delays[inside].max())


def overlap_pct(range_a, range_b):
    """Overlap of two delay ranges as a share of the narrower one; negative for a gap."""
    low = max(range_a[0], range_b[0])
    high = min(range_a[1], range_b[1])
    narrower = min(range_a[1] - range_a[0], range_b[1] - range_b[0])
    if narrower <= 0:
        raise measure.MeasureError(f"empty delay range in {range_a} or {range_b}")
    return 100 * (high - low) / narrower


def gain_ns_per_v(curve, low, high, vdd):
    """Magnitude of the slope of delay against vctrl between two fractions, in ns/V."""
    fractions, delays = curve
    inside = (fractions >= low) & (fractions <= high)
    if np.unique(fractions[inside]).size < 3:
        raise measure.MeasureError(f"fewer than three vctrl values between {low} and {high} of vdd")
    slope = np.polyfit(fractions[inside] * vdd, delays[inside], 1)[0]
    return abs(slope) * 1e9


def crossing_fraction(curve, delay):
    """Lowest-delay vctrl fraction at which the curve passes a delay, or None."""
    fractions, delays = curve
    order = np.argsort(fractions)[::-1]
    fractions, delays = fractions[order], delays[order]
    above = np.nonzero(delays >= delay)[0]
    if above.size == 0 or above[0] == 0:
        return None
    k = above[0]
    return float(np.interp(delay, [delays[k - 1], delays[k]], [fractions[k - 1], fractions[k]]))


def power_start(wave, vdd):
    """Time at which vctrl first falls to POWER_FROM of vdd, where the line's power window opens."""
    below = np.nonzero(wave["v(vctrl)"] <= POWER_FROM * vdd)[0]
    if below.size == 0:
        raise measure.MeasureError(f"vctrl never falls to {POWER_FROM} of vdd")
    return float(wave["time"][below[0]])


def clamp_error_ps(curves):
    """Largest delay difference in ps between each invalid code and code 4 at the clamp fractions.

    curves maps code 4 and each invalid code to the curve of its clamp run, all under one drive.
    """
    errors = []
    for code in INVALID_CODES:
        for fraction in CLAMP_FRACTIONS:
            a, b = value_at(curves[code], fraction), value_at(curves[4], fraction)
            if a is None or b is None:
                raise measure.MeasureError(f"code {code} or 4 has no point at {fraction} of vdd")
            errors.append(abs(a - b) * 1e12)
    return max(errors)


def main():
    run_folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    held, curves, clamp_curves = {}, {}, {}
    for code in BANDS:
        wave = measure.read_wrdata(os.path.join(run_folder, f"dline_{code}"))
        held[code] = held_curve(wave, input_period(code), vdd)
        curves[code] = joined(held[code], ramp_curve(wave, input_period(code), vdd))
        if code == 4:
            # line power while vctrl falls from POWER_FROM of vdd to the end of the ramp
            power = measure.mean_power_mw(
                wave["time"], wave["line_current"], vdd, power_start(wave, vdd), wave["time"][-1])
    for code in (4,) + INVALID_CODES:
        wave = measure.read_wrdata(os.path.join(run_folder, f"dline_clamp_{code}"))
        clamp_curves[code] = tuning_curve(wave, input_period(code), vdd)

    ranges = {code: delay_range(curves[code]) for code in BANDS}
    longest = ranges[0][1]
    shortest = value_at(held[4], FRACTION_HIGH)
    if shortest is None:
        raise measure.MeasureError("band 4 has no point at VC_HI")
    measure.emit("f_min_mhz", 1e-6 / longest)
    measure.emit("f_max_mhz", 1e-6 / shortest)
    overlaps = [overlap_pct(ranges[code], ranges[code + 1]) for code in range(4)]
    for code, overlap in enumerate(overlaps):
        measure.emit(f"overlap_b{code}_b{code + 1}_pct", overlap)
    measure.emit("overlap_min_pct", measure.most_negative(overlaps))

    # invalid codes against code 4 under the same drive
    measure.emit("clamp_error_ps", clamp_error_ps(clamp_curves))

    for code in BANDS:
        fractions = curves[code][0]
        bottom = max(FRACTION_LOW, float(fractions.min()))
        measure.emit(f"kdl_b{code}_hi", gain_ns_per_v(held[code], FRACTION_PRESET - WINDOW, FRACTION_HIGH + WINDOW, vdd))
        measure.emit(f"kdl_b{code}_lo", gain_ns_per_v(curves[code], bottom - WINDOW, bottom + 0.04, vdd))
        measure.emit(f"d_b{code}_hi_ps", ranges[code][0] * 1e12)
        measure.emit(f"d_b{code}_longest_ps", ranges[code][1] * 1e12)
        measure.emit(f"lowest_working_b{code}", float(fractions.min()))

    preset = value_at(held[4], FRACTION_PRESET)
    if preset is None:
        raise measure.MeasureError("band 4 has no point at VC_PRE")
    measure.emit("d_b4_pre_ps", preset * 1e12)
    lock = crossing_fraction(curves[4], 1.25e-9)
    if lock is not None:
        measure.emit("v_lock_800", lock * vdd)
    measure.emit("line_power_mw", power)

    with open(os.path.join(run_folder, "dline.csv"), "w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(["code", "vctrl_v", "delay_ps"])
        for code in range(8):
            for fraction, delay in zip(*(curves[code] if code in BANDS else clamp_curves[code])):
                writer.writerow([code, f"{fraction * vdd:.4f}", f"{delay * 1e12:.1f}"])

    measure.emit("cpu_s", measure.analysis_seconds(run_folder))


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, KeyError, OSError) as error:
        print(f"dline: {error}", file=sys.stderr)
        sys.exit(1)
