import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure

READ_BEFORE_EDGE = 20e-12
# A data edge further than this share of a period from the centre of the window belongs to no
# decision, as before the walking clock starts.
NEAREST_SHARE = 0.55
# Neighbouring decisions whose offsets differ by more than this share of a period sit on the
# window's wrap, where the walk jumps back, and show no change of the instant.
STEP_SHARE = 0.1


def decisions(wave, vdd, period):
    """Each harmonic sampler decision with the tap 2 crossings around it.

    For each tap 0 rising crossing that a c0d edge follows within a period, gives the tap 2
    rising and falling crossings nearest a quarter period after it, less that crossing, and
    s_harm just before the next c0d rising edge. The offsets then lie from about a quarter period
    before tap 0 to three quarters after it, the window in which a usable instant lies. Returns
    (rise offsets, fall offsets, readings).
    """
    time = wave["time"]
    clock = measure.crossings(time, wave["tap0"], 0.0, "rise")
    data_rise = measure.crossings(time, wave["tap2"], 0.0, "rise")
    data_fall = measure.crossings(time, wave["tap2"], 0.0, "fall")
    sampled = measure.crossings(time, wave["v(c0d)"], vdd / 2, "rise")
    if clock.size < 2 or data_rise.size == 0 or data_fall.size == 0:
        raise measure.MeasureError("tap 0 or tap 2 does not switch")
    rises, falls, read_times = [], [], []
    for start in clock:
        after = sampled[sampled > start]
        if after.size < 2 or after[0] - start > period:
            continue
        centre = start + period / 4
        rise = data_rise[np.abs(data_rise - centre).argmin()]
        fall = data_fall[np.abs(data_fall - centre).argmin()]
        if max(abs(rise - centre), abs(fall - centre)) > NEAREST_SHARE * period:
            continue
        rises.append(rise - start)
        falls.append(fall - start)
        read_times.append(after[1] - READ_BEFORE_EDGE)
    if len(rises) < 2:
        raise measure.MeasureError("fewer than two decisions have a tap 2 edge within half a period")
    readings = measure.logic_level(time, wave["v(s_harm)"], np.array(read_times), vdd)
    return np.array(rises), np.array(falls), readings


def flip(offsets, readings, before, after, period):
    """Offset at which the reading changes from `before` to `after`, midway between the two
    neighbouring decisions, as the walking edge comes later. Every such change must lie within
    a step of the others."""
    found = [(offsets[k] + offsets[k + 1]) / 2 for k in range(len(offsets) - 1)
             if readings[k] == before and readings[k + 1] == after
             and 0 < offsets[k + 1] - offsets[k] < STEP_SHARE * period]
    if not found:
        raise measure.MeasureError(f"the reading never changes from {before} to {after} as tap 2 walks")
    if max(found) - min(found) > STEP_SHARE * period:
        raise measure.MeasureError(f"the reading changes from {before} to {after} at "
                                   f"{min(found) * 1e12:.0f} ps and at {max(found) * 1e12:.0f} ps")
    return float(np.mean(found))


def instants(rises, falls, readings, period):
    """The instant as tap 2's rising crossing sees it, where the reading falls to 0 as that
    crossing walks later past it, and as its falling crossing sees it, where the reading rises
    to 1. Returns (rise instant, fall instant)."""
    return flip(rises, readings, 1, 0, period), flip(falls, readings, 0, 1, period)


def margins(rise, fall, period):
    """In true lock tap 2 rises half a period after tap 0 and fell as tap 0 rose, so the
    instant must come after that fall and before that rise. With the line at two periods tap 2
    rises with tap 0 and falls half a period later, so the instant must come after that rise and
    before that fall. Returns (lock margin, two-period margin)."""
    return min(period / 2 - rise, fall), min(rise, period / 2 - fall)


def reading_at(offsets, readings, target):
    """The reading of the decision whose offset lies nearest target."""
    return int(readings[np.abs(np.asarray(offsets) - target).argmin()])


def main():
    run_folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    period = 1e-6 / float(os.environ["SIGNOFF_FIN_MHZ"])
    wave = measure.read_wrdata(os.path.join(run_folder, "sampler"))
    rises, falls, readings = decisions(wave, vdd, period)
    rise, fall = instants(rises, falls, readings, period)
    lock, double = margins(rise, fall, period)
    measure.emit("instant_rise_ps", rise * 1e12)
    measure.emit("instant_fall_ps", fall * 1e12)
    measure.emit("lock_margin_ps", lock * 1e12)
    measure.emit("double_margin_ps", double * 1e12)
    measure.emit("margin_ps", min(lock, double) * 1e12)
    measure.emit("lock_reads_lock", 1 - reading_at(rises, readings, period / 2))
    measure.emit("double_reads_harmonic", reading_at(rises, readings, 0.0))

    clock = measure.crossings(wave["time"], wave["v(c0)"], vdd / 2, "rise")
    delayed = measure.crossings(wave["time"], wave["v(c0d)"], vdd / 2, "rise")
    _, gaps = measure.following_edges(clock, delayed, period)
    if gaps.size == 0:
        raise measure.MeasureError("no c0d edge within a period of a c0 edge")
    measure.emit("clock_delay_ps", gaps.mean() * 1e12)
    measure.emit("cpu_s", measure.analysis_seconds(run_folder))


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, KeyError, OSError, ValueError) as error:
        print(f"sampler: {error}", file=sys.stderr)
        sys.exit(1)
