import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, ROOT)
import measure
from loop import SPICE_INIT, deck_band, environment
from loop_model import committed_fit, header, lock_level, run_spice

DECK = os.path.join(ROOT, "benches", "lanes.sp")
# cells of the deck that are built of library cells and so are not in the run's netlist
COMPOSITES = ("dll_line", "dll_core", "dll_top")
LANES = 4
# From the operating point the line and the lanes settle within about two cycles of the first
# input edge, so the lanes are read over the cycles after that.
FILL_CYCLES = 3
READ_CYCLES = 5
# A lane toggles every cycle when each of its rising edges follows the one before by a period
# within this share of it.
PERIOD_SHARE = 0.1


def lane_toggles(rises, period, start, stop):
    """1 when the lane rises once in every period between start and stop, else 0."""
    rises = np.asarray(rises, dtype=float)
    rises = rises[(rises >= start) & (rises <= stop)]
    cycles = int(round((stop - start) / period))
    if rises.size < cycles:
        return 0
    gaps = np.diff(rises)
    return int(bool(np.all(np.abs(gaps - period) <= PERIOD_SHARE * period)))


def lane_duty_pct(time, lane, vdd, start, stop):
    """Duty cycle over the whole periods between start and stop, or the share of time high for a
    lane that has stopped or gives more than one pulse a period."""
    try:
        return measure.duty_cycle_pct(time, lane, vdd / 2, start, stop)
    except measure.MeasureError:
        inside = (time >= start) & (time <= stop)
        if not np.any(inside):
            raise measure.MeasureError(f"no sample between {start:g} and {stop:g}") from None
        return 100.0 * float(np.mean(lane[inside] > vdd / 2))


def lane_rows(data, vdd):
    """Each lane's toggle flag and duty, then the least flag and the duty furthest from 50 %."""
    time = data["time"]
    period = float(np.median(data["v(period_probe)"]))
    start = float(np.median(data["v(read_probe)"]))
    if not 0 < period < time[-1] - start:
        raise measure.MeasureError(f"read window from {start:g} s is shorter than one period of {period:g} s")
    stop = float(time[-1])
    toggles, duties = [], []
    for lane in range(LANES):
        wave = data[f"v(lane{lane})"]
        toggles.append(lane_toggles(measure.crossings(time, wave, vdd / 2, "rise"), period, start, stop))
        duties.append(lane_duty_pct(time, wave, vdd, start, stop))
    for lane in range(LANES):
        measure.emit(f"lane{lane}_toggles", toggles[lane])
        measure.emit(f"lane{lane}_duty_pct", duties[lane])
    measure.emit("toggles_all", min(toggles))
    measure.emit("duty_error_max_pct", max(abs(duty - 50.0) for duty in duties))


def deck_text():
    """The lanes deck with the kit's header and the library cells of the run in place of its
    own includes of them."""
    lines = open(DECK).read().splitlines()
    composites = [f".include ip/{cell}.sp" for cell in COMPOSITES]
    body = [line.replace(".include benches/", f".include {ROOT}/benches/")
            .replace(".include ip/", f".include {ROOT}/ip/") for line in lines[1:]
            if not line.startswith(".include ip/") or line in composites]
    return header(lines[0], solver="klu") + "\n".join(body) + "\n"


def main():
    folder = environment("SIGNOFF_DIR")
    corner = environment("SIGNOFF_CORNER")
    vdd = measure._finite("SIGNOFF_VDD", environment("SIGNOFF_VDD"))
    fin_mhz = measure._finite("SIGNOFF_FIN_MHZ", environment("SIGNOFF_FIN_MHZ"))
    band = deck_band(fin_mhz, vdd)
    level = lock_level(committed_fit(corner, vdd), band, 1e-6 / fin_mhz)
    print(f"lanes: band {band}, vctrl {level:.4f} V from the committed fit of {corner}")
    with open(os.path.join(folder, "lanes.inc"), "w") as file:
        file.write(f".param fin_mhz={fin_mhz:g}\n.param band={band}\n.param vlock={level:.6f}\n"
                   f".param fill_cycles={FILL_CYCLES}\n.param read_cycles={READ_CYCLES}\n")
    with open(os.path.join(folder, ".spiceinit"), "w") as file:
        file.write(SPICE_INIT)
    run_spice(folder, "lanes", deck_text())
    data = measure.read_wrdata(os.path.join(folder, "lanes.txt"))
    for name in [f"v(lane{lane})" for lane in range(LANES)] + ["v(period_probe)", "v(read_probe)"]:
        if name not in data:
            raise measure.MeasureError(f"lanes.txt has no column {name}")
    measure.emit("band", band)
    lane_rows(data, vdd)
    measure.emit("cpu_s", measure.analysis_seconds(folder))


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, KeyError, ValueError) as error:
        print(f"lanes: {error}", file=sys.stderr)
        sys.exit(1)
