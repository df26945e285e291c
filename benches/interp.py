import os
import re
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, ROOT)
import measure
from loop import SPICE_INIT, environment
from loop_model import committed_fit, header, lock_level, run_spice

CODES = 64
# The duty window reaches a quarter period past the last two, because a lane edge can sit on
# its start: at tt and 400 MHz one 2 ps early left a single rising edge inside two periods.
DUTY_PERIODS = 2.25
DECK = os.path.join(ROOT, "benches", "interp.sp")
# Band 4 at 800 MHz and band 1 at 400 MHz, until the bench reads the band table (DR-13). Band 0,
# which the loop deck runs at 400 MHz, was tried and is recorded in doc/failures.rst.
BAND_HIGH = 4
BAND_LOW = 1
TRIM_LOW = 0.44
TRIM_HIGH = 0.70


def lane_edges_ps(data, vdd):
    time = data["time"]
    period = float(np.median(data["v(period_probe)"]))
    slot = float(np.median(data["v(slot_probe)"]))
    start = float(np.median(data["v(start_probe)"]))
    if not (0 < period < slot and start > 0):
        raise measure.MeasureError(f"timing probes out of order: period {period}, slot {slot}")
    if time[-1] < start + (CODES + 1) * slot - period:
        raise measure.MeasureError("the run stops before the wrap back to code 0")

    references = measure.differential_crossings(time, data["v(t0p)"], data["v(t0n)"], "rise")
    lanes = measure.crossings(time, data["v(lane)"], vdd / 2, "rise")

    # code 0 is read in the slot after the wrap, so the step from 63 is the real one. The lane
    # edge moves through a whole period as the codes go round, so it is read as a phase against
    # the t0 edge before it, from the last lane edge of the slot.
    edges = []
    for code in range(CODES):
        slot_index = CODES if code == 0 else code
        slot_end = start + (slot_index + 1) * slot
        inside = lanes[(lanes > slot_end - 2 * period) & (lanes <= slot_end)]
        if inside.size == 0:
            raise measure.MeasureError(f"code {code}: no lane edge in the last two periods of its slot")
        before = references[references <= inside[-1]]
        if before.size == 0:
            raise measure.MeasureError(f"code {code}: no t0 edge before the lane edge")
        edges.append(((inside[-1] - before[-1]) % period) * 1e12)
    return np.array(edges), period, slot, start


def slot_duties(time, lane, vdd, period, slot, start):
    """Lane duty cycle in each code slot after the first, over the whole periods of its last
    DUTY_PERIODS periods, away from the code change at the slot's start."""
    return [measure.duty_cycle_pct(time, lane, vdd / 2, start + (index + 1) * slot - DUTY_PERIODS * period,
                                   start + (index + 1) * slot)
            for index in range(1, CODES + 1)]


def choose_band(fin_mhz):
    return BAND_HIGH if fin_mhz > 600 else BAND_LOW


def trim_start(fit, band, fin_mhz):
    """First trial level and the fit's K_DL there, in V and s/V. The level is where the fit
    gives one period, or where the fitted band is longest if it never reaches one period,
    within the deck's trim range."""
    period = 1e-6 / fin_mhz
    low, high = TRIM_LOW * fit.vdd, TRIM_HIGH * fit.vdd
    level = min(max(lock_level(fit, band, period), low), high)
    gain = fit.gain(band, level)
    if fit.delay(band, level) < period - 1e-12:
        # Started from the bottom of the range, the trials at tt and 400 MHz in band 1 walked
        # into levels where the line's delay jumps by 150 ps, below the crossing that the loop
        # reaches from above. The slope at the peak is near zero, so the first step takes the
        # band's steepest fitted slope.
        levels = np.linspace(low, high, 500)
        level = float(levels[np.argmax([fit.delay(band, vctrl) for vctrl in levels])])
        gain = min(fit.gain(band, vctrl) for vctrl in fit.line_vctrl)
    if not gain < 0:
        raise measure.MeasureError(f"the fit's line has no falling slope at {level:.4f} V in band {band}")
    return level, gain


def deck_text():
    """The interp deck with the kit's header and the cells of the run in place of its own
    includes."""
    lines = open(DECK).read().splitlines()
    body = [line.replace(".include benches/", f".include {ROOT}/benches/") for line in lines[1:]
            if not line.startswith(".include ip/")]
    return header(lines[0]) + f".include {ROOT}/ip/dll_line.sp\n" + "\n".join(body) + "\n"


def trim_rows(run_folder):
    """The trim's figures as the deck printed them."""
    text = open(os.path.join(run_folder, "interp.log"), errors="replace").read()
    for name in ("vctrl_trim", "trim_error_ps", "trials"):
        found = re.findall(rf"^{name} = (\S+)", text, re.MULTILINE)
        if not found:
            raise measure.MeasureError(f"the interp deck printed no {name}")
        measure.emit("trim_trials" if name == "trials" else name, measure._finite(name, found[-1]))


def run(run_folder):
    corner = environment("SIGNOFF_CORNER")
    vdd = measure._finite("SIGNOFF_VDD", environment("SIGNOFF_VDD"))
    fin_mhz = measure._finite("SIGNOFF_FIN_MHZ", environment("SIGNOFF_FIN_MHZ"))
    fit = committed_fit(corner, vdd)
    band = choose_band(fin_mhz)
    level, gain = trim_start(fit, band, fin_mhz)
    print(f"interp: band {band}, first trial at {level:.4f} V from the committed fit of {corner}, "
          f"K_DL {gain * 1e9:.3f} ps/mV")
    measure.emit("band", band)
    with open(os.path.join(run_folder, "trim.inc"), "w") as file:
        file.write(f".param band={band}\n.param trim_guess={level:.6f}\n.param trim_gain={gain:.6e}\n")
    with open(os.path.join(run_folder, ".spiceinit"), "w") as file:
        file.write(SPICE_INIT)
    run_spice(run_folder, "interp", deck_text())
    trim_rows(run_folder)


def main():
    folder = environment("SIGNOFF_DIR")
    vdd = measure._finite("SIGNOFF_VDD", environment("SIGNOFF_VDD"))
    run(folder)
    data = measure.read_wrdata(os.path.join(folder, "interp.dat"))
    for name in ("v(t0p)", "v(t0n)", "v(lane)", "i(vdd_interp)", "i(vdd_lane)",
                 "v(period_probe)", "v(slot_probe)", "v(start_probe)"):
        if name not in data:
            raise measure.MeasureError(f"interp.dat has no column {name}")

    edges, period, slot, start = lane_edges_ps(data, vdd)
    period_ps = period * 1e12
    dnl = measure.dnl_lsb(edges, period_ps)
    inl = np.concatenate([[0.0], np.cumsum(dnl[:-1])])
    inl -= (inl.max() + inl.min()) / 2

    for value in dnl:
        measure.emit("dnl_lsb", value)
    measure.emit("dnl_worst_lsb", float(np.max(np.abs(dnl))))
    measure.emit("inl_worst_lsb", float(np.max(np.abs(inl))))
    measure.emit("monotonic", measure.monotonic(edges, period_ps))

    duty = slot_duties(data["time"], data["v(lane)"], vdd, period, slot, start)
    measure.emit("duty_min_pct", min(duty))
    measure.emit("duty_max_pct", max(duty))

    time = data["time"]
    stop = start + CODES * slot
    measure.emit("interp_power_mw", measure.mean_power_mw(time, data["i(vdd_interp)"], vdd, start, stop))
    measure.emit("lanebuf_power_mw", measure.mean_power_mw(time, data["i(vdd_lane)"], vdd, start, stop))
    measure.emit("cpu_s", measure.analysis_seconds(folder))


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, KeyError, ValueError) as error:
        print(f"interp: {error}", file=sys.stderr)
        sys.exit(1)
