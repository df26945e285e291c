import numpy as np
import pytest

import interp
import measure

VDD = 1.8
CODES = interp.CODES


def bench_data(step_ps, period=1.25e-9, slot_periods=4, long_step=None):
    """Reference t0 and a lane whose rising edge moves by step_ps each code slot."""
    slot = slot_periods * period
    start = 10e-9
    stop = start + (CODES + 2) * slot
    time = np.arange(0, stop, period / 200)
    phase = np.zeros(time.size)
    previous = 0.0
    for index in range(CODES + 2):
        code = index % CODES
        delay = code * step_ps * 1e-12
        if long_step is not None and code >= long_step:
            delay += 0.5 * step_ps * 1e-12
        # the lane moves to its new phase over one period, as a circuit does
        ramp = np.clip((time - start - index * slot) / period, 0, 1)
        inside = time >= start + index * slot
        phase[inside] = previous + (delay - previous) * ramp[inside]
        previous = delay
    lane = VDD / 2 * (1 + np.tanh(8 * np.sin(2 * np.pi * (time - 0.3e-9 - phase) / period)))
    reference = np.sin(2 * np.pi * time / period)
    return {
        "time": time,
        "v(t0p)": reference,
        "v(t0n)": -reference,
        "v(lane)": lane,
        "v(period_probe)": np.full(time.size, period),
        "v(slot_probe)": np.full(time.size, slot),
        "v(start_probe)": np.full(time.size, start),
    }


def test_even_steps_read_zero_dnl():
    period = 1.25e-9
    edges, *_ = interp.lane_edges_ps(bench_data(period * 1e12 / CODES), VDD)
    dnl = measure.dnl_lsb(edges, period * 1e12)
    assert np.allclose(dnl, 0.0, atol=0.05)
    assert measure.monotonic(edges, period * 1e12) == 1


def test_one_long_step_reads_half_an_lsb():
    period = 1.25e-9
    edges, *_ = interp.lane_edges_ps(bench_data(period * 1e12 / CODES, long_step=20), VDD)
    dnl = measure.dnl_lsb(edges, period * 1e12)
    assert dnl[19] == pytest.approx(0.5 - 0.5 / CODES, abs=0.06)


def test_stopped_lane_fails():
    data = bench_data(19.5)
    data["v(lane)"] = np.zeros(data["time"].size)
    with pytest.raises(measure.MeasureError):
        interp.lane_edges_ps(data, VDD)


# trim start from the committed fit

def test_band_and_first_trial_from_the_fit():
    import test_model
    fit = test_model.linear_fit()
    assert interp.choose_band(800.0) == 4
    assert interp.choose_band(400.0) == 1
    # band k is 1250 + 250 (4 - k) ps at 0.6 vdd and falls by 2 ps a mV
    level, gain = interp.trim_start(fit, 4, 800.0)
    assert level == pytest.approx(0.6 * VDD, abs=1e-3)
    assert gain == pytest.approx(-2e-9, rel=1e-6)
    level, _ = interp.trim_start(fit, 1, 400.0)
    assert level == pytest.approx(0.6 * VDD - 0.25, abs=1e-3)


def test_a_band_that_cannot_reach_one_period_starts_at_its_longest():
    import test_model
    fit = test_model.linear_fit()
    # band 4 reaches 2.5 ns nowhere and is longest at the bottom of the trim range, and band 0
    # is longer than 1.25 ns everywhere
    level, _ = interp.trim_start(fit, 4, 400.0)
    assert level == pytest.approx(interp.TRIM_LOW * VDD)
    level, _ = interp.trim_start(fit, 0, 800.0)
    assert level == pytest.approx(0.70 * VDD)


def test_a_curve_that_turns_over_short_of_one_period_starts_at_its_peak():
    import test_model
    from model.loop import Fit
    data = test_model.linear_fit().data
    grid = np.array(data["line"]["vctrl_v"])
    # band 1 peaks at 2200 ps at 1.0 V, rising 3 ps a mV below and falling 2 ps a mV above
    data["line"]["delay_ps"][1] = [2200.0 - (3000.0 * (1.0 - v) if v < 1.0 else 2000.0 * (v - 1.0))
                                   for v in grid]
    level, gain = interp.trim_start(Fit(data), 1, 400.0)
    assert level == pytest.approx(1.0, abs=0.02)
    assert gain == pytest.approx(-2e-9, rel=1e-6)


def test_a_flat_line_has_no_first_step():
    import test_model
    fit = test_model.linear_fit(gain_ns_per_v=0.0)
    with pytest.raises(measure.MeasureError):
        interp.trim_start(fit, 4, 800.0)


def test_trim_figures_are_read_from_the_deck_log(tmp_path, capsys):
    (tmp_path / "interp.log").write_text("vctrl_trim = 9.2385e-01\ntrim_error_ps = -1.2e-01\ntrials = 3\n")
    interp.trim_rows(str(tmp_path))
    out = capsys.readouterr().out
    assert "vctrl_trim = 0.92385" in out
    assert "trim_error_ps = -0.12" in out
    assert "trim_trials = 3" in out
    (tmp_path / "interp.log").write_text("vctrl_trim = 9.2385e-01\ntrials = 3\n")
    with pytest.raises(measure.MeasureError):
        interp.trim_rows(str(tmp_path))
    (tmp_path / "interp.log").write_text("vctrl_trim = nan\ntrim_error_ps = -1.2e-01\ntrials = 3\n")
    with pytest.raises(measure.MeasureError):
        interp.trim_rows(str(tmp_path))


def test_deck_takes_the_run_cells_in_place_of_its_own(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    text = interp.deck_text()
    assert ".include ip/" not in text
    assert f".include {tmp_path / 'cells.spice'}" in text
    assert text.count(".include trim.inc") == 1
    assert "ip/dll_line.sp" in text
    assert f".include {interp.ROOT}/benches/flop_clock_pin.sp" in text


def test_duty_reads_a_lane_whose_edge_sits_on_the_window_start():
    period, slot, start = 2.5e-9, 7.5e-9, 10e-9
    time = np.arange(0, start + (CODES + 2) * slot, period / 500)
    # a rising edge 2 ps before the second slot's last two periods, the lane drifting 2 ps a
    # period, so that those two periods hold one rising edge
    first = start + 2 * slot - 2 * period - 2e-12
    phase = (time - first) / (period + 2e-12)
    lane = np.where((phase % 1.0) < 0.5, VDD, 0.0)
    duty = interp.slot_duties(time, lane, VDD, period, slot, start)
    assert len(duty) == CODES
    assert min(duty) == pytest.approx(50.0, abs=0.5) and max(duty) == pytest.approx(50.0, abs=0.5)
    # a lane high for a third of each period reads 33 %
    lane = np.where(((time - first) / period % 1.0) < 1 / 3, VDD, 0.0)
    assert np.allclose(interp.slot_duties(time, lane, VDD, period, slot, start), 100 / 3, atol=0.5)
    with pytest.raises(measure.MeasureError):
        interp.slot_duties(time, np.zeros(time.size), VDD, period, slot, start)
