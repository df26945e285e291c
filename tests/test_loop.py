import numpy as np
import pytest

import loop
import measure

PERIOD = 1.25e-9


def test_detector_delay_adds_the_receiver_skew():
    t0 = np.arange(20) * PERIOD
    t4 = t0 + PERIOD - 20e-12
    c0 = t0 + 400e-12
    c4 = t4 + 430e-12
    delays = loop.detector_delays(t0, t4, c0, c4, PERIOD)
    assert np.allclose(delays, PERIOD + 10e-12)


def test_detector_delay_needs_every_receiver_edge():
    t0 = np.arange(20) * PERIOD
    c4 = np.delete(t0 + PERIOD + 400e-12, 5)
    with pytest.raises(measure.MeasureError):
        loop.detector_delays(t0, t0 + PERIOD, t0 + 400e-12, c4, PERIOD)


def test_lane_duty_of_a_running_and_a_stopped_lane():
    time = np.linspace(0, 20 * PERIOD, 20001)
    lane = np.where((time % PERIOD) < 0.3 * PERIOD, 1.8, 0.0)
    assert loop.lane_duty_pct(time, lane, 1.8, 2 * PERIOD) == pytest.approx(30.0, abs=0.2)
    assert loop.lane_duty_pct(time, np.zeros(time.size), 1.8, 2 * PERIOD) == 0.0
    assert loop.lane_duty_pct(time, np.full(time.size, 1.8), 1.8, 2 * PERIOD) == 100.0


def lane_edges(lags_ps, codes=loop.LANE_CODES):
    t0 = np.arange(30) * PERIOD
    return t0, [t0 + code * PERIOD / 64 + lag * 1e-12 for code, lag in zip(codes, lags_ps)]


def test_lane_phase_of_lanes_whose_latency_wraps_the_period():
    # edges of the locked loop at tt and 800 MHz, 535.3 to 553.6 ps after their ideal code x T/64
    t0, lanes = lane_edges([535.3, 536.5, 553.6, 538.1])
    errors = loop.lane_phase_errors_lsb(t0, lanes, loop.LANE_CODES, PERIOD, 5 * PERIOD, 25 * PERIOD)
    step_ps = PERIOD / 64 * 1e12
    expected = np.array([535.3, 536.5, 553.6, 538.1]) - 540.875
    assert np.allclose(errors, expected / step_ps, atol=1e-3)


def test_lane_phase_sign_follows_the_late_lane():
    t0, lanes = lane_edges([500.0, 500.0, 500.0, 540.0])
    late_last = loop.lane_phase_errors_lsb(t0, lanes, loop.LANE_CODES, PERIOD, 5 * PERIOD, 25 * PERIOD)
    t0, lanes = lane_edges([540.0, 500.0, 500.0, 500.0])
    late_first = loop.lane_phase_errors_lsb(t0, lanes, loop.LANE_CODES, PERIOD, 5 * PERIOD, 25 * PERIOD)
    assert late_last[3] == pytest.approx(1.536, abs=0.01)
    assert late_first[0] == pytest.approx(1.536, abs=0.01)
    assert late_last[0] == pytest.approx(-0.512, abs=0.01)


def test_lane_phase_needs_edges_in_the_window():
    t0, lanes = lane_edges([500.0, 500.0, 500.0, 500.0])
    lanes[2] = lanes[2][:3]
    with pytest.raises(measure.MeasureError):
        loop.lane_phase_errors_lsb(t0, lanes, loop.LANE_CODES, PERIOD, 5 * PERIOD, 25 * PERIOD)


def decaying(start, final, ratio, count):
    return final + (start - final) * ratio ** np.arange(count)


def test_correction_of_a_line_started_short():
    errors = np.concatenate([[-12.0, -11.0], decaying(-10.0, 7.8, 0.97, 22)])
    first, last, g, right, final = loop.correction(errors)
    assert first == -12.0
    assert last == pytest.approx(7.8 - 17.8 * 0.97 ** 21)
    assert g == pytest.approx(0.03, abs=1e-4)
    assert final == pytest.approx(7.8, abs=0.05)
    assert right == 1


def test_correction_of_a_line_started_long():
    first, last, g, right, final = loop.correction(decaying(25.0, -17.0, 0.94, 24))
    assert g == pytest.approx(0.06, abs=1e-4)
    assert final == pytest.approx(-17.0, abs=0.05)
    assert right == 1


def test_correction_of_a_loop_that_runs_away():
    for start in (-10.0, 10.0):
        _, _, g, right, _ = loop.correction(decaying(start, 2.0, 1.03, 24))
        assert g == pytest.approx(-0.03, abs=1e-4)
        assert right == 0


def test_correction_needs_an_offset_to_show_its_sign():
    _, _, _, right, _ = loop.correction(decaying(2.5, 2.0, 0.97, 24))
    assert right == 0


def test_correction_of_a_sequence_with_no_decay():
    errors = np.tile([-1.0, 1.0], 12) * 3
    _, _, _, right, _ = loop.correction(errors)
    assert right == 0


def test_correction_fails_on_short_or_garbled_errors():
    with pytest.raises(measure.MeasureError):
        loop.correction(decaying(-10.0, 0.0, 0.97, 9))
    errors = decaying(-10.0, 0.0, 0.97, 24)
    errors[5] = np.nan
    with pytest.raises(measure.MeasureError):
        loop.correction(errors)


def test_settling_count_of_a_known_sequence():
    # 40 cycles 200 ps short, then within 5 ps of the final 3 ps
    errors = np.concatenate([np.full(40, -200.0), np.full(60, 3.0)])
    errors[70] = 7.9
    assert measure.settle_or_bound(errors, loop.SETTLE_LIMIT, hold=loop.HOLD_CYCLES,
                                   tail=loop.LOCK_CYCLES) == (40, True)
    errors[70] = 8.1
    with pytest.raises(measure.NotSettled):
        measure.settle_or_bound(errors, loop.SETTLE_LIMIT, hold=loop.HOLD_CYCLES, tail=loop.LOCK_CYCLES)


def test_release_errors_read_the_whole_line_error():
    period = 2.5e-9
    # reference edge j at j periods, its feedback after D = T − 1205 ps, nearer edge j, or
    # after D = T + 20 ps, nearer edge j + 1
    record = [(1, 1.295e-9), (2, 1.295e-9), (4, 20e-12), (5, 19e-12)]
    errors = loop.release_errors_ps(record, 2, period)
    assert np.allclose(errors, [-1205.0, 20.0, 19.0])


def test_release_errors_fail_on_an_empty_or_garbled_record():
    with pytest.raises(measure.MeasureError):
        loop.release_errors_ps([(2, -1e-10)], 2, 1.25e-9)
    with pytest.raises(measure.MeasureError):
        loop.release_errors_ps([(2, "x"), (3, -1e-10)], 1, 1.25e-9)
    with pytest.raises(measure.MeasureError):
        loop.release_errors_ps([(2, -1e-10)], 0, 1.25e-9)


class StubSide:
    """Stands in for the model's AnalogSide: the line is 262 ps short while preset is held,
    and after release the error of reference edge n (from 0) is −262·(1 − 0.05)^n ps."""

    def __init__(self, fit, fin_mhz):
        self.period = 1e-6 / fin_mhz
        self.time_s = 0.0
        self.reference_edges = 0
        self.released = None
        self.edge_errors = None

    def advance(self, cycles, band, preset, pump_en):
        stop = self.time_s + cycles * self.period
        while (self.reference_edges + 1) * self.period <= stop:
            self.reference_edges += 1
            if not preset and self.released is None:
                self.released = self.reference_edges
            after = 0 if self.released is None else self.reference_edges - self.released
            error = -262e-12 * 0.95 ** after
            if self.edge_errors is not None:
                self.edge_errors.append((self.reference_edges + 1, error))
        self.time_s = stop


def test_model_settling_starts_at_the_first_edge_after_release(monkeypatch):
    monkeypatch.setattr(loop, "AnalogSide", StubSide)
    errors = loop.model_settling(None, 4, 800.0)
    assert errors.size == loop.MODEL_CYCLES
    assert errors[0] == pytest.approx(-262.0)
    assert errors[1] == pytest.approx(-262.0 * 0.95)
    # within 5 ps of 0 from the first n with 262·0.95^n ≤ 5, that is n = 78
    cycles, settled = measure.settle_or_bound(errors, loop.SETTLE_LIMIT, hold=loop.HOLD_CYCLES,
                                              tail=loop.LOCK_CYCLES)
    assert (cycles, settled) == (78, True)


def test_mode_follows_corner_and_frequency():
    assert loop.choose_runs("auto", "tt", 800.0) == "settling"
    assert loop.choose_runs("auto", "tt", 400.0) == "two_runs"
    assert loop.choose_runs("auto", "ff_cold", 800.0) == "two_runs"
    assert loop.choose_runs("auto", "ss_cold", 800.0) == "settling"
    assert loop.choose_runs("two_runs", "tt", 800.0) == "two_runs"
    with pytest.raises(measure.MeasureError):
        loop.choose_runs("fast", "tt", 800.0)


def test_band_of_each_point():
    assert loop.deck_band(800.0, 1.8) == 4
    assert loop.deck_band(800.0, 1.71) == 4
    assert loop.deck_band(800.0, 1.89) == 3
    assert loop.deck_band(400.0, 1.89) == 0


def test_lock_deck_starts_in_a_fixed_state(monkeypatch, tmp_path):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(tmp_path / name.lower()))
    text = loop.lock_deck(4, 1.25e-9, 1.8, 0.9712)
    assert ".ic v(vctrl)=0.971200" in text and "vhold" not in text
    held = loop.lock_deck(4, 1.25e-9, 1.8, 0.9712, hold=True)
    assert "vhold vctrl_hold 0 0.971200" in held and ".ic v(vctrl)" not in held
    # the hold lets go of vctrl before the first input edge
    assert loop.HOLD_RELEASE + 50e-12 < loop.LOCK_CLOCK
    assert "vpreset preset 0 0" in text
    assert "vcode2 code2 0 1.8" in text and "vcode0 code0 0 0" in text
    assert ".param t_stop = 6.200000e-08" in text
    text = loop.lock_deck(4, 1.25e-9, 1.8, 0.9712, probe=True)
    assert ".param t_stop = 1.575000e-08" in text
    # band 0 at 400 MHz starts at its lock level too, after a fill of five cycles
    text = loop.lock_deck(0, 2.5e-9, 1.8, 0.945)
    assert ".ic v(vctrl)=0.945000" in text
    assert "vcode2 code2 0 0" in text
    assert ".param t_stop = 6.450000e-08" in text
    assert ".nodeset" not in text
    enable, stop = loop.lock_times(1.25e-9)
    assert enable == pytest.approx(2e-9 + 9.5 * 1.25e-9)
    assert stop - enable == pytest.approx((loop.LOCK_RUN_CYCLES + 2.5) * 1.25e-9)
    assert loop.lock_cycles(2.5e-9) == (5, loop.LOCK_RUN_CYCLES_LOW)


def test_start_level_moves_along_the_fit_slope():
    # 1.27 ps/mV, the tap 3 ps short at the probe, the detector 26 ps earlier than the taps:
    # the taps must read 21 ps long so that the detector reads 5 ps short, 24 ps longer
    level = loop.start_level(0.96, -1.27e-9, -3.0, -26.0, offset=-5e-12)
    assert level == pytest.approx(0.96 - 24e-12 / 1.27e-9)
    level = loop.start_level(0.96, -1.27e-9, -3.0, 26.0, offset=-5e-12)
    assert level == pytest.approx(0.96 + 28e-12 / 1.27e-9)


def test_start_level_needs_a_falling_line():
    with pytest.raises(measure.MeasureError):
        loop.start_level(0.96, 0.0, -3.0, 0.0)
    with pytest.raises(measure.MeasureError):
        loop.start_level(0.96, 1e-9, -3.0, 0.0)


def synthetic_line(delay, gap0, gap4, cycles=15, vdd=1.8):
    """Taps of a line of the given delay, t_k rising k·delay/4 after t0, and receivers that
    follow t0 by gap0 and t4 by gap4."""
    time = np.arange(0, cycles * PERIOD, PERIOD / 400)
    wave = {"time": time, "v(vctrl)": 0.9 + 0.01 * (time > 12e-9)}
    for k in range(5):
        wave[f"t{k}"] = np.sin(2 * np.pi * (time - 1e-9 - k * delay / 4) / PERIOD)
    for name, shift in (("c0", gap0), ("c4", delay + gap4)):
        wave[name] = vdd / 2 * (1 + np.sin(2 * np.pi * (time - 1e-9 - shift) / PERIOD))
    return wave


def test_probe_reads_tap_error_and_receiver_skew():
    wave = synthetic_line(PERIOD - 3e-12, 400e-12, 374e-12)
    error, skew, level = loop.probe_errors(wave, 1.8, PERIOD)
    assert error == pytest.approx(-3.0, abs=0.05)
    assert skew == pytest.approx(-26.0, abs=0.1)
    # vctrl over the last two cycles of the fill, 13.9 to 16.4 ns
    assert level == pytest.approx(0.91)
    wave = synthetic_line(PERIOD + 3e-12, 374e-12, 400e-12)
    error, skew, _ = loop.probe_errors(wave, 1.8, PERIOD)
    assert error == pytest.approx(3.0, abs=0.05)
    assert skew == pytest.approx(26.0, abs=0.1)


def test_probe_fails_without_receiver_edges():
    wave = synthetic_line(PERIOD - 3e-12, 400e-12, 374e-12)
    wave["c4"] = np.zeros(wave["time"].size)
    with pytest.raises(measure.MeasureError):
        loop.probe_errors(wave, 1.8, PERIOD)


def test_main_fails_on_missing_or_garbled_settings(monkeypatch, tmp_path):
    for name in ("SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_FIN_MHZ"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(measure.MeasureError):
        loop.main(["loop.py"])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_FIN_MHZ", "eight hundred")
    with pytest.raises(measure.MeasureError):
        loop.main(["loop.py"])
    monkeypatch.setenv("SIGNOFF_FIN_MHZ", "800")
    with pytest.raises(measure.MeasureError):
        loop.main(["loop.py", "fast"])


def test_settling_run_fails_without_its_waveform(monkeypatch, tmp_path):
    monkeypatch.setattr(loop, "run_spice", lambda folder, name, text: None)
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(tmp_path / name.lower()))
    with pytest.raises(measure.MeasureError):
        loop.settling_run(str(tmp_path), 4, 1.25e-9, 1.8)


def test_model_settling_stands_only_behind_a_lock_of_the_right_sign():
    assert loop.settle_withheld(False, 1) is None
    assert "start in lock" in loop.settle_withheld(True, 1)
    assert "right sign" in loop.settle_withheld(False, 0)
    assert "start in lock" in loop.settle_withheld(True, 0)


CELL = """.subckt blocks a b vdd vss
* a block whose ports run on
xone a b
+ vdd vss one
xtwo b vdd vss two
xkept a vdd vss three
rfeed vdd a 1k
.ends blocks
"""


def test_sensed_cell_moves_each_supply_pin_onto_a_source():
    text, names = loop.sensed_cell(CELL, "blocks", keep=("xkept",))
    assert names == ["xone", "xtwo"]
    lines = text.splitlines()
    assert "vsense_xone vdd vdd_xone 0" in lines
    assert "xone a b vdd_xone vss one" in lines
    assert "xtwo b vdd_xtwo vss two" in lines
    assert "xkept a vdd vss three" in lines
    assert "rfeed vdd a 1k" in lines


def test_sensed_cell_needs_a_supply_pin():
    with pytest.raises(measure.MeasureError):
        loop.sensed_cell(CELL, "other")


def test_every_sensed_block_has_a_power_group():
    _, currents = loop.sensed_netlists()
    assert len(currents) == 33
    groups = {loop.power_group(path) for path in currents}
    assert groups == {group for group, _ in loop.POWER_GROUPS}
    with pytest.raises(measure.MeasureError):
        loop.power_group("xdut.xnew")


def test_block_power_known_answer():
    _, currents = loop.sensed_netlists()
    time = np.linspace(0, 10e-9, 101)
    wave = {"time": time}
    for path, vector in currents.items():
        # 1 mA into each stage, 0.5 mA into each other block
        wave[vector] = np.full_like(time, 1e-3 if ".xline.xs" in path else 0.5e-3)
    power = loop.block_power_mw(wave, 1.8, 2e-9, 8e-9)
    assert power["line"] == pytest.approx(6 * 1.8)
    assert power["interpolators"] == pytest.approx(4 * 0.9)
    assert power["pump"] == pytest.approx(0.9)
    # a leak of a few nW the wrong way is kept, a sense wired backwards is not
    wave[currents["xdut.xcore.xsign_dummy"]] = np.full_like(time, -2e-10)
    assert loop.block_power_mw(wave, 1.8, 2e-9, 8e-9)["detector"] == pytest.approx(5 * 0.9, abs=1e-6)
    wave[currents["xdut.xcore.xsign_dummy"]] = np.full_like(time, -1e-3)
    with pytest.raises(measure.MeasureError):
        loop.block_power_mw(wave, 1.8, 2e-9, 8e-9)
    del wave[currents["xdut.xcore.xcp"]]
    with pytest.raises(measure.MeasureError):
        loop.block_power_mw(wave, 1.8, 2e-9, 8e-9)


def test_tap_swing_is_the_least_tap_over_twice_vctrl():
    time = np.linspace(0, 10e-9, 2001)
    wave = {"time": time, "v(vctrl)": np.full_like(time, 1.2)}
    for k, share in enumerate((0.95, 0.9, 0.75, 0.9, 0.95)):
        wave[f"t{k}"] = share * 1.2 * np.sin(2 * np.pi * time / 1.25e-9 + k)
    assert loop.tap_swing(wave, 2e-9, 8e-9) == pytest.approx(0.75, abs=2e-3)
    wave["t0"] = 0.5 * wave["t0"]
    assert loop.tap_swing(wave, 2e-9, 8e-9) == pytest.approx(0.95 / 2, abs=2e-3)
    with pytest.raises(measure.MeasureError):
        loop.tap_swing(wave, 20e-9, 21e-9)


def test_started_run_holds_vctrl_only_where_the_ic_start_does_not_run(monkeypatch):
    decks = []
    monkeypatch.setattr(loop, "run_deck", lambda folder, text, name="loop": decks.append(text) or text)

    def read(wave):
        if "held" not in wave:
            raise measure.MeasureError("0 reference cycles after release")
        return "figures"

    wave, figures = loop.started_run("folder", "loop", lambda hold: "held" if hold else "ic", read, "the line")
    assert (wave, figures) == ("held", "figures") and decks == ["ic", "held"]
    decks.clear()
    assert loop.started_run("folder", "loop", lambda hold: "held ic", read, "the line")[1] == "figures"
    assert decks == ["held ic"]
    with pytest.raises(measure.MeasureError):
        loop.started_run("folder", "loop", lambda hold: "ic", read, "the line")


def test_started_run_does_not_run_again_a_deck_that_ngspice_fails(monkeypatch):
    from loop_model import SimulationError
    decks = []

    def failing(folder, text, name="loop"):
        decks.append(text)
        raise SimulationError("ngspice failed")

    monkeypatch.setattr(loop, "run_deck", failing)
    with pytest.raises(SimulationError):
        loop.started_run("folder", "loop", lambda hold: "held" if hold else "ic", lambda wave: wave, "the line")
    assert decks == ["ic"]


class TripFit:
    """vlo trips at 0.67 V, vsrch at 0.81 V and vhi at 1.31 V."""

    def trip(self, name, vdd=None):
        return {"vlo": 0.67, "vsrch": 0.81, "vhi": 1.31}[name]


def test_flags_seed_the_operating_point(monkeypatch, tmp_path):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(tmp_path / name.lower()))
    fit = TripFit()
    assert loop.flag_levels(fit, 0.93, 1.8) == {"vlo": 0.0, "vsrch": 0.0, "vhi": 0.0}
    assert loop.flag_levels(fit, 0.75, 1.8) == {"vlo": 0.0, "vsrch": 1.8, "vhi": 0.0}
    assert loop.flag_levels(fit, 0.60, 1.8) == {"vlo": 1.8, "vsrch": 1.8, "vhi": 0.0}
    assert loop.flag_levels(fit, 1.40, 1.8) == {"vlo": 0.0, "vsrch": 0.0, "vhi": 1.8}
    text = loop.lock_deck(0, 2.5e-9, 1.8, 0.75, flags=loop.flag_levels(fit, 0.75, 1.8))
    assert ".nodeset v(vlo)=0 v(vsrch)=1.8 v(vhi)=0" in text
    held = loop.lock_deck(0, 2.5e-9, 1.8, 0.75, hold=True, flags=loop.flag_levels(fit, 0.75, 1.8))
    assert ".nodeset v(vlo)=0 v(vsrch)=1.8 v(vhi)=0" in held

