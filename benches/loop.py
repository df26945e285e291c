import os
import re
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, ROOT)
import measure
from loop_model import committed_fit, cpu_seconds, header, lock_level, run_spice
from model.loop import PRESET_FRACTION, AnalogSide, rail_flags

LOCK_CYCLES = 16
HOLD_CYCLES = 32
SETTLE_LIMIT = 200
LANE_CODES = (8, 24, 40, 56)

# the whole settling run on transistors
SETTLING_CORNER = "tt"
SETTLING_FIN_MHZ = 800.0
T_CLOCK = 10e-9
T_RELEASE = 40e-9
# The run confirms a settling of up to 88 cycles, and a longer one stops the bench.
SETTLING_CYCLES = 120

# the settling run on the model
MODEL_CYCLES = 600

# reference cycles on transistors started in lock
LOCK_CLOCK = 2e-9
HOLD_RELEASE = 1e-9
LOCK_RUN_CYCLES = 36
LOCK_RUN_CYCLES_LOW = 18
# The line starts short at the detector, because a start 64 ps long there ran the line away
# to half a period (ff_cold, 400 MHz). The offset is kept clear of the probe's error, 2 ps at tt.
LOCK_OFFSET = -6e-12
# After the clock starts, vctrl rises by about 4 mV and the line takes some 8 ns to settle,
# so the pump is held off for LOCK_FILL_TIME, and the probe reads the last cycles of the fill.
LOCK_FILL_TIME = 12e-9
# Every band starts from an operating point at its lock level. An approach from 0.66 of vdd
# in band 0 was dropped, because there ngspice's operating point fails its gmin and source
# stepping with this replica bias, and its transient operating point then either never ends
# (tt) or ends with vctrl far from its .ic (0.56 V at ss_hot).
PROBE_CYCLES = 2
DIVIDER_START_CYCLES = 2
CORRECTION_SKIP = 2
LEAST_CORRECTION_PS = 1.0

# A command bench runs ngspice without the settings that signoff gives a deck bench, so the
# loop decks take the same ones from the run folder and keep the figures they gave as a deck.
SPICE_INIT = ("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
              "set ngbehavior=hsa\n")


def environment(name):
    try:
        return os.environ[name]
    except KeyError:
        raise measure.MeasureError(f"{name} is not set") from None


def deck_band(fin_mhz, vdd):
    """Band of the loop deck, by rate and supply. It is not always the band that the search
    selects (README, Results). The fast corner is told by its supply."""
    if fin_mhz > 600:
        return 3 if vdd > 1.85 else 4
    return 0


def has_committed_fit(corner):
    return os.path.exists(os.path.join(ROOT, "model", "fits", f"{corner}.json"))


def choose_runs(mode, corner, fin_mhz):
    """'settling' for the whole loop on transistors, 'two_runs' for the model's settling run
    and transistor cycles started in lock."""
    if mode in ("settling", "two_runs"):
        return mode
    if mode != "auto":
        raise measure.MeasureError(f"unknown mode {mode!r}: use settling or two_runs")
    if corner == SETTLING_CORNER and fin_mhz == SETTLING_FIN_MHZ:
        return "settling"
    # a corner outside the committed fits (a crossing) has no model to settle on
    return "two_runs" if has_committed_fit(corner) else "settling"


# decks

def clock_source(period, start):
    return (f"vckp ckp_source 0 pulse(0.4 0.8 {start:g} 50p 50p {period / 2 - 50e-12:g} {period:g})\n"
            f"vckn ckn_source 0 pulse(0.8 0.4 {start:g} 50p 50p {period / 2 - 50e-12:g} {period:g})\n"
            "rckp ckp_source ckp 100\nrckn ckn_source ckn 100")


def band_levels(band, vdd):
    return {f"code{k}": vdd * ((band >> k) & 1) for k in (2, 1, 0)}


# The loop decks write dll_top, dll_core and dll_line with each block's supply pin on a zero-volt
# source of its own, so that the power in lock can be read block by block.
SENSED_CELLS = (("dll_line", "xdut.xcore.xline", ()), ("dll_core", "xdut.xcore", ("xline",)),
                ("dll_top", "xdut", ("xcore",)))
POWER_GROUPS = (
    ("line", r"xdut\.xcore\.xline\.xs\d"),
    ("replica_bias", r"xdut\.xcore\.xline\.xrbias"),
    ("band_decoder", r"xdut\.xcore\.xline\.xbandec"),
    ("tap_receivers", r"xdut\.xcore\.xd2s\d"),
    ("detector", r"xdut\.xcore\.(xpfd|xtdelay|xtdelay_dummy|xsign|xsign_dummy|xharm)"),
    ("pump", r"xdut\.xcore\.xcp"),
    ("filter_and_monitor", r"xdut\.xcore\.(xlf|xladder|xrailmon)"),
    ("input_receiver_and_divider", r"xdut\.(xrx|xdiv)"),
    ("interpolators", r"xdut\.xinterp\d"),
    ("lane_buffers", r"xdut\.xlanebuf\d"),
)


def logical_lines(text):
    """The lines of a netlist with each continuation joined to the line it continues."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def sensed_cell(text, cell, keep=()):
    """The cell's netlist with the vdd pin of each instance, other than those in keep, on a
    zero-volt source vsense_<instance>, and the names of those instances."""
    lines, names, inside = [], [], False
    for line in logical_lines(text):
        words = line.split()
        if words[:2] == [".subckt", cell]:
            inside = True
        elif words[:1] == [".ends"]:
            inside = False
        elif inside and words and words[0].lower().startswith("x") and words[0] not in keep \
                and "vdd" in words[1:-1]:
            name = words[0]
            nodes = [f"vdd_{name}" if node == "vdd" else node for node in words[1:-1]]
            lines += [f"vsense_{name} vdd vdd_{name} 0", " ".join([name] + nodes + words[-1:])]
            names.append(name)
            continue
        lines.append(line)
    if not names:
        raise measure.MeasureError(f"no instance of {cell} has a vdd pin")
    return "\n".join(lines), names


def sensed_netlists():
    """The three cells' netlists with their senses, and the current vector of each sensed
    instance by its path from the bench's top."""
    texts, currents = [], {}
    for cell, path, keep in SENSED_CELLS:
        text, names = sensed_cell(open(os.path.join(ROOT, "ip", f"{cell}.sp")).read(), cell, keep)
        texts.append(text)
        for name in names:
            currents[f"{path}.{name}"] = f"i(v.{path}.vsense_{name})"
    return texts, currents


def power_group(path):
    for group, pattern in POWER_GROUPS:
        if re.fullmatch(pattern, path):
            return group
    raise measure.MeasureError(f"the sensed instance {path} belongs to no power group")


def loop_deck(title, period, sources, t_stop):
    texts, currents = sensed_netlists()
    lines = [header(title, solver="klu")]
    lines += texts
    lines.append(f".include {ROOT}/benches/flop_clock_pin.sp")
    lines += [f".param period = {period:.6e}", f".param t_stop = {t_stop:.6e}"]
    lines += sources
    deck = open(os.path.join(ROOT, "benches", "loop.sp")).read()
    columns = " v(vhi) supply\n"
    if columns not in deck:
        raise measure.MeasureError("the loop deck's wrdata does not end in v(vhi) supply")
    deck = deck.replace(columns, " v(vhi) supply " + " ".join(currents.values()) + "\n")
    lines.append(".save " + " ".join(currents.values()))
    lines.append(deck)
    return "\n".join(lines)


# A block that only leaks, such as the dummy sampler, can read a few nW below zero.
LEAKAGE_MW = 1e-3


def block_power_mw(wave, vdd, start, stop):
    """Mean power of each power group over start to stop, in mW. Each sense runs from vdd into
    its block, so its current is the negative of a supply's. A block that gives more than
    LEAKAGE_MW back to the supply raises MeasureError, since the sense would then be wired the
    wrong way round."""
    _, currents = sensed_netlists()
    power = {group: 0.0 for group, _ in POWER_GROUPS}
    for path, vector in currents.items():
        if vector not in wave:
            raise measure.MeasureError(f"the loop run wrote no {vector}")
        block = vdd * measure._window_mean(wave["time"], wave[vector], start, stop) * 1e3
        if block < -LEAKAGE_MW:
            raise measure.MeasureError(f"{path} gives {-block:.4g} mW back to the supply")
        power[power_group(path)] += block
    return power


def settling_deck(band, period, vdd):
    """The IP released from VC_PRE with the pump enabled at T_RELEASE."""
    t_stop = T_RELEASE + SETTLING_CYCLES * period
    # The clock starts once the bias has settled, so that the n-th edge into the line is the
    # n-th edge out of it.
    sources = [clock_source(period, T_CLOCK)]
    sources += [f"v{name} {name} 0 pwl(0 0 1n 0 1.05n {level:g})" for name, level in band_levels(band, vdd).items()]
    sources += [f"vpreset preset 0 pwl(0 {vdd:g} {T_RELEASE:g} {vdd:g} {T_RELEASE + 50e-12:g} 0)",
                f"vpump_en pump_en 0 pwl(0 0 {T_RELEASE:g} 0 {T_RELEASE + 50e-12:g} {vdd:g})",
                f"vrstb rstb 0 pwl(0 0 5n 0 5.05n {vdd:g})",
                f"vlanes_hi lanes_hi 0 pwl(0 0 1n 0 1.05n {vdd:g})"]
    return loop_deck("amaryl-taps closed loop on transistors, released from VC_PRE", period, sources, t_stop)


def lock_cycles(period):
    """Input edges before the pump is enabled, and after it. The rows at 400 MHz read only the
    count and the samplers, so the slower runs stop sooner."""
    fill = int(np.ceil(LOCK_FILL_TIME / period - 1e-6))
    return fill, (LOCK_RUN_CYCLES if period < 1e-6 / 600 else LOCK_RUN_CYCLES_LOW)


def lock_times(period):
    """Pump enable and stop of the run started in lock. The enable falls half a period before
    the first input edge after the fill, and the run ends after the run's edges and the line
    and receiver delays of the last."""
    fill, run = lock_cycles(period)
    enable = LOCK_CLOCK + (fill - 0.5) * period
    stop = LOCK_CLOCK + (fill + run + 2) * period
    return enable, stop


def flag_levels(fit, v_start, vdd):
    """The levels of vlo, vsrch and vhi with vctrl at v_start."""
    return {name: vdd * flag for name, flag in rail_flags(fit, v_start).items()}


def lock_deck(band, period, vdd, v_start, probe=False, hold=False, flags=None):
    """The IP from one fixed state with no preset, vctrl at v_start, and the pump held off
    until the line has filled. The probe run stops at the end of the fill, with the pump never
    enabled. flags, from flag_levels, seed the operating point."""
    enable, t_stop = lock_times(period)
    if probe:
        enable, t_stop = 2 * t_stop, enable + 1.5 * period
    sources = [clock_source(period, LOCK_CLOCK)]
    sources += [f"v{name} {name} 0 {level:g}" for name, level in band_levels(band, vdd).items()]
    sources += ["vpreset preset 0 0",
                f"vpump_en pump_en 0 pwl(0 0 {enable:.6e} 0 {enable + 50e-12:.6e} {vdd:g})",
                f"vrstb rstb 0 pwl(0 0 1n 0 1.05n {vdd:g})",
                f"vlanes_hi lanes_hi 0 {vdd:g}"]
    if hold:
        sources += [f"vhold vctrl_hold 0 {v_start:.6f}",
                    "shold vctrl_hold vctrl hold_control 0 hold_switch",
                    f"vhold_control hold_control 0 pwl(0 1 {HOLD_RELEASE:.6e} 1 {HOLD_RELEASE + 50e-12:.6e} 0)",
                    ".model hold_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12"]
    else:
        sources.append(f".ic v(vctrl)={v_start:.6f}")
    # The rail monitor's flags are given their levels as a first guess. Without it, in band 0 at
    # tt and 400 MHz, gmin and source stepping failed and ngspice's transient operating point
    # left vctrl at 0.21 V with the line stuck, and with vctrl held it did not end in 37 minutes.
    if flags:
        sources.append(".nodeset " + " ".join(f"v({name})={level:g}" for name, level in flags.items()))
    title = "amaryl-taps loop on transistors, line filled at a fixed vctrl" if probe else \
        "amaryl-taps closed loop on transistors, started in lock"
    return loop_deck(title, period, sources, t_stop)


def run_deck(run_folder, text, name="loop"):
    """Run a loop deck under the name, which also names its waveform file, and read that."""
    if "wrdata loop.txt" not in text:
        raise measure.MeasureError("the loop deck writes no loop.txt")
    with open(os.path.join(run_folder, ".spiceinit"), "w") as file:
        file.write(SPICE_INIT)
    run_spice(run_folder, name, text.replace("wrdata loop.txt", f"wrdata {name}.txt"))
    return measure.read_wrdata(os.path.join(run_folder, f"{name}.txt"))


# measurements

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


def release_errors_ps(edge_errors, first, period):
    """D − T in ps of each reference edge from number `first` on, from the model's edge record.

    The j-th entry of the record (from 1) is the feedback edge of reference edge j, which
    entered the line at j periods, and gives the index of its nearest reference edge and its
    distance from it. So a line longer than half a period off T still reads its whole error.
    """
    if first < 1:
        raise measure.MeasureError(f"reference edges count from 1, not {first}")
    errors = []
    for number, entry in enumerate(edge_errors, 1):
        try:
            index, error = int(entry[0]), measure._finite("edge error", entry[1])
        except (TypeError, ValueError, IndexError):
            raise measure.MeasureError(f"edge record entry {number} is not (index, error): {entry!r}") from None
        if number >= first:
            errors.append(((index - number - 1) * period + error) * 1e12)
    if not errors:
        raise measure.MeasureError(f"the model recorded no feedback edge from reference edge {first} on")
    return np.array(errors)


def model_settling(fit, band, fin_mhz):
    """The model released from VC_PRE as the transistor deck is: preset for the input edges
    from T_CLOCK to T_RELEASE, then the pump enabled for MODEL_CYCLES. Returns D − T in ps of
    each reference edge after release."""
    period = 1e-6 / fin_mhz
    preset_cycles = int(round((T_RELEASE - T_CLOCK) / period))
    analog = AnalogSide(fit, fin_mhz=fin_mhz)
    analog.edge_errors = []
    analog.advance(preset_cycles + 0.5, band, preset=1, pump_en=0)
    first = analog.reference_edges + 1
    analog.advance(MODEL_CYCLES, band, preset=0, pump_en=1)
    return release_errors_ps(analog.edge_errors, first, period)


def correction(errors_ps, skip=CORRECTION_SKIP):
    """The loop's reply to its start offset, from the errors of the cycles after the pump is
    enabled: errors[n] = final + (start − final)·r^n fitted over n ≥ skip, so that the first
    cycles, in which the detector is enabled, do not count. g = 1 − r, and the sign is right (1)
    when 0.2 < r < 1, which takes the error towards the loop's own lock point, and the start
    lies at least LEAST_CORRECTION_PS from it. Returns (first, last, g, right_sign, final)."""
    errors = measure._array("errors_ps", errors_ps)
    used = errors[skip:]
    if used.size < 8:
        raise measure.MeasureError(f"{used.size} errors after the first {skip}, 8 are needed for the correction")
    steps = np.arange(used.size)
    ratios = np.linspace(0.2, 1.3, 11001)
    best = None
    for ratio in ratios:
        if abs(ratio - 1) < 1e-5:
            continue
        basis = np.column_stack([np.ones(used.size), ratio ** steps])
        coefficients, _, _, _ = np.linalg.lstsq(basis, used, rcond=None)
        residual = float(np.sum((basis @ coefficients - used) ** 2))
        if best is None or residual < best[0]:
            best = (residual, ratio, coefficients)
    _, ratio, (final, distance) = best
    # a fit that ends on the grid's edge has found no decay
    right = ratios[0] < ratio < 1 and abs(distance) >= LEAST_CORRECTION_PS
    return float(errors[0]), float(errors[-1]), float(1 - ratio), int(right), float(final)


def tap_errors(wave, vdd, period, start, least=LOCK_CYCLES + 1):
    """Reference edges from start on, their line delays through the taps, and the edges. A
    chain whose t4 edge comes within half a period of the end is left out, because its
    receiver edge may be missing."""
    time = wave["time"]
    taps = [measure.crossings(time, wave[f"t{k}"], 0.0, "rise") for k in range(5)]
    c0 = measure.crossings(time, wave["c0"], vdd / 2, "rise")
    c4 = measure.crossings(time, wave["c4"], vdd / 2, "rise")
    starts, delays = measure.chained_delays(taps, period / 2)
    keep = (starts >= start) & (starts + delays + period / 2 <= time[-1])
    starts, delays = starts[keep], delays[keep]
    if starts.size < least:
        raise measure.MeasureError(f"{starts.size} reference cycles after release, {least} are needed")
    if starts[0] - start > period:
        raise measure.MeasureError("the first reference edge after release does not cross the line")
    return starts, delays, taps, c0, c4


def probe_errors(wave, vdd, period):
    """Tap error and receiver skew (detector error less tap error) in ps, each the mean of
    the last PROBE_CYCLES whole cycles of the probe run, and vctrl over those cycles."""
    enable, _ = lock_times(period)
    starts, delays, _, c0, c4 = tap_errors(wave, vdd, period, enable - PROBE_CYCLES * period, least=PROBE_CYCLES)
    starts, delays = starts[-PROBE_CYCLES:], delays[-PROBE_CYCLES:]
    detector = detector_delays(starts, starts + delays, c0, c4, period)
    inside = (wave["time"] >= starts[0]) & (wave["time"] <= starts[-1] + delays[-1])
    return (float((delays.mean() - period) * 1e12), float((detector - delays).mean() * 1e12),
            float(wave["v(vctrl)"][inside].mean()))


def start_level(v_probe, gain, probe_error_ps, skew_ps, offset=LOCK_OFFSET):
    """vctrl at which the detector sees the line `offset` off one period, moved from the probe
    level along the fit's K_DL (s/V). The detector error is the tap error plus the skew."""
    if not gain < 0:
        raise measure.MeasureError(f"the fit's line has no falling slope at {v_probe:.4f} V (K_DL {gain:g} s/V)")
    wanted = offset * 1e12 - skew_ps
    return v_probe + (wanted - probe_error_ps) * 1e-12 / gain


def tap_swing(wave, start, stop):
    """Least peak-to-peak swing of the five taps from start to stop, over twice vctrl's mean."""
    inside = (wave["time"] >= start) & (wave["time"] <= stop)
    if inside.sum() < 2:
        raise measure.MeasureError(f"no samples from {start:g} to {stop:g}")
    vctrl = float(wave["v(vctrl)"][inside].mean())
    return min(float(np.ptp(wave[f"t{k}"][inside])) for k in range(5)) / (2 * vctrl)


def lock_rows(wave, vdd, period, starts, delays, taps, c0, c4, logic_start):
    """Every figure of the last LOCK_CYCLES reference cycles of a transistor run."""
    time = wave["time"]
    tap_error = (delays - period) * 1e12
    measure.emit("spe_ps", tap_error[-LOCK_CYCLES:].mean())
    measure.emit("tap_error_ps", tap_error[-LOCK_CYCLES:].mean())
    try:
        pfd_delays = detector_delays(starts[-LOCK_CYCLES:], starts[-LOCK_CYCLES:] + delays[-LOCK_CYCLES:],
                                     c0, c4, period)
        measure.emit("pfd_error_ps", (pfd_delays.mean() - period) * 1e12)
    except measure.MeasureError as error:
        print(f"loop: no detector error: {error}", file=sys.stderr)
    measure.emit("reference_cycles", tap_error.size)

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

    # tap swing in lock over 2 vctrl, as the dline bench reads it at the lowest lock points
    measure.emit("swing_in_lock_min", tap_swing(wave, window_start, window_stop))

    # supply power in lock, and by block
    power = measure.mean_power_mw(time, wave["supply"], vdd, window_start, window_stop)
    measure.emit("power_mw", power)
    blocks = block_power_mw(wave, vdd, window_start, window_stop)
    for group, value in blocks.items():
        measure.emit(f"power_{group}_mw", value)
    measure.emit("power_unassigned_mw", power - sum(blocks.values()))

    # logic clock
    logic_edges = measure.crossings(time, wave["v(clk_logic)"], vdd / 2, "rise")
    logic_edges = logic_edges[logic_edges >= logic_start]
    if logic_edges.size < 3:
        raise measure.MeasureError("fewer than three logic clock edges in the run")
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
    return tap_error


def settling_run(run_folder, band, period, vdd):
    wave = run_deck(run_folder, settling_deck(band, period, vdd))
    releases = measure.crossings(wave["time"], wave["v(preset)"], vdd / 2, "fall")
    if releases.size != 1:
        raise measure.MeasureError(f"expected one release, found {releases.size}")
    release = releases[0]
    starts, delays, taps, c0, c4 = tap_errors(wave, vdd, period, release)
    tap_error = (delays - period) * 1e12
    measure.emit("start_error_ps", -tap_error[0])
    lock_rows(wave, vdd, period, starts, delays, taps, c0, c4, release)
    measure.emit("settle_from_model", 0)

    # an unsettled run prints the first cycle it cannot confirm, a lower bound over the limit
    settled, converged = measure.settle_or_bound(tap_error, SETTLE_LIMIT, hold=HOLD_CYCLES, tail=LOCK_CYCLES)
    if not converged:
        print("loop: not settled within the run, settle_cycles is a lower bound", file=sys.stderr)
    measure.emit("settle_cycles", settled)


def settle_withheld(outside, right):
    """Why the model's settling cannot stand for the transistors, or None where it can: their
    run must start in lock and show a correction of the right sign."""
    if outside:
        return "could not start in lock"
    if not right:
        return "shows no correction of the right sign"
    return None


def started_run(run_folder, name, deck, read, what):
    """Run a deck started in a fixed state and read it. The start is first an .ic on vctrl. Where
    that line does not run, the deck runs again with a source holding vctrl through the operating
    point: with the .ic the operating point in band 0 at ss_hot failed gmin and source stepping,
    and ngspice's transient operating point left vctrl at 0.55 V and the line stuck. The source
    is not the first choice, because with it the operating point at ff_cold and 800 MHz failed
    in the same way and its transient operating point did not end. A run that ngspice itself
    fails is not run again."""
    wave = run_deck(run_folder, deck(False), name)
    try:
        return wave, read(wave)
    except measure.MeasureError as error:
        print(f"loop: {what} does not run from an .ic ({error}), so vctrl is held by a source")
    wave = run_deck(run_folder, deck(True), name)
    try:
        return wave, read(wave)
    except measure.MeasureError as error:
        raise measure.MeasureError(f"{what} does not run: {error}") from None


def two_runs(run_folder, corner, band, fin_mhz, vdd):
    period = 1e-6 / fin_mhz
    fit = committed_fit(corner, vdd)

    # settling on the model
    errors = model_settling(fit, band, fin_mhz)
    settled, converged = measure.settle_or_bound(errors, SETTLE_LIMIT, hold=HOLD_CYCLES, tail=LOCK_CYCLES)
    print(f"loop: settle_cycles and start_error_ps come from the model with the committed fit of {corner}, "
          f"released from VC_PRE in band {band}")
    if not converged:
        print("loop: the model has not settled within its run, settle_cycles is a lower bound")
    measure.emit("start_error_ps", -errors[0])
    measure.emit("settle_from_model", 1)
    measure.emit("model_spe_ps", errors[-LOCK_CYCLES:].mean())

    # line and receivers at the fit's lock level
    v_fit = lock_level(fit, band, period)
    wave, (probe_error, skew, v_probe) = started_run(
        run_folder, "probe", lambda hold: lock_deck(band, period, vdd, v_fit, probe=True, hold=hold,
                                                    flags=flag_levels(fit, v_fit, vdd)),
        lambda wave: probe_errors(wave, vdd, period), f"the line started at {v_fit:.4f} V in band {band}")
    measure.emit("band", band)
    measure.emit("probe_v", v_probe)
    measure.emit("probe_error_ps", probe_error)
    measure.emit("receiver_skew_ps", skew)

    # transistor cycles started in lock
    v_start = start_level(v_probe, fit.gain(band, v_fit), probe_error, skew)
    # A band that reaches the period only past a rail trip starts at the probe's level instead,
    # because near the trip the line drops edges (ff_cold, band 0 at 400 MHz). Its loop is then
    # not in lock, which the range rows report, while divider and samplers are still read.
    low, high = fit.trip("vlo"), fit.trip("vhi")
    outside = not low <= v_start <= high
    measure.emit("start_outside_trips", int(outside))
    if outside:
        print(f"loop: the line in band {band} reaches its start at the detector only at {v_start:.4f} V, "
              f"outside the trips {low:.4f} to {high:.4f} V, so it starts at the probe's {v_probe:.4f} V")
        v_start = v_probe
    if outside:
        print(f"loop: the other figures come from {lock_cycles(period)[1]} transistor cycles started out of "
              f"lock, vctrl at {v_start:.4f} V")
    else:
        print(f"loop: the other figures come from {lock_cycles(period)[1]} transistor cycles started in lock, "
              f"vctrl at {v_start:.4f} V where the detector should see the line {-LOCK_OFFSET * 1e12:.1f} ps short")
    enable, _ = lock_times(period)
    wave, (starts, delays, taps, c0, c4) = started_run(
        run_folder, "loop", lambda hold: lock_deck(band, period, vdd, v_fit + v_start - v_probe, hold=hold,
                                                   flags=flag_levels(fit, v_fit + v_start - v_probe, vdd)),
        lambda wave: tap_errors(wave, vdd, period, enable), f"the line started at {v_start:.4f} V in band {band}")
    measure.emit("lock_start_v", v_start)
    start_detector = detector_delays(starts[:1], starts[:1] + delays[:1], c0, c4, period)[0] - period
    measure.emit("lock_start_detector_error_ps", start_detector * 1e12)
    tap_error = lock_rows(wave, vdd, period, starts, delays, taps, c0, c4,
                          LOCK_CLOCK + DIVIDER_START_CYCLES * period)
    first, last, g_implied, right, final = correction(tap_error)
    measure.emit("lock_first_error_ps", first)
    measure.emit("lock_last_error_ps", last)
    measure.emit("lock_final_error_ps", final)
    measure.emit("g_implied", g_implied)
    measure.emit("g_model", fit.loop_gain(band, lock_level(fit, band, period)))
    measure.emit("correction_right_sign", right)

    withheld = settle_withheld(outside, right)
    if withheld:
        print(f"loop: settle_cycles is not given, because the transistor run {withheld}")
    else:
        measure.emit("settle_cycles", settled)


def main(argv):
    if len(argv) > 2:
        raise measure.MeasureError("usage: loop.py [settling|two_runs]")
    run_folder = environment("SIGNOFF_DIR")
    corner = environment("SIGNOFF_CORNER")
    vdd = measure._finite("SIGNOFF_VDD", environment("SIGNOFF_VDD"))
    fin_mhz = measure._finite("SIGNOFF_FIN_MHZ", environment("SIGNOFF_FIN_MHZ"))
    band = deck_band(fin_mhz, vdd)
    for name in ("run.log", "deck_cpu.txt"):
        open(os.path.join(run_folder, name), "w").close()

    # a run that fails still prints its CPU time
    try:
        if choose_runs(argv[1] if len(argv) == 2 else "auto", corner, fin_mhz) == "settling":
            settling_run(run_folder, band, 1e-6 / fin_mhz, vdd)
        else:
            two_runs(run_folder, corner, band, fin_mhz, vdd)
    finally:
        measure.emit("cpu_s", cpu_seconds())


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (measure.MeasureError, ValueError, OSError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
