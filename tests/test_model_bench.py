import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "tests"))
import loop_model
import measure

VDD = 1.8
PERIOD = 1e-6 / loop_model.AGREE_FIN_MHZ


def write_columns(path, names, columns):
    with open(path, "w") as file:
        file.write(" ".join(names) + "\n")
        for row in zip(*columns):
            file.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def square(time, edges, width):
    """A logic wave high for `width` after each edge, with 20 ps ramps."""
    value = np.zeros_like(time)
    for edge in edges:
        value = np.maximum(value, np.clip((time - edge) / 20e-12 + 0.5, 0, 1)
                           * np.clip((edge + width - time) / 20e-12 + 0.5, 0, 1))
    return VDD * value


def test_clock_edges_are_one_period_apart_and_the_kick_follows_the_fill():
    edges, step_edge = loop_model.clock_edges(PERIOD)
    assert np.allclose(np.diff(edges), PERIOD)
    assert step_edge == loop_model.FILL_CYCLES + loop_model.BEFORE_STEP_CYCLES
    assert edges.size > step_edge + loop_model.AFTER_STEP_CYCLES


def test_kick_charge_steps_the_model_line_by_the_step():
    import test_model
    fit = test_model.linear_fit()
    charge = loop_model.kick_charge(fit, 4, PERIOD)
    # 40 ps at 2 ns/V on 2 pF
    assert charge == pytest.approx(2e-12 * 40e-12 / 2e-9, rel=1e-3)


def test_transistor_errors_read_sign_and_size_of_the_detector_error(tmp_path):
    edges, _ = loop_model.clock_edges(PERIOD)
    # fb late by 30 ps on even edges and early by 10 ps on odd ones, band 3
    errors = np.where(np.arange(edges.size) % 2 == 0, 30e-12, -10e-12)
    c0 = edges + 150e-12
    c4 = c0 + errors
    time = np.arange(0, edges[-1] + PERIOD, 2e-12)
    write_columns(tmp_path / "agree", ["time", "v(xdut.xcore.c0)", "v(xdut.xcore.c4)", "v(vctrl)",
                                       "v(code2)", "v(code1)", "v(code0)"],
                  [time, square(time, c0, PERIOD / 2), square(time, c4, PERIOD / 2),
                   np.full(time.size, 1.0), np.zeros(time.size), np.full(time.size, VDD),
                   np.full(time.size, VDD)])
    found, band = loop_model.transistor_errors(str(tmp_path), VDD, edges)
    assert band == 3
    assert found[4] == pytest.approx(30e-12, abs=0.5e-12)
    assert found[5] == pytest.approx(-10e-12, abs=0.5e-12)


def test_transistor_errors_fail_without_edges(tmp_path):
    edges, _ = loop_model.clock_edges(PERIOD)
    time = np.arange(0, edges[-1], 5e-12)
    flat = np.zeros(time.size)
    write_columns(tmp_path / "agree", ["time", "v(xdut.xcore.c0)", "v(xdut.xcore.c4)", "v(vctrl)",
                                       "v(code2)", "v(code1)", "v(code0)"],
                  [time, flat, flat, flat, flat, flat, flat])
    with pytest.raises(measure.MeasureError):
        loop_model.transistor_errors(str(tmp_path), VDD, edges)
    with pytest.raises(measure.MeasureError):
        loop_model.transistor_errors(str(tmp_path / "missing"), VDD, edges)


def test_sensitivities_divide_each_shift_by_its_charge(tmp_path):
    settle = loop_model.ISF_SETTLE_CYCLES
    kicks = [("stage", 0.225e-9 + (settle + 2 * k) * PERIOD + 0.6e-9, 0.0) for k in range(3)]
    kicks.append(("buffer", 0.225e-9 + (settle + 6) * PERIOD + 0.9e-9, 0.0))
    cycles = settle + 8
    base = 0.2e-9 + np.arange(cycles + 7) * PERIOD + 1.0e-9
    shifted = base.copy()
    # each kick moves the first lane edge after it
    shifts = [-6e-12, -3e-12, 2e-12, -2.5e-12]
    for (_, time, _), shift in zip(kicks, shifts):
        shifted[np.argmax(base > time)] += shift
    time = np.arange(0, base[-1] + PERIOD, 1e-12)
    write_columns(tmp_path / "kicks", ["time", "v(lane)"], [time, square(time, shifted, PERIOD / 2)])
    found = loop_model.sensitivities(str(tmp_path), VDD, kicks, PERIOD)
    charge = loop_model.KICK_CHARGE
    assert [value for _, value in found["stage"]] == pytest.approx(
        [shift / charge["stage"] for shift in shifts[:3]], rel=0.05)
    assert found["buffer"][0][1] == pytest.approx(-2.5e-12 / charge["buffer"], rel=0.05)


def test_sensitivities_fail_while_the_lane_is_still_settling(tmp_path):
    settle = loop_model.ISF_SETTLE_CYCLES
    kicks = [("stage", 0.225e-9 + (settle + 2 * k) * PERIOD + 0.6e-9, 0.0) for k in range(3)]
    base = 0.2e-9 + np.arange(settle + 9) * PERIOD + 1.0e-9
    # the edges before the first kick still drift 4 ps a period
    base[:settle] -= 4e-12 * np.arange(settle, 0, -1)
    time = np.arange(0, base[-1] + PERIOD, 1e-12)
    write_columns(tmp_path / "kicks", ["time", "v(lane)"], [time, square(time, base, PERIOD / 2)])
    with pytest.raises(measure.MeasureError):
        loop_model.sensitivities(str(tmp_path), VDD, kicks, PERIOD)
