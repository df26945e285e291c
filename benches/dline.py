import csv
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, emit, read_wrdata  # noqa: E402

FRACTION_LOW = 0.44
FRACTION_PRESET = 0.66
FRACTION_HIGH = 0.70
BANDS = range(5)
INVALID_CODES = (5, 6, 7)
PERIOD_800_NS = 1.25


def load_table(path):
    columns = read_wrdata(path, scale="point")
    names = ("band_code", "control", "line_delay", "input_period", "line_power", "tap_swing")
    for name in names:
        if name not in columns:
            raise MeasureError(f"{path}: no column {name}")
    code = np.rint(columns["band_code"]).astype(int)
    if sorted(set(code)) != list(range(8)):
        raise MeasureError(f"{path}: codes {sorted(set(code))} are not 0 to 7")
    counts = {c: int(np.sum(code == c)) for c in range(8)}
    if len(set(counts.values())) != 1 or counts[0] < 3:
        raise MeasureError(f"{path}: uneven or short sweep {counts}")
    return {
        "code": code,
        "vctrl": columns["control"],
        "delay_ns": columns["line_delay"] * 1e9,
        "power_mw": np.abs(columns["line_power"]) * 1e3,
        "swing": columns["tap_swing"],
    }


def band_curve(table, code, vdd):
    # a failed measurement leaves the delay at zero or on a level far outside one period
    select = table["code"] == code
    vctrl = table["vctrl"][select]
    delay = table["delay_ns"][select]
    order = np.argsort(vctrl)
    vctrl, delay = vctrl[order], delay[order]
    if np.any(delay <= 0) or np.any(np.diff(delay) >= 0):
        raise MeasureError(f"code {code}: delay is not positive and falling with vctrl: "
                           f"{np.round(delay, 3).tolist()}")
    for fraction in (FRACTION_LOW, FRACTION_PRESET, FRACTION_HIGH):
        if not np.any(np.isclose(vctrl, fraction * vdd, atol=2e-3)):
            raise MeasureError(f"code {code}: no point at {fraction} of vdd")
    return vctrl, delay, table["power_mw"][select][order]


def at(vctrl, values, level):
    return float(np.interp(level, vctrl, values))


def overlap_pct(range_a, range_b):
    low = max(range_a[0], range_b[0])
    high = min(range_a[1], range_b[1])
    narrower = min(range_a[1] - range_a[0], range_b[1] - range_b[0])
    return 100.0 * (high - low) / narrower


def end_slopes(vctrl, delay):
    low = abs((delay[1] - delay[0]) / (vctrl[1] - vctrl[0]))
    high = abs((delay[-1] - delay[-2]) / (vctrl[-1] - vctrl[-2]))
    return low, high


def figures(table, vdd):
    curves = {code: band_curve(table, code, vdd) for code in range(8)}
    vc_low, vc_preset, vc_high = (f * vdd for f in (FRACTION_LOW, FRACTION_PRESET, FRACTION_HIGH))

    ranges = {}
    for band in BANDS:
        vctrl, delay, _ = curves[band]
        ranges[band] = (at(vctrl, delay, vc_high), at(vctrl, delay, vc_low))

    result = {
        "f_min_mhz": 1e3 / ranges[0][1],
        "f_max_mhz": 1e3 / ranges[4][0],
        "overlap_min_pct": min(overlap_pct(ranges[b], ranges[b + 1]) for b in range(4)),
    }

    vctrl4, delay4, power4 = curves[4]
    clamp = 0.0
    for code in INVALID_CODES:
        vctrl, delay, _ = curves[code]
        if not np.allclose(vctrl, vctrl4):
            raise MeasureError(f"code {code} was swept at other control voltages than code 4")
        clamp = max(clamp, float(np.max(np.abs(delay - delay4))) * 1e3)
    result["clamp_error_ps"] = clamp

    for band in BANDS:
        vctrl, delay, _ = curves[band]
        low, high = end_slopes(vctrl, delay)
        result[f"kdl_b{band}_lo"] = low
        result[f"kdl_b{band}_hi"] = high

    result["d_b4_pre_ps"] = at(vctrl4, delay4, vc_preset) * 1e3

    # band 4 falls with vctrl, so interpolate vctrl against the reversed curve
    if delay4[-1] <= PERIOD_800_NS <= delay4[0]:
        v_lock = float(np.interp(PERIOD_800_NS, delay4[::-1], vctrl4[::-1]))
        result["v_lock_800"] = v_lock
        result["line_power_mw"] = at(vctrl4, power4, v_lock)
        slopes = np.abs(np.diff(delay4) / np.diff(vctrl4))
        centres = (vctrl4[1:] + vctrl4[:-1]) / 2
        result["kdl_lock_800"] = float(np.interp(v_lock, centres, slopes))
    else:
        print(f"band 4 does not reach {PERIOD_800_NS} ns inside the range", file=sys.stderr)
    return result


def write_csv(table, path):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "vctrl", "delay_ps"])
        for code, vctrl, delay in zip(table["code"], table["vctrl"], table["delay_ns"]):
            writer.writerow([int(code), f"{vctrl:.4f}", f"{delay * 1e3:.2f}"])


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        table = load_table(os.path.join(folder, "dline_raw"))
        result = figures(table, vdd)
    except (KeyError, ValueError) as error:
        print(f"dline: bad environment: {error}", file=sys.stderr)
        return 1
    except MeasureError as error:
        print(f"dline: {error}", file=sys.stderr)
        return 1
    write_csv(table, os.path.join(folder, "dline.csv"))
    for name, value in result.items():
        emit(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
