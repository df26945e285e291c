import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from model import jitter

FIN = 800e6
PERIOD = 1 / FIN


def flat(isf, white=0.0, flicker=0.0, kicks=8, step=20e-12):
    return jitter.Sensitivity(PERIOD, step, np.full(kicks, isf), np.full(kicks, white),
                              np.full(kicks, flicker))


def test_density_fit_recovers_white_and_flicker():
    frequency = np.logspace(3, 8, 51)
    white, flicker = 4e-24, 3e-18
    found = jitter.fit_density(frequency, np.sqrt(white + flicker / frequency))
    assert found[0] == pytest.approx(white, rel=1e-6)
    assert found[1] == pytest.approx(flicker, rel=1e-6)


def test_density_fit_refuses_bad_input():
    frequency = np.logspace(3, 8, 51)
    with pytest.raises(ValueError):
        jitter.fit_density(frequency[:3], np.ones(3))
    with pytest.raises(ValueError):
        jitter.fit_density(frequency, np.where(frequency > 1e6, 1e-12, 0.0))
    with pytest.raises(ValueError):
        jitter.fit_density(frequency, np.full(frequency.size, np.nan))


def test_white_edge_variance_of_a_flat_sensitivity():
    # 8 kicks 20 ps apart at 1e3 s/C: sigma^2 = 1e6 * 1e-24 / 2 * 160 ps
    sensitivity = flat(1e3, white=1e-24)
    assert sensitivity.edge_variance() == pytest.approx(1e6 * 1e-24 / 2 * 160e-12, rel=1e-9)
    assert sensitivity.slow_gain() == 0.0


def test_flicker_gain_follows_the_sensitivity_sign():
    rising = flat(1e3, flicker=4e-18)
    falling = flat(-1e3, flicker=4e-18)
    assert rising.slow_gain() == pytest.approx(1e3 * 2e-9 * 160e-12, rel=1e-9)
    assert falling.slow_gain() == pytest.approx(-rising.slow_gain())
    assert np.allclose(rising.density([1e6]), falling.density([1e6]))


def test_unshaped_white_source_integrates_to_its_variance_share():
    # a flat density 2 sigma^2 / f_in over 100 kHz to 100 MHz
    block = flat(1e3, white=1e-24)
    silent = flat(0.0)
    estimate = jitter.estimate(FIN, 0.1, 2e-9, 2e-12, silent, block, silent, 0.0, 0.0, 200e-12)
    interpolator = estimate.sources[1]
    expected = math.sqrt(2 * block.edge_variance() / FIN * (1e8 - 1e5)) * 1e12
    assert interpolator.rms_ps(estimate.frequency) == pytest.approx(expected, rel=0.01)
    assert estimate.total_ps() == pytest.approx(expected, rel=0.01)


def test_loop_suppresses_slow_line_noise_inside_its_bandwidth():
    stage = flat(1e3, flicker=1e-16)
    silent = flat(0.0)
    wide = jitter.estimate(FIN, 0.2, 2e-9, 2e-12, stage, silent, silent, 0.0, 0.0, 200e-12)
    narrow = jitter.estimate(FIN, 0.02, 2e-9, 2e-12, stage, silent, silent, 0.0, 0.0, 200e-12)
    line_wide = wide.sources[0].rms_ps(wide.frequency)
    line_narrow = narrow.sources[0].rms_ps(narrow.frequency)
    assert line_wide < line_narrow
    # at 100 kHz S1 to S4 are removed, which leaves S0 alone
    low = wide.sources[0].density[0] / stage.density(wide.frequency[:1])[0]
    assert low == pytest.approx(1.0, abs=0.01)
    z = np.exp(2j * np.pi * 1e8 / FIN)
    outside = abs((1 - 1 / z) / (1 - 0.8 / z)) ** 2
    high = wide.sources[0].density[-1] / stage.density(wide.frequency[-1:])[0]
    assert high == pytest.approx(1 + 4 * outside, rel=1e-3)


def test_pump_noise_reaches_the_line_through_the_gain():
    silent = flat(0.0)
    one = jitter.estimate(FIN, 0.05, 2e-9, 2e-12, silent, silent, silent, 1e-22, 0.0, 200e-12)
    double = jitter.estimate(FIN, 0.05, 4e-9, 2e-12, silent, silent, silent, 1e-22, 0.0, 200e-12)
    control = one.sources[3].rms_ps(one.frequency)
    assert control > 0
    assert double.sources[3].rms_ps(double.frequency) == pytest.approx(2 * control, rel=1e-6)
    # white charge at 100 kHz, far inside the loop: S_e = S_q (K / C)^2 / g^2
    charge = 2 * (1e-22 / 2 * 200e-12) / FIN
    assert one.sources[3].density[0] == pytest.approx(charge * (2e-9 / 2e-12) ** 2 / 0.05 ** 2, rel=0.01)
