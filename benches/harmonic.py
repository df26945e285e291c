import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure

PERIOD = 1.25e-9
READ_BEFORE_EDGE = 30e-12
DECISIONS = 4


def decisions(wave, vdd, period=PERIOD):
    """Sampler decisions of each c0 rising edge, paired with the line delay they saw.

    The samplers compare c2 with c0, so the delay they see is twice the delay from t0 to t2,
    and band 0 drives t2 well before its slow start reaches t4. Each decision is read just
    before the next c0 edge, and it is paired with the edge that reaches t2 nearest that c0
    edge. Returns (delays, sign, harm) arrays, one entry a decision.
    """
    time = wave["time"]
    clock = measure.crossings(time, wave["v(c0)"], vdd / 2, "rise")
    if clock.size < 2:
        raise measure.MeasureError("c0 has fewer than two rising edges")
    taps = [measure.crossings(time, wave[f"t{k}"], 0.0, "rise") for k in range(3)]
    starts, halves = measure.chained_delays(taps, 0.9 * period)
    if halves.size == 0:
        raise measure.MeasureError("no edge crossed the line to t2")
    delays = 2 * halves

    edges, read_times = clock[:-1], clock[1:] - READ_BEFORE_EDGE
    middles = starts + halves
    nearest = np.abs(middles[None, :] - edges[:, None]).argmin(axis=1)
    near = np.abs(middles[nearest] - edges) < period / 2
    sign = measure.logic_level(time, wave["v(s_sign)"], read_times, vdd)
    harm = measure.logic_level(time, wave["v(s_harm)"], read_times, vdd)
    return delays[nearest][near], sign[near], harm[near]


def sampling_delay(wave, vdd):
    """Mean delay from each c0 rising edge to the next c0d rising edge, the sampler offset."""
    time = wave["time"]
    clock = measure.crossings(time, wave["v(c0)"], vdd / 2, "rise")
    delayed = measure.crossings(time, wave["v(c0d)"], vdd / 2, "rise")
    _, gaps = measure.following_edges(clock, delayed, PERIOD / 2)
    if gaps.size == 0:
        raise measure.MeasureError("no c0d edge within half a period of a c0 edge")
    return float(gaps.mean())


def short_figures(delays, sign, harm, period=PERIOD):
    """The last DECISIONS decisions, where the line should be short of one period.

    Returns (mean delay, 1 when every one of them saw a delay below the period, 1 when s_sign
    read 0 in all, 1 when s_harm read 0 in all).
    """
    if delays.size < DECISIONS:
        raise measure.MeasureError(f"only {delays.size} decisions in the run")
    last = slice(-DECISIONS, None)
    return (float(delays[last].mean()), int(np.all(delays[last] < period)),
            int(not sign[last].any()), int(not harm[last].any()))


def double_figures(delays, sign, harm, period=PERIOD):
    """Decisions around the delay nearest two periods.

    Returns (that delay, 1 when the run's delays reach both sides of two periods, 1 when s_harm
    read 1 at that decision and its two neighbours, the mean of s_sign there).
    """
    if delays.size < 3:
        raise measure.MeasureError(f"only {delays.size} decisions in the run")
    target = 2 * period
    index = int(np.abs(delays - target).argmin())
    index = min(max(index, 1), delays.size - 2)
    around = slice(index - 1, index + 2)
    reached = int(delays.max() >= target and delays.min() <= target)
    return (float(delays[index]), reached, int(harm[around].all()), float(sign[around].mean()))


def main():
    run_folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    # A line that is not short of one period, or never reaches two periods, has not shown the
    # reading asked for, so the figure is 0 there whatever the sampler read.
    short = measure.read_wrdata(os.path.join(run_folder, "harmonic_short"))
    delay, reached, sign_clear, harm_clear = short_figures(*decisions(short, vdd))
    measure.emit("d_short_ps", delay * 1e12)
    measure.emit("short_reached", reached)
    if not reached:
        print(f"harmonic: the line is {delay * 1e12:.0f} ps, not short of one period",
              file=sys.stderr)
    measure.emit("short_reads_sign", sign_clear if reached else 0)
    measure.emit("short_reads_lock", harm_clear if reached else 0)
    measure.emit("delta_ps", sampling_delay(short, vdd) * 1e12)

    double = measure.read_wrdata(os.path.join(run_folder, "harmonic_double"))
    try:
        delay, reached, detected, sign_mean = double_figures(*decisions(double, vdd))
    except measure.MeasureError as error:
        print(f"harmonic: band 0 gives no decision at 800 MHz: {error}", file=sys.stderr)
        reached = detected = 0
    else:
        measure.emit("d_double_ps", delay * 1e12)
        measure.emit("harm_at_longest", detected)
        measure.emit("sign_at_longest", sign_mean)
        if not reached:
            print(f"harmonic: the line reaches only {delay * 1e12:.0f} ps, short of two periods",
                  file=sys.stderr)
    measure.emit("double_reached", reached)
    measure.emit("harmonic_detected", detected if reached else 0)

    measure.emit("cpu_s", measure.analysis_seconds(run_folder))


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, KeyError, OSError) as error:
        print(f"harmonic: {error}", file=sys.stderr)
        sys.exit(1)
