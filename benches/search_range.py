import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, ROOT)
import dline
import measure

LONGEST_BAND = 0
SHORTEST_BAND = 4
# Each pass drives band 0 at the period that the pass before read, so the second pass runs
# within a few percent of the rate at which the band locks at VC_SRCH. A run whose line carried
# no edge is not a pass, and the next runs twice as slowly. At 1.71 V and -40 C band 0 carried
# no edge at VC_SRCH at 400 or 200 MHz.
PASSES = 2
MOST_RUNS = 5
HOLD_CYCLES = 8


def start_period(fit, volts):
    """Period of the first pass in band 0: the committed fit's delay at the level, or 400 MHz
    where the corner has no committed fit."""
    if fit is None:
        return dline.PERIOD_LONGEST
    return dline.held_period(fit.delay(LONGEST_BAND, volts))


def next_period(period, delay):
    """Period of the next pass: the delay just read, held no shorter than at 800 MHz. A line that
    carried no edge is driven twice as slowly."""
    if delay is None:
        return 2 * period
    return dline.held_period(delay)


def lock_rate_delay(run, period):
    """Period and delay of the last of PASSES runs in which the line carried an edge, each
    driven at the delay of the one before, and the number of runs. run(period, index) gives the
    delay read, or None."""
    passes, delay = [], None
    for index in range(MOST_RUNS):
        if index:
            period = next_period(period, delay)
        delay = run(period, index)
        if delay is not None:
            passes.append((period, delay))
            if len(passes) == PASSES:
                break
    if not passes:
        raise measure.MeasureError(f"no edge crossed the line in {MOST_RUNS} runs, the last driven at "
                                   f"{period * 1e12:.1f} ps")
    return passes[-1] + (index + 1,)


def held_level(name, volts, period):
    levels = [dline.Level(name, volts, period, HOLD_CYCLES, 0.0, 0)]
    return levels, dline.level_times(levels)


def read_delay(folder, levels, times):
    wave = measure.read_wrdata(os.path.join(folder, "dline"))
    level, time = levels[0], times[0]
    return dline.delay_before(wave, level.period, min(time.end, wave["time"][-1]))


def run_level(folder, name, band, volts, period, vdd):
    levels, times = held_level(name, volts, period)
    dline.run_deck(folder, f"search_range_{name}", levels, times, [(0.0, band)], vdd, 0.0)
    return read_delay(folder, levels, times)


def main():
    from loop_model import committed_fit
    run_folder = os.environ["SIGNOFF_DIR"]
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = measure._finite("SIGNOFF_VDD", os.environ["SIGNOFF_VDD"])
    try:
        fit = committed_fit(corner, vdd)
    except (measure.MeasureError, ValueError) as error:
        print(f"search_range: {error}, so band 0 is first driven at 400 MHz", flush=True)
        fit = None
    search = dline.FRACTION_SEARCH * vdd
    preset = dline.FRACTION_PRESET * vdd

    # band 0 at VC_SRCH, at the rate at which it locks there
    def run_search(period, index):
        delay = run_level(os.path.join(run_folder, f"search_{index}"), f"search_{index}", LONGEST_BAND,
                          search, period, vdd)
        found = "no edge" if delay is None else f"delay {delay * 1e12:.1f} ps"
        print(f"search_range: band 0 at VC_SRCH, run {index}, driven at {period * 1e12:.1f} ps, {found}", flush=True)
        return delay

    period, delay, runs = lock_rate_delay(run_search, start_period(fit, search))
    measure.emit("search_runs", runs)
    measure.emit("d_b0_search_ps", delay * 1e12)
    measure.emit("period_b0_search_ps", period * 1e12)
    measure.emit("rate_error_pct", 100 * (delay - period) / period)
    measure.emit("f_min_mhz", 1e-6 / delay)

    # band 4 at VC_PRE, where the search starts, at 800 MHz
    folder = os.path.join(run_folder, "preset")
    delay = run_level(folder, "preset", SHORTEST_BAND, preset, dline.PERIOD_SHORTEST, vdd)
    if delay is None:
        raise measure.MeasureError("no edge crossed band 4 at VC_PRE at 800 MHz")
    measure.emit("d_b4_preset_ps", delay * 1e12)
    measure.emit("f_max_mhz", 1e-6 / delay)

    folders = [f"search_{index}" for index in range(runs)] + ["preset"]
    measure.emit("cpu_s", sum(measure.analysis_seconds(os.path.join(run_folder, name)) for name in folders))


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, KeyError, OSError, ValueError) as error:
        print(f"search_range: {error}", file=sys.stderr)
        sys.exit(1)
