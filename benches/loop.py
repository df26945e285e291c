import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure

LOCK_CYCLES = 16
HOLD_CYCLES = 32
SETTLE_LIMIT = 200
LANE_CODES = (8, 24, 40, 56)


def environment(name):
    try:
        return os.environ[name]
    except KeyError:
        raise measure.MeasureError(f"{name} is not set") from None


def detector_delays(t0_edges, t4_edges, c0_edges, c4_edges, period):
    """Delay from c0 to c4 for each paired t0 and t4 edge, through each edge's own receiver."""
    early0, gap0 = measure.following_edges(t0_edges, c0_edges, period / 2)
    early4, gap4 = measure.following_edges(t4_edges, c4_edges, period / 2)
    if early0.size != len(t0_edges) or early4.size != len(t4_edges):
        raise measure.MeasureError("a tap edge has no receiver edge within half a period")
    return np.asarray(t4_edges) - np.asarray(t0_edges) + gap4 - gap0


def lane_phase_errors_lsb(t0_edges, lane_edges, codes, period, start, stop):
    """Each lane's mean edge less code x T/64 after the t0 edge before it, less the lanes' common latency.

    Phases are averaged as angles over the period, because a lane's latency plus its code can pass
    one period and wrap.
    """
    t0_edges = np.asarray(t0_edges, dtype=float)
    step = period / 64
    offsets = []
    for edges, code in zip(lane_edges, codes):
        edges = np.asarray(edges, dtype=float)
        edges = edges[(edges >= start) & (edges <= stop)]
        before = np.searchsorted(t0_edges, edges) - 1
        edges, before = edges[before >= 0], before[before >= 0]
        if edges.size == 0:
            raise measure.MeasureError(f"no edge of the lane at code {code} in the lock window")
        angles = 2 * np.pi * (edges - t0_edges[before] - code * step) / period
        offsets.append(np.exp(1j * angles).mean())
    latency = np.angle(np.mean(offsets))
    errors = [np.angle(offset * np.exp(-1j * latency)) * period / (2 * np.pi) / step for offset in offsets]
    return [float(error) for error in errors]


def lane_duty_pct(time, lane, vdd, start):
    """Duty cycle over whole periods, or the share of time high for a lane that has stopped."""
    try:
        return measure.duty_cycle_pct(time, lane, vdd / 2, start, time[-1])
    except measure.MeasureError:
        after = time >= start
        return 100.0 * float(np.mean(lane[after] > vdd / 2))


def main():
    run_folder = environment("SIGNOFF_DIR")
    vdd = float(environment("SIGNOFF_VDD"))
    period = 1e-6 / float(environment("SIGNOFF_FIN_MHZ"))
    wave = measure.read_wrdata(os.path.join(run_folder, "loop.txt"))
    time = wave["time"]

    # release and reference edges
    releases = measure.crossings(time, wave["v(preset)"], vdd / 2, "fall")
    if releases.size != 1:
        raise measure.MeasureError(f"expected one release, found {releases.size}")
    release = releases[0]
    taps = [measure.crossings(time, wave[f"t{k}"], 0.0, "rise") for k in range(5)]
    c0 = measure.crossings(time, wave["c0"], vdd / 2, "rise")
    c4 = measure.crossings(time, wave["c4"], vdd / 2, "rise")

    # phase error at the taps and at the detector inputs
    starts, delays = measure.chained_delays(taps, period / 2)
    keep = starts >= release
    starts, delays = starts[keep], delays[keep]
    tap_errors = (delays - period) * 1e12
    if tap_errors.size < LOCK_CYCLES + 1:
        raise measure.MeasureError("too few reference cycles after release")
    if starts[0] - release > period:
        raise measure.MeasureError("the first reference edge after release does not cross the line")

    measure.emit("start_error_ps", -tap_errors[0])
    measure.emit("spe_ps", tap_errors[-LOCK_CYCLES:].mean())
    measure.emit("tap_error_ps", tap_errors[-LOCK_CYCLES:].mean())
    try:
        pfd_delays = detector_delays(starts[-LOCK_CYCLES:], starts[-LOCK_CYCLES:] + delays[-LOCK_CYCLES:],
                                     c0, c4, period)
        measure.emit("pfd_error_ps", (pfd_delays.mean() - period) * 1e12)
    except measure.MeasureError as error:
        print(f"loop: no detector error: {error}", file=sys.stderr)
    measure.emit("reference_cycles", tap_errors.size)

    # lock window
    window_start = starts[-LOCK_CYCLES - 1]
    window_stop = starts[-1]

    # in-loop spacings
    for k in range(1, 5):
        spacing_starts, spacing = measure.following_edges(taps[k - 1], taps[k], period / 2)
        inside = (spacing_starts >= window_start) & (spacing_starts < window_stop)
        if not inside.any():
            raise measure.MeasureError(f"no spacing {k} in the lock window")
        measure.emit(f"spacing{k}_ps", spacing[inside].mean() * 1e12)
        measure.emit(f"spacing{k}_error_ps", (spacing[inside].mean() - period / 4) * 1e12)

    # lanes
    duties = [lane_duty_pct(time, wave[f"v(lane{k})"], vdd, window_start) for k in range(4)]
    for k, duty in enumerate(duties):
        measure.emit(f"duty_lane{k}_pct", duty)
    measure.emit("duty_min_pct", measure.most_negative(duties))
    measure.emit("duty_max_pct", measure.most_positive(duties))

    # A stopped lane has no phase, and the duty rows already fail it, so the run keeps its other
    # figures rather than ending here.
    try:
        lane_edges = [measure.crossings(time, wave[f"v(lane{k})"], vdd / 2, "rise") for k in range(4)]
        phase_errors = lane_phase_errors_lsb(taps[0], lane_edges, LANE_CODES, period, window_start, window_stop)
        for k, error in enumerate(phase_errors):
            measure.emit(f"lane{k}_phase_error_lsb", error)
        measure.emit("lane_phase_error_max_lsb", measure.most_positive([abs(error) for error in phase_errors]))
    except measure.MeasureError as error:
        print(f"loop: no lane phase: {error}", file=sys.stderr)

    # supply power in lock
    measure.emit("power_mw", measure.mean_power_mw(
        time, wave["supply"], vdd, window_start, window_stop))

    # logic clock
    logic_edges = measure.crossings(time, wave["v(clk_logic)"], vdd / 2, "rise")
    logic_edges = logic_edges[logic_edges >= release]
    if logic_edges.size < 3:
        raise measure.MeasureError("fewer than three logic clock edges after release")
    measure.emit("div_ratio", np.diff(logic_edges).mean() / period)

    # samplers, read just before each reference edge of the lock window
    reference = c0[(c0 > window_start) & (c0 <= window_stop + period / 2)]
    reading_times = reference - 0.05 * period
    harm = measure.logic_level(time, wave["v(s_harm)"], reading_times, vdd)
    sign = measure.logic_level(time, wave["v(s_sign)"], reading_times, vdd)
    measure.emit("samplers_in_lock", 1.0 - harm.mean())
    measure.emit("s_harm_high_share", harm.mean())
    measure.emit("s_sign_high_share", sign.mean())

    # rail flags and control voltage in lock
    final = time >= window_start
    measure.emit("vctrl_lock_v", wave["v(vctrl)"][final].mean())
    measure.emit("vlo_in_lock", float(wave["v(vlo)"][final].max() > vdd / 2))
    measure.emit("vhi_in_lock", float(wave["v(vhi)"][final].max() > vdd / 2))

    measure.emit("cpu_s", measure.analysis_seconds(run_folder))

    # an unsettled run prints the first cycle it cannot confirm, a lower bound over the limit
    settled, converged = measure.settle_or_bound(tap_errors, SETTLE_LIMIT, hold=HOLD_CYCLES, tail=LOCK_CYCLES)
    if not converged:
        print("loop: not settled within the run, settle_cycles is a lower bound", file=sys.stderr)
    measure.emit("settle_cycles", settled)


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
