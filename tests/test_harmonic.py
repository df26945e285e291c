import numpy as np
import pytest

import harmonic
import measure

VDD = 1.8
PERIOD = 1.25e-9


def sampler_wave(line_delay, sign_value, harm_value, cycles=12):
    """Taps with a fixed line delay, c0 on t0, and samplers holding the given outputs."""
    time = np.arange(0, cycles * PERIOD, PERIOD / 200)
    wave = {"time": time, "v(vctrl)": np.full(time.size, 0.66 * VDD)}
    for k in range(5):
        wave[f"t{k}"] = np.sin(2 * np.pi * (time - k * line_delay / 4) / PERIOD)
    wave["v(c0)"] = VDD * (wave["t0"] > 0)
    wave["v(s_sign)"] = np.full(time.size, VDD * sign_value)
    wave["v(s_harm)"] = np.full(time.size, VDD * harm_value)
    return wave


def test_decisions_pair_each_clock_edge_with_the_line_delay():
    delays, sign, harm = harmonic.decisions(sampler_wave(1.0e-9, 0, 1), VDD)
    assert delays.size >= 8
    assert np.allclose(delays, 1.0e-9, atol=1e-12)
    assert not sign.any()
    assert harm.all()


def test_short_figures_read_both_samplers():
    delays = np.full(6, 1.0e-9)
    assert harmonic.short_figures(delays, np.zeros(6), np.zeros(6)) == pytest.approx((1.0e-9, 1, 1, 1))
    sign = np.array([0, 0, 0, 0, 0, 1])
    assert harmonic.short_figures(delays, sign, np.zeros(6))[2] == 0
    assert harmonic.short_figures(delays, np.zeros(6), sign)[3] == 0


def test_short_figures_flag_a_line_longer_than_the_period():
    delays = np.array([1.0e-9, 1.0e-9, 1.0e-9, 1.0e-9, 1.0e-9, 1.3e-9])
    assert harmonic.short_figures(delays, np.zeros(6), np.zeros(6))[1] == 0
    with pytest.raises(measure.MeasureError):
        harmonic.short_figures(delays[:3], np.zeros(3), np.zeros(3))


def test_double_figures_read_the_decisions_nearest_two_periods():
    delays = np.linspace(2.0e-9, 2.9e-9, 10)
    harm = (np.abs(delays - 2.5e-9) < 0.15e-9).astype(int)
    delay, reached, detected, _ = harmonic.double_figures(delays, np.zeros(10), harm)
    assert delay == pytest.approx(2.5e-9, abs=0.05e-9)
    assert reached == 1
    assert detected == 1
    assert harmonic.double_figures(delays, np.zeros(10), 1 - harm)[2] == 0
    assert harmonic.double_figures(delays[::-1], np.zeros(10), harm[::-1])[2] == 1


def test_double_figures_flag_a_line_that_never_reaches_two_periods():
    delays = np.linspace(1.8e-9, 2.3e-9, 8)
    assert harmonic.double_figures(delays, np.zeros(8), np.ones(8))[1] == 0


def test_decisions_of_a_dead_line_fail():
    wave = sampler_wave(1.0e-9, 0, 0)
    wave["t2"] = np.full(wave["time"].size, -1.0)
    with pytest.raises(measure.MeasureError):
        harmonic.decisions(wave, VDD)


def test_sampling_delay_from_c0_to_c0d():
    wave = sampler_wave(1.0e-9, 0, 0)
    wave["v(c0d)"] = np.interp(wave["time"] - 300e-12, wave["time"], wave["v(c0)"])
    assert harmonic.sampling_delay(wave, VDD) == pytest.approx(300e-12, abs=2e-12)
    wave["v(c0d)"] = np.zeros(wave["time"].size)
    with pytest.raises(measure.MeasureError):
        harmonic.sampling_delay(wave, VDD)
