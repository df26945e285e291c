import csv
import os
import re
import sys
from typing import NamedTuple

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, ROOT)
import measure
import settling

FRACTION_LOW = 0.44
FRACTION_SEARCH = 0.45
FRACTION_PRESET = 0.66
FRACTION_HIGH = 0.70
BANDS = range(5)
INVALID_CODES = (5, 6, 7)
# A code that the decoder does not clamp to code 4 moves the line at every level, so two levels
# serve.
CLAMP_FRACTIONS = (FRACTION_HIGH, 0.55)
PERIOD_SHORTEST = 1 / 800e6
PERIOD_LONGEST = 1 / 400e6
STEP_V = 0.02
LOW_PERIOD_SHARE = 1.5
LOCK_ERROR_S = 20e-12
HANDOVER_MARGIN_S = 50e-12
REACH_BAND = 4
REACH_STEP_V = 0.02
REACH_LEVELS = 6
RANGE_BANDS = (0, 1, 2, 3)
T_CLOCK = 0.5e-9
EDGE = 50e-12
STEP_TIME = 20e-12
MOVE_TIME = 0.5e-9
# The time step is held to a thirtieth of the shortest period of the run. Against a fiftieth,
# band 2 at tt ran in 132 s against 187 s and its delays moved by at most 4.4 ps (at VC_HI),
# its swings by 0.005 and its replica errors and settling not at all. With the receiver outputs
# and lanes loaded, band 0 at ff_cold took 147 s with it against 220 s with a hundredth.
POINTS_PER_PERIOD = 30
READ_CYCLES = 2
DELAY_CYCLES = 3
# cycles held at each level before its step and after it
# From the operating point vbp still moved 0.04 mV a cycle at the end of six cycles in band 0 at
# tt, so the first level is held for eight.
FIRST_HOLD = 8
HOLD_BASE = 7
HOLD_V_PER_CYCLE = 0.06
AFTER_STEP = 6
# At VC_HI the tails have the least headroom and vbp settles slowest: in band 4 at ff_cold it
# still moved 0.066 mV a cycle six cycles after the step, over a quarter of its 2 % band.
AFTER_STEP_HIGH = 8
RANGE_HOLD = 8
REACH_HOLD = 5
# The start run is made in band 0, whose tails carry the least current, where the first
# folded-cascode replica did not start at ff_cold.
START_RAMP = 200e-9
# The start run reads swings and the replica's level, not delays, so its time step is a
# twentieth of a period, which keeps the 200 ns of the ramp cheap.
START_POINTS_PER_PERIOD = 20
START_CYCLES = 8
START_BANDS = (0,)
CLAMP_FIRST_HOLD = 8
CLAMP_HOLD = 6
CLAMP_CODE_AT = 0.2e-9
DECK = os.path.join(ROOT, "benches", "dline.sp")


class Level(NamedTuple):
    name: str
    volts: float
    period: float
    hold: int
    step_v: float
    after: int


class Times(NamedTuple):
    start: float
    step: float
    end: float


def input_period(code):
    return 1 / ((400 + 100 * min(code, 4)) * 1e6)


def held_period(delay):
    """Input period at which a line of this delay locks, no shorter than at 800 MHz, so that the
    run's time step stays a thirtieth of the fastest input rate."""
    return max(delay, PERIOD_SHORTEST)


def lock_low(fit, band):
    """Level and period of the band's lowest lock point that the loop can hold: the band at the
    vlo trip driven at the rate at which it locks there, with the line LOCK_ERROR_S longer than
    the period, or the band locked at 400 MHz where that lies above the trip."""
    from loop_model import lock_level
    trip = fit.trip("vlo")
    period = min(held_period(fit.delay(band, trip) - LOCK_ERROR_S), PERIOD_LONGEST)
    return max(lock_level(fit, band, period, LOCK_ERROR_S), trip), period


def low_period(fit, band, volts):
    """Input period at VC_LO. Where the fit's delay there is beyond 400 MHz the fit comes from
    line decks driven at 400 MHz, past the line's reach, and it reads short: in band 0 at ss_hot
    it gave 4.38 ns where the line read 6.0 ns, and with a replica that meets vctrl more
    closely no edge crossed the line at 4.38 ns. The level is then driven LOW_PERIOD_SHARE
    times slower, since it serves only the range rows and no loop locks there."""
    delay = held_period(fit.delay(band, volts))
    return delay * LOW_PERIOD_SHARE if delay > PERIOD_LONGEST else delay


def hold_cycles(move_v):
    """Cycles held after a move of vctrl before the level's step. vbp follows a move of 270 mV
    within about six cycles. After a move of 50 mV to VC_PRE in band 4 at ss_hot it came back
    0.1 mV over the next cycles, which the check before a step of 8 mV of vbp reads as drift
    until the seventh."""
    return HOLD_BASE + int(np.ceil(abs(move_v) / HOLD_V_PER_CYCLE))


def band_schedule(fit, band, vdd):
    """The band's held levels, top down, so that each move is as short as it can be. Each level
    is driven at the rate at which the band locks there, except VC_PRE, which below band 4 is
    driven at the rate at which the search hands over from the next shorter band
    (D(band + 1, VC_SRCH) = T), and in band 4 at 800 MHz, where the search starts. Each step
    points into the matched range."""
    high, preset = FRACTION_HIGH * vdd, FRACTION_PRESET * vdd
    search, low = FRACTION_SEARCH * vdd, FRACTION_LOW * vdd
    handover = (held_period(fit.delay(band + 1, search)) if band < 4 else PERIOD_SHORTEST)
    lowest, lowest_period = lock_low(fit, band)
    # VC_LO is held without a step. Below the lock level at 400 MHz the fit's delay can be a
    # fifth short of the line's, the line then runs past one period and vbp wanders by 0.1 mV a
    # cycle after ten cycles (ss_hot, bands 1 and 2), so a step there cannot be read.
    order = sorted([
        ("high", high, held_period(fit.delay(band, high)), -STEP_V),
        ("preset", preset, handover, -STEP_V),
        ("search", search, held_period(fit.delay(band, search)), STEP_V),
        ("low", low, low_period(fit, band, low), 0.0),
        ("lock_low", lowest, lowest_period, STEP_V),
    ], key=lambda item: -item[1])
    levels, value = [], None
    for name, volts, period, step in order:
        hold = FIRST_HOLD if value is None else hold_cycles(volts - value)
        after = (AFTER_STEP_HIGH if name == "high" else AFTER_STEP) if step else 0
        levels.append(Level(name, volts, period, hold, step, after))
        value = volts + step
    if band in RANGE_BANDS:
        levels.append(Level("range", high, lowest_period, RANGE_HOLD, 0.0, 0))
    if band == REACH_BAND:
        # The steps start from the lowest lock point, not from VC_LO where that lies lower, since
        # a step below VC_LO at the lock rate ran the line past its reach at once (ss_hot).
        levels += [Level(f"reach{index}", lowest - index * REACH_STEP_V, lowest_period, REACH_HOLD, 0.0, 0)
                   for index in range(1, REACH_LEVELS + 1)]
    return levels


def level_times(levels, start=T_CLOCK):
    """Start, step and end of each level. Each level starts on a rising input edge, and its step
    falls on the edge that ends its hold."""
    times = []
    for level in levels:
        step = start + level.hold * level.period
        end = step + level.after * level.period
        times.append(Times(start, step, end))
        start = end
    return times


def _pwl(points):
    return " ".join(f"{time:.6e} {value:.6g}" for time, value in points)


def control_points(levels, times, ramp=0.0):
    """vctrl's staircase: each level reached over MOVE_TIME from its start, and its step taken
    over STEP_TIME at the end of its hold. With a ramp, vctrl rises from 0 with the supply."""
    points = [(0.0, 0.0), (ramp, levels[0].volts)] if ramp else [(0.0, levels[0].volts)]
    value = levels[0].volts
    for level, time in zip(levels, times):
        if level.volts != value:
            points += [(time.start, value), (time.start + MOVE_TIME, level.volts)]
        value = level.volts
        if level.step_v:
            points += [(time.step, value), (time.step + STEP_TIME, value + level.step_v)]
            value += level.step_v
    return points


def clock_points(levels, times, low=0.4, high=0.8):
    """The positive input, rising at the start of every cycle of every level with EDGE rise and
    fall times, falling half a period later."""
    points = [(0.0, low)]
    for level, time in zip(levels, times):
        for cycle in range(level.hold + level.after):
            edge = time.start + cycle * level.period
            half = edge + level.period / 2
            points += [(edge, low), (edge + EDGE, high), (half, high), (half + EDGE, low)]
    return points


def points_per_period(ramp=0.0):
    return START_POINTS_PER_PERIOD if ramp else POINTS_PER_PERIOD


def schedule_text(levels, times, codes, vdd, vhi_offset, ramp=0.0):
    """The sources and params of schedule.inc for one run. codes gives (time, code) pairs in
    time order from 0. With a ramp, the supply, vctrl and the code rise from 0 over it."""
    period = min(level.period for level in levels)
    points = points_per_period(ramp)
    clock = clock_points(levels, times)
    supply = f"pwl(0 0 {ramp:.6e} {vdd:g})" if ramp else f"{vdd:g}"
    lines = [f".param time_step = {period / points:.6e}",
             f".param stop_time = {times[-1].end * (1 + 1e-9):.9e}",
             f".param vhi_offset = {vhi_offset:.6f}",
             f"vsupply vdd 0 {supply}",
             f"vcontrol vctrl_schedule 0 pwl({_pwl(control_points(levels, times, ramp))})",
             f"vclock_p clock_p 0 pwl({_pwl(clock)})",
             f"vclock_n clock_n 0 pwl({_pwl((time, 1.2 - value) for time, value in clock)})"]
    for bit in (2, 1, 0):
        points = []
        for index, (time, code) in enumerate(codes):
            value = vdd * ((code >> bit) & 1)
            if index:
                points.append((time + STEP_TIME, value))
            elif ramp:
                points += [(0.0, 0.0), (ramp, value)]
            else:
                points.append((0.0, value))
            points.append((codes[index + 1][0] if index + 1 < len(codes) else times[-1].end, value))
        lines.append(f"vcode{bit} code{bit} 0 pwl({_pwl(points)})")
    return "\n".join(wrap(line) for line in lines) + "\n"


def wrap(line, width=100):
    """A long source line folded into ngspice continuation lines."""
    words, lines, current = line.split(" "), [], ""
    for word in words:
        if current and len(current) + 1 + len(word) > width:
            lines.append(current)
            current = "+ " + word
        else:
            current = f"{current} {word}" if current else word
    lines.append(current)
    return "\n".join(lines)


def start_schedule(fit, band, vdd):
    """The start run: supply, vctrl at VC_PRE and the code rise together over START_RAMP with the
    input clock still, and the clock then runs at the band's VC_PRE rate for START_CYCLES."""
    preset = next(level for level in band_schedule(fit, band, vdd) if level.name == "preset")
    levels = [Level("start", preset.volts, preset.period, START_CYCLES, 0.0, 0)]
    return levels, level_times(levels, start=START_RAMP + T_CLOCK)


def clamp_schedule(fit, vdd):
    """The levels of the clamp runs, one run a code from 4 to 7 under the same drive: each clamp
    fraction held at the period at which band 4 locks there, within 800 to 400 MHz. Near one
    period the held line's delay drifts on for ten cycles and more, and a run that read the
    codes in turn at each level read them up to 2.7 ps apart at tt, so each code has a run of
    its own and is read against code 4 at the same time in its run."""
    levels = [Level(f"clamp_{fraction}", fraction * vdd,
                    min(held_period(fit.delay(4, fraction * vdd)), PERIOD_LONGEST),
                    CLAMP_FIRST_HOLD if index == 0 else CLAMP_HOLD, 0.0, 0)
              for index, fraction in enumerate(CLAMP_FRACTIONS)]
    return levels, level_times(levels)


def clamp_codes(code):
    """Each clamp run starts at code 0 and moves to its code before the clock starts, so that
    every code starts from one state."""
    return [(0.0, 0), (CLAMP_CODE_AT, code)]


# readings

def line_chains(wave, period):
    """Start time and delay of each edge that crosses all four stages.

    Each stage's edge is the first one after the stage before it, within half a period, so
    the chains need no edge count from the start of the run.
    """
    time = wave["time"]
    taps = [measure.crossings(time, wave[f"t{k}"], 0.0, "rise") for k in range(5)]
    starts, delays = measure.chained_delays(taps, period / 2)
    return starts, delays


def delay_before(wave, period, stop, cycles=DELAY_CYCLES):
    """Mean delay of the chains that start in the last cycles before stop and end before it,
    or None where no edge crossed the whole line there."""
    starts, delays = line_chains(wave, period)
    inside = (starts >= stop - cycles * period) & (starts + delays <= stop)
    return float(delays[inside].mean()) if inside.any() else None


def window_mean(wave, name, start, stop):
    time = wave["time"]
    area = settling.cumulative_area(time, wave[name])
    return settling.mean_between(time, area, start, stop)


def swing(wave, vctrl, start, stop):
    """Least peak-to-peak swing of the five taps from start to stop, as a share of the static
    swing 2·vctrl."""
    time = wave["time"]
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise measure.MeasureError(f"no samples from {start:g} to {stop:g}")
    return min(float(np.ptp(wave[f"t{k}"][inside])) for k in range(5)) / (2 * vctrl)


def toggles(wave, vdd, start, stop):
    """1 when each of c4, c2 and c0 rises between start and stop."""
    time = wave["time"]
    for name in ("v(c4)", "v(c2)", "v(c0)"):
        rises = measure.crossings(time, wave[name], vdd / 2, "rise")
        if not np.any((rises >= start) & (rises <= stop)):
            return 0
    return 1


class Reading(NamedTuple):
    delay: float
    swing: float
    replica_error: float
    response: object
    first_edge_ratio: object


def read_level(wave, level, time, vdd):
    """The delay, least tap swing and replica error over the end of the hold before the step,
    and vbp's answer to the step with the first-edge ratio where the level steps."""
    period = level.period
    stop = min(time.step, wave["time"][-1])
    vctrl = window_mean(wave, "v(vctrl)", stop - READ_CYCLES * period, stop)
    delay = delay_before(wave, period, stop)
    least = swing(wave, vctrl, stop - READ_CYCLES * period, stop)
    error = window_mean(wave, "replica", stop - READ_CYCLES * period, stop) - vctrl
    response = ratio = None
    if level.step_v:
        response = settling.step_response(wave["time"], wave["v(vbp)"], period, time.step, time.end)
        starts, delays = line_chains(wave, period)
        ratio = settling.first_edge_ratio(starts, delays, period, time.step, time.end)
    return Reading(delay, least, error, response, ratio)


class Start(NamedTuple):
    swing: float
    replica_error: float
    edges: int


def read_start(wave, level, time, vdd):
    """Least tap swing, replica error and whether c4, c2 and c0 toggle over the last cycles of
    the start run."""
    stop = min(time.end, wave["time"][-1])
    begin = stop - READ_CYCLES * level.period
    vctrl = window_mean(wave, "v(vctrl)", begin, stop)
    return Start(swing(wave, vctrl, begin, stop),
                 window_mean(wave, "replica", begin, stop) - vctrl,
                 toggles(wave, vdd, begin, stop))


def operating_point(path):
    """Device parameters by device name from the file of ngspice's `show all`."""
    try:
        lines = open(path, errors="replace").read().splitlines()
    except OSError as error:
        raise measure.MeasureError(f"cannot read {path}: {error}") from None
    devices, names = {}, None
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0] == "device":
            names = words[1:]
        elif names and len(words) == len(names) + 1:
            for name, value in zip(names, words[1:]):
                devices.setdefault(name, {})[words[0]] = value
    if not devices:
        raise measure.MeasureError(f"{path} lists no device")
    return devices


def _parameter(devices, name, key):
    try:
        return float(devices[name][key])
    except (KeyError, ValueError):
        raise measure.MeasureError(f"device {name} has no number for {key}") from None


TAIL = re.compile(r"^m\.(xs[0-5]\.x(first|second)_tail|xrbias\.xtail)\.")


def tail_margins(devices):
    """|vds| − |vdsat| of every section tail and of the replica's tail, by device name."""
    margins = {name: abs(_parameter(devices, name, "vds")) - abs(_parameter(devices, name, "vdsat"))
               for name in devices if TAIL.match(name)}
    if len(margins) != 13:
        raise measure.MeasureError(f"{len(margins)} tails in the operating point, not 12 and the replica's")
    return margins


VBP_GATES = re.compile(r"^m\.(xs[0-5]\.x(first|second)_tail|xrbias\.xtail|xpump_(source[123]|replica))\.")


def vbp_capacitance(devices):
    """Gate capacitance on vbp of the twelve tails, the replica's tail and the pump's sources."""
    gates = [abs(_parameter(devices, name, "cgg")) for name in devices if VBP_GATES.match(name)]
    if len(gates) != 17:
        raise measure.MeasureError(f"{len(gates)} gates on vbp in the operating point, not 17")
    return sum(gates)


def overlap_pct(range_a, range_b):
    """Overlap of two delay ranges as a share of the narrower one; negative for a gap."""
    low = max(range_a[0], range_b[0])
    high = min(range_a[1], range_b[1])
    narrower = min(range_a[1] - range_a[0], range_b[1] - range_b[0])
    if narrower <= 0:
        raise measure.MeasureError(f"empty delay range in {range_a} or {range_b}")
    return 100 * (high - low) / narrower


def clamp_error_ps(delays):
    """Largest delay difference in ps between each invalid code and code 4 at the clamp
    fractions. delays maps (code, fraction) to the delay read in that code's run, or None."""
    errors = []
    for code in INVALID_CODES:
        for fraction in CLAMP_FRACTIONS:
            a, b = delays.get((code, fraction)), delays.get((4, fraction))
            if a is None or b is None:
                raise measure.MeasureError(f"code {code} or 4 has no delay at {fraction} of vdd")
            errors.append(abs(a - b) * 1e12)
    return max(errors)


def handover_margin(band_readings, lower):
    """D(lower + 1, VC_SRCH) − 50 ps − D(lower, VC_PRE), both read at the rate at which the
    search hands over from band lower + 1 to band lower."""
    longer = band_readings[lower]["preset"].delay
    shorter = band_readings[lower + 1]["search"].delay
    if longer is None or shorter is None:
        raise measure.MeasureError(f"no delay in band {lower} at VC_PRE or band {lower + 1} at VC_SRCH")
    return shorter - HANDOVER_MARGIN_S - longer


def reach(wave, levels, times, vdd):
    """D/T at the lowest reach level where c4, c2 and c0 still toggle, the level below which they
    stopped (None if they never did), and D/T at each reach level read."""
    ratios, last, stopped = [], None, None
    for level, time in zip(levels, times):
        if not level.name.startswith(("lock_low", "reach")):
            continue
        stop = min(time.end if not level.step_v else time.step, wave["time"][-1])
        if not toggles(wave, vdd, stop - READ_CYCLES * level.period, stop):
            stopped = level.volts
            break
        delay = delay_before(wave, level.period, stop)
        if delay is None:
            stopped = level.volts
            break
        last = delay / level.period
        ratios.append((level.volts, last))
    if last is None:
        raise measure.MeasureError("the line carried no edge at the lowest lock point")
    return last, stopped, ratios


# runs

def deck_text(header):
    lines = open(DECK).read().splitlines()
    body = [line for line in lines[1:] if not line.startswith(".include ip/")]
    return header(lines[0]) + "\n".join(body) + "\n"


def run_deck(folder, name, levels, times, codes, vdd, vhi_offset, ramp=0.0):
    from loop import SPICE_INIT
    from loop_model import header, run_spice
    os.makedirs(folder, exist_ok=True)
    for stale in ("run.log", "deck_cpu.txt"):
        open(os.path.join(folder, stale), "w").close()
    with open(os.path.join(folder, "schedule.inc"), "w") as file:
        file.write(schedule_text(levels, times, codes, vdd, vhi_offset, ramp))
    with open(os.path.join(folder, ".spiceinit"), "w") as file:
        file.write(SPICE_INIT)
    run_spice(folder, name, deck_text(header))


def emit_band(band, levels, readings):
    for level in levels:
        reading = readings.get(level.name)
        if reading is None:
            continue
        if level.name == "range":
            measure.emit(f"settle_b{band}_range_cycles", reading.response.settle_cycles)
            measure.emit(f"overshoot_b{band}_range_pct", reading.response.overshoot_pct)
            continue
        if reading.delay is not None:
            measure.emit(f"d_b{band}_{level.name}_ps", reading.delay * 1e12)
        measure.emit(f"period_b{band}_{level.name}_ps", level.period * 1e12)
        measure.emit(f"vctrl_b{band}_{level.name}", level.volts)
        measure.emit(f"swing_b{band}_{level.name}", reading.swing)
        measure.emit(f"replica_error_b{band}_{level.name}_mv", reading.replica_error * 1e3)
        if reading.response is not None:
            measure.emit(f"settle_b{band}_{level.name}_cycles", reading.response.settle_cycles)
            measure.emit(f"overshoot_b{band}_{level.name}_pct", reading.response.overshoot_pct)
        if reading.first_edge_ratio is not None:
            measure.emit(f"first_edge_ratio_b{band}_{level.name}", reading.first_edge_ratio)


def simulate(run_folder, fit, vdd):
    """One run a band, one a clamp code and the start run, each in a folder of its own."""
    vhi_offset = fit.trip("vhi") - FRACTION_HIGH * vdd
    for band in BANDS:
        levels = band_schedule(fit, band, vdd)
        run_deck(os.path.join(run_folder, f"band_{band}"), f"dline_band_{band}", levels,
                 level_times(levels), [(0.0, band)], vdd, vhi_offset)
    levels, times = clamp_schedule(fit, vdd)
    for code in (4,) + INVALID_CODES:
        run_deck(os.path.join(run_folder, f"clamp_{code}"), f"dline_clamp_{code}", levels, times,
                 clamp_codes(code), vdd, vhi_offset)
    for band in START_BANDS:
        levels, times = start_schedule(fit, band, vdd)
        run_deck(os.path.join(run_folder, f"start_{band}"), f"dline_start_{band}", levels, times,
                 [(0.0, band)], vdd, vhi_offset, START_RAMP)


def read_band(folder, band, levels, times, vdd):
    """Readings of each held level of a band by level name, with the vbp answer of the move to
    VC_HI under the name range."""
    wave = measure.read_wrdata(os.path.join(folder, "dline"))
    readings = {}
    for level, time in zip(levels, times):
        if level.name.startswith("reach"):
            continue
        if level.name == "range":
            response = settling.step_response(wave["time"], wave["v(vbp)"], level.period,
                                              time.start, min(time.end, wave["time"][-1]))
            readings[level.name] = Reading(None, float("nan"), float("nan"), response, None)
        else:
            readings[level.name] = read_level(wave, level, time, vdd)
    return wave, readings


def figures(run_folder, fit, vdd):
    readings, ranges, margins, rows, schedules = {}, {}, {}, [], {}
    for band in BANDS:
        levels = schedules[band] = band_schedule(fit, band, vdd)
        times = level_times(levels)
        folder = os.path.join(run_folder, f"band_{band}")
        wave, readings[band] = read_band(folder, band, levels, times, vdd)
        for level in levels:
            reading = readings[band].get(level.name)
            if reading is not None and reading.delay is not None:
                rows.append((band, level.name, level.volts, level.period, reading.delay))
        inside = [readings[band][name].delay for name in ("high", "preset", "search", "low")]
        if any(delay is None for delay in inside):
            raise measure.MeasureError(f"band {band}: no edge crossed the line at a level of the matched range")
        ranges[band] = (min(inside), max(inside))
        for point, path in (("vc_hi", "operating_point.txt"), ("vhi_trip", "operating_point_vhi.txt")):
            devices = operating_point(os.path.join(folder, path))
            margins[(band, point)] = tail_margins(devices)
            if point == "vc_hi" and band == 4:
                capacitance = vbp_capacitance(devices)
        if band == REACH_BAND:
            reach_figures = reach(wave, levels, times, vdd)
        if band == 4:
            preset = next(time for level, time in zip(levels, times) if level.name == "preset")
            span = (preset.step - READ_CYCLES * PERIOD_SHORTEST, preset.step)
            power = (measure.mean_power_mw(wave["time"], wave["line_current"], vdd, *span),
                     measure.mean_power_mw(wave["time"], wave["bias_current"], vdd, *span))
        emit_band(band, levels, readings[band])

    levels, times = clamp_schedule(fit, vdd)
    clamp = {}
    for code in (4,) + INVALID_CODES:
        wave = measure.read_wrdata(os.path.join(run_folder, f"clamp_{code}", "dline"))
        for fraction, level, time in zip(CLAMP_FRACTIONS, levels, times):
            clamp[(code, fraction)] = delay_before(wave, level.period, min(time.end, wave["time"][-1]))

    # starts from a supply ramp
    swings = []
    for band in START_BANDS:
        levels, times = start_schedule(fit, band, vdd)
        wave = measure.read_wrdata(os.path.join(run_folder, f"start_{band}", "dline"))
        start = read_start(wave, levels[0], times[0], vdd)
        measure.emit(f"start_b{band}_swing", start.swing)
        measure.emit(f"start_b{band}_replica_error_mv", start.replica_error * 1e3)
        measure.emit(f"start_b{band}_edges", start.edges)
        swings.append(start.swing if start.edges else 0.0)
    measure.emit("start_swing_min", measure.most_negative(swings))

    # range rows
    measure.emit("f_min_mhz", 1e-6 / ranges[0][1])
    measure.emit("f_max_mhz", 1e-6 / readings[4]["high"].delay)
    overlaps = [overlap_pct(ranges[band], ranges[band + 1]) for band in range(4)]
    for band, overlap in enumerate(overlaps):
        measure.emit(f"overlap_b{band}_b{band + 1}_pct", overlap)
    measure.emit("overlap_min_pct", measure.most_negative(overlaps))
    measure.emit("clamp_error_ps", clamp_error_ps(clamp))
    measure.emit("d_b4_pre_ps", readings[4]["preset"].delay * 1e12)

    # hand-over, swing at lock and replica rows
    handovers = [handover_margin(readings, lower) for lower in range(4)]
    for lower, margin in enumerate(handovers):
        measure.emit(f"handover_b{lower}_b{lower + 1}_ps", margin * 1e12)
    measure.emit("handover_margin_min_ps", measure.most_negative(handovers) * 1e12)
    for band in BANDS:
        lowest = readings[band]["lock_low"]
        if lowest.delay is not None:
            period = next(level.period for level in schedules[band] if level.name == "lock_low")
            measure.emit(f"lock_low_d_minus_t_b{band}_ps", (lowest.delay - period) * 1e12)
    measure.emit("swing_at_lock_min", measure.most_negative([readings[band]["lock_low"].swing for band in BANDS]))
    errors = [reading.replica_error for band in BANDS for name, reading in readings[band].items()
              if name != "range"]
    measure.emit("replica_error_max_mv", measure.most_positive(np.abs(errors)) * 1e3)
    for (band, point), values in margins.items():
        measure.emit(f"tail_margin_b{band}_{point}_v", min(values.values()))
    measure.emit("replica_tail_margin_v", min(value for (band, point), values in margins.items()
                                                for name, value in values.items()
                                                if point == "vc_hi" and name.startswith("m.xrbias.xtail.")))
    measure.emit("tail_margin_min_v", measure.most_negative(
        [min(values.values()) for (band, point), values in margins.items() if point == "vc_hi"]))
    measure.emit("tail_margin_vhi_trip_min_v", measure.most_negative(
        [min(values.values()) for (band, point), values in margins.items() if point == "vhi_trip"]))
    small = [readings[band][name].response.settle_cycles for band in BANDS for name in ("preset", "search")]
    measure.emit("settle_cycles_max", measure.most_positive(small))
    responses = [reading.response for band in BANDS for reading in readings[band].values()
                 if reading.response is not None]
    measure.emit("overshoot_pct_max", measure.most_positive([r.overshoot_pct for r in responses]))
    measure.emit("rings", sum(r.rings for r in responses))
    measure.emit("vbp_capacitance_pf", capacitance * 1e12)
    measure.emit("line_power_mw", power[0])
    measure.emit("replica_power_mw", power[1])

    # the line's reach
    ratio, stopped, ratios = reach_figures
    for volts, value in ratios:
        print(f"reach: D/T {value:.3f} at {volts:.4f} V in band {REACH_BAND}", flush=True)
    if stopped is None:
        print(f"reach: c4, c2 and c0 still toggled at the last level, so the reach is beyond D/T {ratio:.3f}",
              flush=True)
    measure.emit("reach_d_over_t", ratio)
    measure.emit("reach_found", int(stopped is not None))

    with open(os.path.join(run_folder, "dline.csv"), "w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(["code", "level", "vctrl_v", "period_ps", "delay_ps"])
        for band, name, volts, period, delay in rows:
            writer.writerow([band, name, f"{volts:.4f}", f"{period * 1e12:.1f}", f"{delay * 1e12:.1f}"])
    cpu = sum(measure.analysis_seconds(os.path.join(run_folder, folder))
              for folder in [f"band_{band}" for band in BANDS]
              + [f"clamp_{code}" for code in (4,) + INVALID_CODES]
              + [f"start_{band}" for band in START_BANDS])
    measure.emit("cpu_s", cpu)


def main():
    from loop_model import committed_fit
    run_folder = os.environ["SIGNOFF_DIR"]
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = measure._finite("SIGNOFF_VDD", os.environ["SIGNOFF_VDD"])
    fit = committed_fit(corner, vdd)
    simulate(run_folder, fit, vdd)
    figures(run_folder, fit, vdd)


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, KeyError, OSError, ValueError) as error:
        print(f"dline: {error}", file=sys.stderr)
        sys.exit(1)
