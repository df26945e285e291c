import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure

CODES = 64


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


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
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

    # duty cycle over the last whole period of every slot, away from code changes
    time = data["time"]
    duty = [measure.duty_cycle_pct(time, data["v(lane)"], vdd / 2,
                                   start + (index + 1) * slot - 2 * period, start + (index + 1) * slot)
            for index in range(1, CODES + 1)]
    measure.emit("duty_min_pct", min(duty))
    measure.emit("duty_max_pct", max(duty))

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
