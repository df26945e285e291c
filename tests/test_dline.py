import numpy as np
import pytest

import dline
import measure

VDD = 1.8
PERIOD = 1.25e-9


class LineFit:
    """A fitted line whose delay falls by 1 ns a volt from 2 ns at 0.8 V in band 4, each longer
    band 1.25 times the one above, with the vlo trip at 0.67 V and the vhi trip at 1.31 V."""

    def delay(self, band, vctrl):
        return (2e-9 - (vctrl - 0.8) * 1e-9) * 1.25 ** (4 - band)

    def trip(self, name):
        return {"vlo": 0.67, "vhi": 1.31}[name]


def test_held_period_is_no_shorter_than_at_800_mhz():
    assert dline.held_period(1.0e-9) == pytest.approx(1.25e-9)
    assert dline.held_period(3.0e-9) == pytest.approx(3.0e-9)
    assert dline.held_period(2.0e-9) == pytest.approx(2.0e-9)


def test_lowest_lock_point_is_at_the_trip_or_the_lowest_rate():
    fit = LineFit()
    # band 4 at the trip is 2.13 ns, so it locks there at 2.11 ns with the line 20 ps long
    volts, period = dline.lock_low(fit, 4)
    assert period == pytest.approx(2.11e-9, abs=1e-13)
    assert volts == pytest.approx(0.67, abs=2e-3)
    # band 2 at the trip is 3.2 ns, past 400 MHz, so it locks at 2.5 ns where D is 2.52 ns
    volts, period = dline.lock_low(fit, 2)
    assert period == pytest.approx(2.5e-9)
    assert fit.delay(2, volts) == pytest.approx(2.52e-9, abs=3e-12)


def test_band_schedule_rates_and_extra_levels():
    fit = LineFit()
    # band 2 locks at 400 MHz above VC_SRCH, so its lowest lock point comes third, top down
    band2 = dline.band_schedule(fit, 2, VDD)
    assert [level.name for level in band2] == ["high", "preset", "lock_low", "search", "low", "range"]
    band4 = dline.band_schedule(fit, 4, VDD)
    assert [level.name for level in band4[:5]] == ["high", "preset", "search", "low", "lock_low"]
    assert [level.name for level in band4[5:]] == [f"reach{index}" for index in range(1, dline.REACH_LEVELS + 1)]
    by_name = {level.name: level for level in band4}
    assert by_name["preset"].period == pytest.approx(1.25e-9)
    assert by_name["low"].period == pytest.approx(fit.delay(4, dline.FRACTION_LOW * VDD))
    # band 2 at VC_LO is past 400 MHz in the fit, so it is driven half as long again
    assert {level.name: level for level in band2}["low"].period == \
        pytest.approx(1.5 * fit.delay(2, dline.FRACTION_LOW * VDD))
    # below band 4 VC_PRE runs at the hand-over rate from the next shorter band
    band3 = {level.name: level for level in dline.band_schedule(fit, 3, VDD)}
    assert band3["preset"].period == pytest.approx(fit.delay(4, dline.FRACTION_SEARCH * VDD))
    assert band3["search"].period == pytest.approx(fit.delay(3, dline.FRACTION_SEARCH * VDD))
    assert [band3[name].step_v for name in ("high", "preset", "search", "low", "lock_low")] == \
        [-0.02, -0.02, 0.02, 0.0, 0.02]
    assert band3["low"].after == 0
    assert band3["high"].after == dline.AFTER_STEP_HIGH
    assert band3["preset"].after == dline.AFTER_STEP
    # each hold after the first grows with the move that opens it
    assert band4[0].hold == dline.FIRST_HOLD
    move = by_name["search"].volts - (by_name["preset"].volts - 0.02)
    assert by_name["search"].hold == dline.hold_cycles(move) == 13
    reach = [level.volts for level in band4[4:]]
    assert np.diff(reach) == pytest.approx([-0.02] * dline.REACH_LEVELS)


def test_reach_steps_start_below_the_lowest_lock_point():
    class SlowFit(LineFit):
        def delay(self, band, vctrl):
            return 1.5 * super().delay(band, vctrl)

    band4 = dline.band_schedule(SlowFit(), 4, VDD)
    by_name = {level.name: level for level in band4}
    assert by_name["low"].volts < by_name["lock_low"].volts
    reach = [level for level in band4 if level.name.startswith("reach")]
    assert len(reach) == dline.REACH_LEVELS
    assert reach[0].volts == pytest.approx(by_name["lock_low"].volts - dline.REACH_STEP_V)
    assert all(level.period == by_name["lock_low"].period for level in reach)


def levels_two():
    return [dline.Level("high", 1.26, 1.25e-9, 4, -0.02, 3),
            dline.Level("preset", 1.188, 2.0e-9, 2, -0.02, 2)]


def test_level_times_in_whole_cycles():
    times = dline.level_times(levels_two(), start=0.5e-9)
    assert times[0] == pytest.approx((0.5e-9, 5.5e-9, 9.25e-9))
    assert times[1] == pytest.approx((9.25e-9, 13.25e-9, 17.25e-9))


def test_control_points_move_then_step():
    levels = levels_two()
    times = dline.level_times(levels, start=0.5e-9)
    points = dline.control_points(levels, times)
    time, volts = zip(*points)
    assert np.all(np.diff(time) >= 0)
    assert np.interp(5.4e-9, time, volts) == pytest.approx(1.26)
    assert np.interp(5.6e-9, time, volts) == pytest.approx(1.24)
    assert np.interp(9.25e-9 + dline.MOVE_TIME + 1e-12, time, volts) == pytest.approx(1.188)
    assert np.interp(17.0e-9, time, volts) == pytest.approx(1.168)


def test_clock_points_follow_each_level_period():
    levels = levels_two()
    times = dline.level_times(levels, start=0.5e-9)
    points = np.array(dline.clock_points(levels, times))
    time = np.arange(0, times[-1].end, 1e-12)
    clock = np.interp(time, points[:, 0], points[:, 1])
    rises = measure.crossings(time, clock, 0.6, "rise")
    assert rises.size == 7 + 4
    assert np.diff(rises[:7]) == pytest.approx([1.25e-9] * 6, abs=2e-12)
    assert np.diff(rises[7:]) == pytest.approx([2.0e-9] * 3, abs=2e-12)
    assert rises[7] - rises[6] == pytest.approx(1.25e-9, abs=2e-12)
    falls = measure.crossings(time, clock, 0.6, "fall")
    assert falls[0] - rises[0] == pytest.approx(0.625e-9, abs=2e-12)


def test_schedule_text_writes_each_code_bit():
    levels = [dline.Level(f"span{index}", 1.2, PERIOD, 3, 0.0, 0) for index in range(7)]
    times = dline.level_times(levels)
    codes = [(0.0, 4)] + [(time.start, code) for time, code in zip(times[1:], (5, 4, 6, 4, 7, 4))]
    text = dline.schedule_text(levels, times, codes, VDD, 0.05)
    assert all(len(line) <= 100 for line in text.splitlines())
    assert ".param vhi_offset = 0.050000" in text
    joined = text.replace("\n+ ", " ")
    sources = {line.split()[0]: line for line in joined.splitlines() if line.startswith("v")}
    numbers = [float(word) for word in sources["vcode0"].split("pwl(")[1].rstrip(")").split()]
    time, value = np.array(numbers[0::2]), np.array(numbers[1::2])
    # code 4, then 5, 6 and 7, each followed by code 4 again
    spans = [(time_.start, time_.end) for time_ in times]
    bit0 = [float(np.interp((start + end) / 2, time, value)) for start, end in spans]
    assert bit0[:7] == pytest.approx([0.0, VDD, 0.0, 0.0, 0.0, VDD, 0.0])
    numbers = [float(word) for word in sources["vcode1"].split("pwl(")[1].rstrip(")").split()]
    time, value = np.array(numbers[0::2]), np.array(numbers[1::2])
    bit1 = [float(np.interp((start + end) / 2, time, value)) for start, end in spans]
    assert bit1[:7] == pytest.approx([0.0, 0.0, 0.0, VDD, 0.0, VDD, 0.0])
    numbers = [float(word) for word in sources["vcode2"].split("pwl(")[1].rstrip(")").split()]
    assert set(numbers[1::2]) == {VDD}


def line_wave(delay, period, cycles=12, vctrl=1.0, amplitude=1.0, stop_after=None):
    """Five taps of a line whose edges enter a quarter period into every cycle and reach tap k
    k/4 of the line's delay later, so that t0 to t4 is the delay. delay is a number or a function
    of the edge's entry time; amplitude a share of vctrl, or one a tap."""
    delay_of = delay if callable(delay) else (lambda entry: delay)
    amplitudes = amplitude if isinstance(amplitude, list) else [amplitude] * 5
    entries = period / 4 + period * np.arange(-1, cycles + 2)
    time = np.arange(0, (cycles + 0.01) * period, period / 400)
    wave = {"time": time}
    for k in range(5):
        edges = entries + np.array([k * delay_of(entry) / 4 for entry in entries])
        phase = np.interp(time, edges, np.arange(edges.size))
        wave[f"t{k}"] = amplitudes[k] * vctrl * np.sin(2 * np.pi * phase)
    wave["v(vctrl)"] = np.full_like(time, vctrl)
    toggling = np.where(np.sin(2 * np.pi * time / period) > 0, VDD, 0.0)
    if stop_after is not None:
        toggling = np.where(time > stop_after, 0.0, toggling)
    for name in ("v(c0)", "v(c2)", "v(c4)"):
        wave[name] = toggling
    return wave


def test_delay_before_reads_whole_chains_only():
    wave = line_wave(1.1e-9, PERIOD)
    assert dline.delay_before(wave, PERIOD, 10 * PERIOD) == pytest.approx(1.1e-9, abs=2e-12)
    assert dline.delay_before(wave, PERIOD, 0.5e-9) is None


def test_swing_is_the_least_tap_over_twice_vctrl():
    wave = line_wave(1.0e-9, PERIOD, vctrl=1.0, amplitude=[1.0, 0.9, 0.7, 0.95, 1.0])
    assert dline.swing(wave, 1.0, 8 * PERIOD, 10 * PERIOD) == pytest.approx(0.7, abs=1e-3)
    wave = line_wave(1.0e-9, PERIOD, vctrl=1.0, amplitude=[0.6, 0.9, 1.0, 0.95, 1.0])
    assert dline.swing(wave, 1.0, 8 * PERIOD, 10 * PERIOD) == pytest.approx(0.6, abs=1e-3)
    with pytest.raises(measure.MeasureError):
        dline.swing(wave, 1.0, 20 * PERIOD, 21 * PERIOD)


def test_toggles_needs_every_receiver():
    wave = line_wave(1.0e-9, PERIOD, stop_after=6 * PERIOD)
    assert dline.toggles(wave, VDD, 3 * PERIOD, 5 * PERIOD) == 1
    assert dline.toggles(wave, VDD, 8 * PERIOD, 10 * PERIOD) == 0
    wave = line_wave(1.0e-9, PERIOD)
    wave["v(c2)"] = np.zeros_like(wave["time"])
    assert dline.toggles(wave, VDD, 3 * PERIOD, 5 * PERIOD) == 0


def test_read_level_known_answer():
    level = dline.Level("search", 0.9, PERIOD, 8, 0.02, 8)
    time = dline.Times(0.0, 8 * PERIOD, 16 * PERIOD)
    # the line is 1.2 ns before the step and 1.1 ns after it, the first edge already there
    wave = line_wave(lambda entry: 1.2e-9 if entry < time.step else 1.1e-9, PERIOD, cycles=16,
                     vctrl=0.9, amplitude=0.85)
    # the replica sits 3 mV above vctrl, vbp answers the step in first order over a cycle
    wave["replica"] = wave["v(vctrl)"] + 3e-3
    elapsed = np.clip(wave["time"] - time.step, 0, None)
    wave["v(vbp)"] = 0.6 - 0.01 * (1 - np.exp(-elapsed / PERIOD))
    reading = dline.read_level(wave, level, time, VDD)
    assert reading.delay == pytest.approx(1.2e-9, abs=2e-12)
    assert reading.swing == pytest.approx(0.85, abs=1e-3)
    assert reading.replica_error == pytest.approx(3e-3, abs=1e-6)
    half = PERIOD / (2 * PERIOD)
    assert reading.response.move_v == pytest.approx(-0.01, rel=3e-3)
    assert reading.response.settle_cycles == pytest.approx(np.log(50 * np.sinh(half) / half), abs=0.06)
    assert reading.first_edge_ratio == pytest.approx(1.0, abs=0.01)
    # a level without a step reads no answer
    assert dline.read_level(wave, level._replace(step_v=0.0), time, VDD).response is None


def show_text(devices):
    """ngspice `show` output for devices given as name -> {parameter: value}, three a block."""
    names = list(devices)
    blocks = []
    for begin in range(0, len(names), 3):
        group = names[begin:begin + 3]
        lines = [" BSIM4v5: Berkeley Short Channel IGFET Model-4",
                 "     device " + " ".join(group), "      model " + " ".join("x" for _ in group)]
        for parameter in ("vds", "vdsat", "cgg"):
            lines.append(f"{parameter:>11s} " + " ".join(f"{devices[name][parameter]:>21g}" for name in group))
        blocks.append("\n".join(lines))
    return "\n\n".join(blocks) + "\n"


def tails(margin_of=None):
    margin_of = margin_of or {}
    devices = {}
    for stage in range(6):
        for section in ("first", "second"):
            name = f"m.xs{stage}.x{section}_tail.msky130_fd_pr__pfet_01v8"[:21]
            devices[name] = {"vds": -0.5, "vdsat": -0.3 - margin_of.get(name, 0.0), "cgg": 0.2e-12}
    devices["m.xrbias.xtail.msky1"] = {"vds": -0.45, "vdsat": -0.3, "cgg": 0.1e-12}
    for pump in ("source1", "source2", "source3", "replica"):
        devices[f"m.xpump_{pump}.msky1"] = {"vds": -0.9, "vdsat": -0.2, "cgg": 0.025e-12}
    devices["m.xd2s0.xtail_a.msky1"] = {"vds": -0.1, "vdsat": -0.3, "cgg": 1e-12}
    return devices


def test_tail_margins_and_vbp_capacitance(tmp_path):
    path = tmp_path / "operating_point.txt"
    path.write_text(show_text(tails({"m.xs3.xsecond_tail.ms": 0.25})))
    devices = dline.operating_point(str(path))
    margins = dline.tail_margins(devices)
    assert len(margins) == 13
    assert margins["m.xs0.xfirst_tail.msk"] == pytest.approx(0.2)
    assert min(margins.values()) == pytest.approx(-0.05)
    assert margins["m.xrbias.xtail.msky1"] == pytest.approx(0.15)
    # the receiver's tail is not on vbp and not a line tail
    assert dline.vbp_capacitance(devices) == pytest.approx(12 * 0.2e-12 + 0.1e-12 + 4 * 0.025e-12)


def test_operating_point_missing_or_short_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        dline.operating_point(str(tmp_path / "absent.txt"))
    devices = tails()
    del devices["m.xs5.xsecond_tail.ms"]
    path = tmp_path / "short.txt"
    path.write_text(show_text(devices))
    with pytest.raises(measure.MeasureError):
        dline.tail_margins(dline.operating_point(str(path)))
    path.write_text(show_text(tails()).replace("-0.3 ", "x0.3 ", 1))
    with pytest.raises(measure.MeasureError):
        dline.tail_margins(dline.operating_point(str(path)))


def test_overlap_pct_both_orders_and_gap():
    assert dline.overlap_pct((1.0, 2.0), (1.5, 3.0)) == pytest.approx(50.0)
    assert dline.overlap_pct((1.5, 3.0), (1.0, 2.0)) == pytest.approx(50.0)
    assert dline.overlap_pct((1.0, 2.0), (2.5, 3.0)) == pytest.approx(-100.0)


def clamp_delays(offsets_ps=None):
    delays = {}
    for fraction, base in zip(dline.CLAMP_FRACTIONS, (760e-12, 920e-12)):
        delays[(4, fraction)] = base
        for code in dline.INVALID_CODES:
            delays[(code, fraction)] = base + (offsets_ps or {}).get((code, fraction), 0.0) * 1e-12
    return delays


def test_clamp_error_is_the_largest_difference_from_code_4():
    high, low = dline.CLAMP_FRACTIONS
    assert dline.clamp_error_ps(clamp_delays({(5, high): 1.5, (7, low): -0.5})) == pytest.approx(1.5)
    assert dline.clamp_error_ps(clamp_delays({(5, high): 0.5, (7, low): -3.0})) == pytest.approx(3.0)
    delays = clamp_delays()
    delays[(6, low)] = None
    with pytest.raises(measure.MeasureError):
        dline.clamp_error_ps(delays)
    delays = clamp_delays()
    del delays[(4, high)]
    with pytest.raises(measure.MeasureError):
        dline.clamp_error_ps(delays)


def test_clamp_runs_share_one_drive():
    levels, times = dline.clamp_schedule(LineFit(), VDD)
    assert [level.volts for level in levels] == pytest.approx([f * VDD for f in dline.CLAMP_FRACTIONS])
    assert all(1.25e-9 <= level.period <= 2.5e-9 for level in levels)
    assert levels[0].period == pytest.approx(max(LineFit().delay(4, 0.70 * VDD), 1.25e-9))
    assert [code for _, code in dline.clamp_codes(6)] == [0, 6]
    assert dline.clamp_codes(6)[1][0] < dline.T_CLOCK


def test_handover_margin_known_answer_and_missing_delay():
    reading = dline.Reading
    readings = {1: {"preset": reading(1.80e-9, 1, 0, None, None)},
                2: {"search": reading(1.90e-9, 1, 0, None, None)}}
    assert dline.handover_margin(readings, 1) == pytest.approx(50e-12)
    readings[1]["preset"] = reading(1.88e-9, 1, 0, None, None)
    assert dline.handover_margin(readings, 1) == pytest.approx(-30e-12)
    readings[2]["search"] = reading(None, 1, 0, None, None)
    with pytest.raises(measure.MeasureError):
        dline.handover_margin(readings, 1)


def test_reach_is_the_last_level_with_edges():
    period = 2e-9
    levels = [dline.Level("lock_low", 0.78, period, 4, 0.02, 4)]
    levels += [dline.Level(f"reach{index}", 0.78 - 0.04 * index, period, 4, 0.0, 0) for index in (1, 2, 3)]
    times = dline.level_times(levels, start=0.0)
    # the line's delay grows a tenth of the period a level, and the receivers stop in reach3
    delays = [2.04e-9, 2.2e-9, 2.4e-9, 2.6e-9]
    waves = [line_wave(delay, period, cycles=24) for delay in delays]
    wave = {"time": waves[0]["time"]}
    for name in waves[0]:
        if name == "time":
            continue
        column = np.zeros_like(wave["time"])
        for index, time in enumerate(times):
            inside = (wave["time"] >= time.start) & (wave["time"] < time.end)
            column[inside] = waves[index][name][inside]
        wave[name] = column
    wave["v(c0)"] = np.where(wave["time"] >= times[3].start, 0.0, wave["v(c0)"])
    ratio, stopped, ratios = dline.reach(wave, levels, times, VDD)
    assert ratio == pytest.approx(1.2, abs=0.01)
    assert stopped == pytest.approx(0.66)
    assert [volts for volts, _ in ratios] == pytest.approx([0.78, 0.74, 0.70])
