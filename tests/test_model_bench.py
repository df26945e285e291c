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
    write_columns(tmp_path / "agree_kick", ["time", "v(xdut.xcore.c0)", "v(xdut.xcore.c4)", "v(vctrl)",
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
    write_columns(tmp_path / "agree_no_kick", ["time", "v(xdut.xcore.c0)", "v(xdut.xcore.c4)", "v(vctrl)",
                                               "v(code2)", "v(code1)", "v(code0)"],
                  [time, flat, flat, flat, flat, flat, flat])
    with pytest.raises(measure.MeasureError):
        loop_model.transistor_errors(str(tmp_path), VDD, edges, "agree_no_kick")
    with pytest.raises(measure.MeasureError):
        loop_model.transistor_errors(str(tmp_path), VDD, edges, "agree_kick")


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


# kick and no-kick comparison

def responses(step_edge, count, kick_ps, decay, end_ps, parting_ps=0.0):
    """Errors in seconds of a loop converging to end_ps by 0.9 a cycle, and the same loop
    kicked after step_edge by kick_ps that dies away by decay a cycle."""
    still, kicked = {}, {}
    for k in range(count):
        still[k] = (end_ps + 30.0 * 0.9 ** k) * 1e-12
        kicked[k] = still[k] + (kick_ps * decay ** (k - step_edge - 1) * 1e-12 if k > step_edge else 0.0)
    kicked[loop_model.FILL_CYCLES] += parting_ps * 1e-12
    return kicked, still


def test_kick_responses_are_compared_each_about_its_own_end_point():
    _, step_edge = loop_model.clock_edges(PERIOD)
    count = step_edge + loop_model.AFTER_STEP_CYCLES + 1
    # the transistors and the model end at different static errors and converge alike
    measured = responses(step_edge, count, -40.0, 0.95, end_ps=12.0)
    predicted = responses(step_edge, count, -40.0, 0.95, end_ps=0.0)
    compared, transistor, model, worst, parting = loop_model.compare_kicks(measured, predicted, step_edge, count)
    assert compared[0] == step_edge and len(compared) == count - step_edge
    assert transistor[0] == 0.0 and transistor[1] == pytest.approx(-40e-12)
    assert worst == pytest.approx(0.0, abs=1e-18)
    assert parting == 0.0
    # a model that decays twice as fast per cycle misses by the largest gap of the two curves
    predicted = responses(step_edge, count, -40.0, 0.90, end_ps=0.0)
    _, transistor, model, worst, _ = loop_model.compare_kicks(measured, predicted, step_edge, count)
    gap = np.max(np.abs(-40.0 * 0.95 ** np.arange(len(model) - 1) + 40.0 * 0.90 ** np.arange(len(model) - 1)))
    assert worst == pytest.approx(gap * 1e-12, rel=1e-6)
    # the worst does not depend on which of the two is the larger
    _, _, _, swapped, _ = loop_model.compare_kicks(predicted, measured, step_edge, count)
    assert swapped == pytest.approx(worst)


def test_decks_that_part_before_the_kick_fail():
    _, step_edge = loop_model.clock_edges(PERIOD)
    count = step_edge + loop_model.AFTER_STEP_CYCLES + 1
    predicted = responses(step_edge, count, -40.0, 0.95, end_ps=0.0)
    measured = responses(step_edge, count, -40.0, 0.95, end_ps=5.0, parting_ps=1.0)
    with pytest.raises(measure.MeasureError):
        loop_model.compare_kicks(measured, predicted, step_edge, count)
    short = responses(step_edge, step_edge + 5, -40.0, 0.95, end_ps=5.0)
    with pytest.raises(measure.MeasureError):
        loop_model.compare_kicks(short, predicted, step_edge, count)


def test_decay_per_cycle_of_a_known_response():
    assert loop_model.decay_per_cycle(-40.0 * 0.93 ** np.arange(30)) == pytest.approx(0.93, rel=1e-6)
    peaked = np.concatenate(([-10.0, -30.0], -45.0 * 0.8 ** np.arange(20)))
    assert loop_model.decay_per_cycle(peaked) == pytest.approx(0.8, rel=1e-6)
    assert np.isnan(loop_model.decay_per_cycle([1.0, 2.0, 1.0]))


def test_model_kick_response_is_the_kicked_run_less_the_still_one():
    import test_model
    fit = test_model.linear_fit()
    _, step_edge = loop_model.clock_edges(PERIOD)
    kicked = loop_model.model_errors(fit, 4, -20e-12, PERIOD, step_edge, kicked=True)
    still = loop_model.model_errors(fit, 4, -20e-12, PERIOD, step_edge, kicked=False)
    assert all(kicked[k] == still[k] for k in still if k <= step_edge)
    assert sum(k <= step_edge for k in still) >= step_edge - 2
    g = fit.loop_gain(4, loop_model.lock_level(fit, 4, PERIOD))
    response = np.array([kicked[k] - still[k] for k in range(step_edge + 1, step_edge + loop_model.AFTER_STEP_CYCLES)])
    # the kick shortens the line by STEP_PS at once, and the first-order loop takes it back
    assert response[0] == pytest.approx(-loop_model.STEP_PS * 1e-12, rel=0.02)
    assert response[10] / response[0] == pytest.approx((1 - g) ** 10, rel=0.03)


def test_agree_decks_with_and_without_the_kick_differ_only_in_its_size(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setattr(loop_model, "flip_flop", lambda: ".subckt sky130_fd_sc_hd__dfxtp_2 CLK\n.ends")
    import test_model
    fit = test_model.linear_fit()
    kicked, _, _ = loop_model.agree_deck(fit, VDD, kicked=True)
    still, _, _ = loop_model.agree_deck(fit, VDD, kicked=False)
    kicked_lines, still_lines = kicked.splitlines(), still.splitlines()
    assert len(kicked_lines) == len(still_lines)
    different = [(a, b) for a, b in zip(kicked_lines, still_lines) if a != b]
    assert [a.split()[1] for a, _ in different if a.startswith(".param")] == ["i_kick"]
    assert any("wrdata agree_kick" in a and "wrdata agree_no_kick" in b for a, b in different)
    assert len(different) == 2
    assert "0.000000e+00" in [b for a, b in different if a.startswith(".param")][0]


def test_noise_deck_prints_its_analysis_time_once_after_every_analysis(monkeypatch, tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text("".join(open(os.path.join(ROOT, "ip", f"{name}.sp")).read()
                             for name in ("dll_stage", "dll_lanebuf")))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))
    monkeypatch.setattr(loop_model, "flip_flop", lambda: ".subckt sky130_fd_sc_hd__dfxtp_2 CLK\n.ends")
    levels = {"tap": (0.1, 0.9, 0.5), "mix": (0.2, 0.8, 0.5)}
    lines = loop_model.noise_deck(4, VDD, 0.95, levels).splitlines()
    analyses = [index for index, line in enumerate(lines) if line.startswith("noise ")]
    times = [index for index, line in enumerate(lines) if line.startswith("rusage")]
    assert len(analyses) == 7
    assert len(times) == 1 and times[0] > analyses[-1]


def test_agree_rows_give_zero_for_transistors_that_follow_the_model(tmp_path, monkeypatch, capsys):
    """The decks are replaced by the model's own errors written as c0 and c4 edges, so the
    comparison must find no difference, and a transistor response 1.5 times the model's
    must miss by half its largest step."""
    import test_model
    fit = test_model.linear_fit()
    edges, step_edge = loop_model.clock_edges(PERIOD)
    start = -15e-12
    model = {kicked: loop_model.model_errors(fit, 4, start, PERIOD, step_edge, kicked) for kicked in (True, False)}

    def write_deck(scale):
        def run_spice(folder, name, text):
            kicked = name == "agree_kick"
            errors = {k: model[False][k] + scale * (model[kicked][k] - model[False][k])
                      for k in model[kicked] if k in model[False]}
            errors[loop_model.FILL_CYCLES] = start
            c0 = edges + 150e-12
            c4 = np.array([c0[k] + errors.get(k, 0.0) for k in range(edges.size)])
            time = np.arange(0, edges[-1] + PERIOD, 2e-12)
            write_columns(os.path.join(folder, name), ["time", "v(xdut.xcore.c0)", "v(xdut.xcore.c4)",
                                                       "v(vctrl)", "v(code2)", "v(code1)", "v(code0)"],
                          [time, square(time, c0, PERIOD / 2), square(time, c4, PERIOD / 2), np.ones(time.size),
                           np.full(time.size, VDD), np.zeros(time.size), np.zeros(time.size)])
        return run_spice

    monkeypatch.setattr(loop_model, "agree_deck", lambda fit, vdd, kicked=True: ("", edges, step_edge))
    figures = {}
    for scale in (1.0, 1.5):
        monkeypatch.setattr(loop_model, "run_spice", write_deck(scale))
        loop_model.agree_rows(str(tmp_path), VDD, fit)
        figures[scale] = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures[1.0]["step_error_pct"]) < 0.5
    assert float(figures[1.0]["transistor_step_ps"]) == pytest.approx(float(figures[1.0]["model_step_ps"]), abs=0.1)
    worst = 0.5 * float(figures[1.5]["model_step_ps"])
    assert float(figures[1.5]["step_error_pct"]) == pytest.approx(100 * worst / loop_model.STEP_PS, rel=0.02)
    assert figures[1.5]["band"] == "4"
    rows = (tmp_path / "agree.csv").read_text().splitlines()
    assert rows[0] == ("edge,transistor_kick_ps,transistor_no_kick_ps,transistor_response_ps,"
                       "model_kick_ps,model_no_kick_ps,model_response_ps")
    assert len(rows) > loop_model.AFTER_STEP_CYCLES


def test_model_starts_at_the_transistors_error_where_its_curve_reaches_it():
    import test_model
    fit = test_model.linear_fit()
    assert loop_model.model_start_error(fit, 4, PERIOD, -15e-12) == pytest.approx(-15e-12)
    # band 4 of the linear fit is no shorter than 1250 - 2000 * 0.2 ps at its top
    assert loop_model.model_start_error(fit, 4, PERIOD, -600e-12) == loop_model.START_SHORT
