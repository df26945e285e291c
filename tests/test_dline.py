import numpy as np
import pytest

import dline
import measure

VDD = 1.8


def line_wave(stage_delay, period, vctrl_fraction, cycles=12):
    time = np.arange(0, cycles * period, period / 400)
    wave = {"time": time, "v(vctrl)": np.full(time.size, vctrl_fraction * VDD)}
    for k in range(5):
        wave[f"t{k}"] = np.sin(2 * np.pi * (time - k * stage_delay) / period)
    return wave


def test_input_period_follows_code():
    assert dline.input_period(4) == pytest.approx(1.25e-9)
    assert dline.input_period(0) == pytest.approx(2.5e-9)
    assert dline.input_period(2) == pytest.approx(1 / 600e6)
    assert dline.input_period(7) == pytest.approx(1.25e-9)


def test_tuning_curve_sums_four_stages():
    fractions, delays = dline.tuning_curve(line_wave(300e-12, 1.25e-9, 0.6), 1.25e-9, VDD)
    assert np.allclose(delays, 1.2e-9, atol=1e-12)
    assert np.allclose(fractions, 0.6)


def test_tuning_curve_needs_a_whole_line():
    wave = line_wave(300e-12, 1.25e-9, 0.6)
    wave["t4"] = np.full(wave["time"].size, -1.0)
    with pytest.raises(measure.MeasureError):
        dline.tuning_curve(wave, 1.25e-9, VDD)


def test_overlap_pct_both_orders_and_gap():
    assert dline.overlap_pct((1.0, 2.0), (1.5, 3.0)) == pytest.approx(50.0)
    assert dline.overlap_pct((1.5, 3.0), (1.0, 2.0)) == pytest.approx(50.0)
    assert dline.overlap_pct((1.0, 2.0), (2.5, 3.0)) == pytest.approx(-100.0)


def test_gain_is_a_magnitude_in_ns_per_volt():
    fractions = np.linspace(0.44, 0.70, 40)
    delays = (2.0 - 3.0 * fractions * VDD) * 1e-9
    assert dline.gain_ns_per_v((fractions, delays), 0.5, 0.6, VDD) == pytest.approx(3.0)


def test_value_at_and_delay_range():
    fractions = np.array([0.40, 0.45, 0.55, 0.69, 0.75])
    delays = np.array([5.0, 4.0, 3.0, 2.0, 1.0])
    curve = (fractions, delays)
    assert dline.value_at(curve, 0.55) == 3.0
    assert dline.value_at(curve, 0.60) is None
    assert dline.delay_range(curve) == (2.0, 4.0)


def test_crossing_fraction():
    fractions = np.linspace(0.70, 0.44, 27)
    delays = np.linspace(1.0e-9, 1.5e-9, 27)
    assert dline.crossing_fraction((fractions, delays), 1.25e-9) == pytest.approx(0.57)
    assert dline.crossing_fraction((fractions, delays), 2e-9) is None


def test_power_window_opens_where_vctrl_reaches_0_59_of_vdd():
    time = np.linspace(0, 100e-9, 10001)
    wave = {"time": time, "v(vctrl)": (0.72 - 0.30 * time / 100e-9) * VDD}
    assert dline.power_start(wave, VDD) == pytest.approx(43.333e-9, abs=0.02e-9)


def test_power_window_needs_vctrl_to_fall_far_enough():
    time = np.linspace(0, 100e-9, 101)
    wave = {"time": time, "v(vctrl)": np.full(time.size, 0.65 * VDD)}
    with pytest.raises(measure.MeasureError):
        dline.power_start(wave, VDD)


def clamp_curve(offsets_ps=(0.0, 0.0, 0.0, 0.0)):
    fractions, delays = [], []
    for fraction, base_ps, offset_ps in zip(dline.CLAMP_FRACTIONS, (760, 785, 920, 1170), offsets_ps):
        fractions += [fraction] * 3
        delays += [(base_ps + offset_ps) * 1e-12] * 3
    return np.array(fractions), np.array(delays)


def test_clamp_error_is_the_largest_difference_from_code_4():
    curves = {4: clamp_curve(), 5: clamp_curve((0, 0, 1.5, 0)), 6: clamp_curve((-0.7, 0, 0, 0)),
              7: clamp_curve()}
    assert dline.clamp_error_ps(curves) == pytest.approx(1.5, abs=1e-6)
    curves[6] = clamp_curve((0, 0, 0, -3.0))
    assert dline.clamp_error_ps(curves) == pytest.approx(3.0, abs=1e-6)


def test_clamp_error_needs_every_fraction_and_code():
    fractions, delays = clamp_curve()
    curves = {4: clamp_curve(), 5: clamp_curve(), 6: (fractions[:9], delays[:9]), 7: clamp_curve()}
    with pytest.raises(measure.MeasureError):
        dline.clamp_error_ps(curves)
    with pytest.raises(KeyError):
        dline.clamp_error_ps({4: clamp_curve(), 5: clamp_curve(), 6: clamp_curve()})


def stepped_wave(levels, period=1.25e-9, extra=50e-12, unsettled_cycles=2.5, ramp_cycles=0):
    """Taps of a line whose four-stage delay follows held vctrl levels, given as (fraction, cycles,
    line delay), and reads extra longer for the first unsettled_cycles of each level, then an
    optional ramp of vctrl down by 0.1 of vdd at the last level's delay."""
    total = sum(cycles for _, cycles, _ in levels) + ramp_cycles
    time = np.arange(0, total * period, period / 400)
    vctrl = np.empty(time.size)
    stage = np.empty(time.size)
    begin = 0.0
    for fraction, cycles, delay in levels:
        end = begin + cycles * period
        span = (time >= begin) & (time < end)
        vctrl[span] = fraction * VDD
        stage[span] = (delay + extra * (time[span] < begin + unsettled_cycles * period)) / 4
        begin = end
    ramp = time >= begin
    vctrl[ramp] = (levels[-1][0] - 0.1 * (time[ramp] - begin) / (ramp_cycles * period or 1)) * VDD
    stage[ramp] = levels[-1][2] / 4
    wave = {"time": time, "v(vctrl)": vctrl}
    for k in range(5):
        wave[f"t{k}"] = np.sin(2 * np.pi * (time - k * stage) / period)
    return wave


def test_held_levels_skip_the_ramp():
    wave = stepped_wave([(0.70, 5, 1.0e-9), (0.66, 4, 1.1e-9)], ramp_cycles=20)
    spans = dline.held_levels(wave["time"], wave["v(vctrl)"], 1.25e-9)
    assert [round(level / VDD, 3) for _, _, level in spans] == [0.70, 0.66]
    assert spans[0][0] == 0.0
    assert spans[1][0] == pytest.approx(5 * 1.25e-9, abs=1e-11)


def test_held_curve_reads_each_level_after_it_settles():
    levels = [(0.70, 5, 1.0e-9), (0.68, 4.2, 1.05e-9), (0.66, 4.2, 1.1e-9)]
    fractions, delays = dline.held_curve(stepped_wave(levels), 1.25e-9, VDD)
    for fraction, _, delay in levels:
        read = delays[np.isclose(fractions, fraction)]
        assert read.size >= 1
        assert np.allclose(read, delay, atol=1e-12)


def test_held_curve_needs_a_level():
    wave = stepped_wave([(0.70, 0.5, 1.0e-9)], ramp_cycles=30)
    with pytest.raises(measure.MeasureError):
        dline.held_curve(wave, 1.25e-9, VDD)


def test_ramp_curve_starts_after_the_last_level():
    wave = stepped_wave([(0.70, 5, 1.0e-9), (0.66, 4.2, 1.1e-9)], ramp_cycles=20)
    fractions, delays = dline.ramp_curve(wave, 1.25e-9, VDD)
    assert fractions.size >= 18
    assert fractions.max() < 0.66 and fractions.min() > 0.56
    assert np.allclose(delays, 1.1e-9, atol=1e-12)


def test_ramp_curve_needs_a_ramp():
    wave = stepped_wave([(0.70, 5, 1.0e-9), (0.66, 4.2, 1.1e-9)])
    with pytest.raises(measure.MeasureError):
        dline.ramp_curve(wave, 1.25e-9, VDD)
