import json
import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
import measure
from model import AnalogSide, Fit, bandwidth_ratio, load_fit
from model import cases, fit as model_fit, search
from sampler_waves import walk_wave

VDD = 1.8
CAPACITANCE_PF = 2.0
CURRENT_UA = 50.0
GAIN_NS_PER_V = 2.0


def linear_fit(current_ua=CURRENT_UA, gain_ns_per_v=GAIN_NS_PER_V, reset_ps=0.0, up_scale=1.0):
    """Every band's delay falls linearly with vctrl, band k being 250 ps shorter than band
    k − 1, and the pump gives a fixed current, so g = I · K / C exactly."""
    grid = np.round(np.arange(0.40, 0.745, 0.01) * VDD, 5)
    delays = [[1250.0 + 250.0 * (4 - band) - gain_ns_per_v * 1e3 * (v - 0.6 * VDD) for v in grid]
              for band in range(5)]
    pump_grid = list(grid)
    return Fit({
        "generated": "test",
        "corner": "tt",
        "vdd": VDD,
        "temp_c": 27,
        "line": {"vctrl_v": list(grid), "delay_ps": delays},
        "pump": {"vctrl_v": pump_grid,
                 "up_ua": [[current_ua * up_scale] * grid.size] * 5,
                 "down_ua": [[current_ua] * grid.size] * 5},
        "railmon": {"vlo": 0.44 - 0.05 / VDD, "vsrch": 0.50, "vhi": 0.70 + 0.05 / VDD},
        "filter_pf": CAPACITANCE_PF,
        "reset_ps": reset_ps,
        "sampler_instant_ps": 300.0,
    })


def released(fit, fin_mhz, vctrl, band=4):
    analog = AnalogSide(fit, fin_mhz=fin_mhz, vctrl=vctrl)
    analog.advance(2, band, preset=0, pump_en=0)
    analog.vctrl = vctrl
    analog.advance(1, band, preset=0, pump_en=1)
    return analog


def error_sequence(analog, cycles, band=4):
    errors = []
    for _ in range(cycles):
        analog.advance(1, band, preset=0, pump_en=1)
        errors.append(analog.error_ps)
    return np.array(errors)


# a known loop

def test_first_order_loop_decays_by_one_minus_g():
    fit = linear_fit()
    g = CURRENT_UA * 1e-6 * GAIN_NS_PER_V * 1e-9 / (CAPACITANCE_PF * 1e-12)
    assert fit.loop_gain(4, 1.1) == pytest.approx(g, rel=1e-6)
    # line 200 ps short of the period: vctrl above the lock point
    start = 0.6 * VDD + 0.2 / GAIN_NS_PER_V
    errors = error_sequence(released(fit, 800.0, start), 40)
    ratios = errors[3:30] / errors[2:29]
    assert np.allclose(ratios, 1 - g, atol=0.004)
    assert errors[0] < 0 and abs(errors[-1]) < abs(errors[0])


def test_loop_error_with_reset_and_matched_pump_follows_the_same_law():
    fit = linear_fit(reset_ps=150.0)
    g = fit.loop_gain(4, 1.1)
    start = 0.6 * VDD + 0.15 / GAIN_NS_PER_V
    errors = error_sequence(released(fit, 800.0, start), 30)
    assert errors[0] < 0
    assert np.allclose(errors[3:20] / errors[2:19], 1 - g, atol=0.004)


def test_pump_mismatch_leaves_a_static_error_of_the_right_sign():
    # up 10 % strong: the reset overlap pushes vctrl up, so the line settles short
    fit = linear_fit(reset_ps=200.0, up_scale=1.1)
    analog = released(fit, 800.0, 0.6 * VDD)
    error_sequence(analog, 400)
    expected = -0.1 * 200.0 / 1.0
    assert analog.error_ps == pytest.approx(expected, rel=0.1)


# bandwidth

def brute_force_bandwidth(g):
    ratio = np.linspace(1e-5, 0.5, 200001)
    z = np.exp(1j * 2 * np.pi * ratio)
    response = np.abs(g / z / (1 - (1 - g) / z))
    return ratio[np.argmax(response < 1 / math.sqrt(2))]


@pytest.mark.parametrize("g", [0.02, 0.1, 0.26])
def test_bandwidth_matches_the_transfer_function(g):
    assert bandwidth_ratio(g) == pytest.approx(brute_force_bandwidth(g), abs=2e-5)


def test_bandwidth_known_values():
    # f_in/20 is reached between g = 0.26 and g = 0.27
    assert bandwidth_ratio(0.26) == pytest.approx(0.04829, abs=0.0001)
    assert bandwidth_ratio(0.27) > 0.05
    assert bandwidth_ratio(0.05) == pytest.approx(0.00817, abs=0.0001)


def test_loop_gain_extremes_take_the_worst_in_both_orders():
    fit = linear_fit()
    extremes = search.loop_gain_extremes(fit)
    assert extremes.g_min == pytest.approx(extremes.g_max)
    # a three times stronger pump in one band sets the worst gain, whichever band it is
    for band in (1, 3):
        data = json.loads(json.dumps(fit.data))
        data["pump"]["up_ua"][band] = [3 * CURRENT_UA] * len(data["pump"]["vctrl_v"])
        data["pump"]["down_ua"][band] = [3 * CURRENT_UA] * len(data["pump"]["vctrl_v"])
        stronger = search.loop_gain_extremes(Fit(data))
        assert stronger.g_max == pytest.approx(3 * extremes.g_max, rel=0.01)
        assert stronger.g_min == pytest.approx(extremes.g_min, rel=0.01)
        assert stronger.bw_ratio > extremes.bw_ratio


# detector pairing and samplers

def test_release_past_one_period_runs_to_twice_the_period():
    fit = linear_fit()
    period_ps = cases.release_period_ps(fit, 4, 250.0)
    analog = AnalogSide(fit, fin_mhz=1e6 / period_ps)
    flags = analog.advance(64, 4, preset=1, pump_en=0)
    assert analog.error_ps == pytest.approx(250.0, abs=2.0)
    assert flags["s_sign"] == 1
    flags = analog.advance(400, 4, preset=0, pump_en=1)
    assert analog.error_ps == pytest.approx(period_ps, abs=5.0)
    assert flags["s_harm"] == 1


def test_release_short_of_one_period_locks():
    fit = linear_fit()
    period_ps = cases.release_period_ps(fit, 4, -150.0)
    analog = AnalogSide(fit, fin_mhz=1e6 / period_ps)
    flags = analog.advance(64, 4, preset=1, pump_en=0)
    assert flags["s_sign"] == 0
    analog.advance(400, 4, preset=0, pump_en=1)
    assert analog.locked_ps(1.0)
    assert analog.flags()["s_harm"] == 0


def test_harmonic_sampler_reads_one_near_twice_the_period():
    fit = linear_fit()
    analog = AnalogSide(fit, fin_mhz=1e6 / (fit.delay(0, 1.0) * 1e12 / 2))
    assert analog.advance(4, 0, preset=0, pump_en=0)["s_harm"] == 1
    analog = AnalogSide(fit, fin_mhz=1e6 / (fit.delay(0, 1.0) * 1e12))
    assert analog.advance(4, 0, preset=0, pump_en=0)["s_harm"] == 0


# the search and the logic's cases

def test_search_locks_and_reports_failures():
    fit = linear_fit()
    result = search.run_search(fit, 700.0)
    assert result.outcome == "LOCK" and abs(result.error_ps) <= search.SETTLED_PS
    assert search.run_search(fit, cases.below_every_band_mhz(fit)).outcome == "FAIL_LOW"
    assert search.run_search(fit, cases.above_every_band_mhz(fit)).outcome == "FAIL_HIGH"


def test_band_gap_is_not_locked():
    gapped, inside = cases.with_band_gap(linear_fit(), 2, gap_ps=150.0)
    assert search.selected_lock(gapped, inside) is None
    assert search.run_search(gapped, inside).outcome == "FAIL_GAP"


def test_band_gap_lies_where_asked_and_keeps_every_delay_positive():
    fit = linear_fit()
    gapped, _ = cases.with_band_gap(fit, 2, gap_ps=150.0)
    search_level, preset_level = fit.trip("vsrch"), cases.PRESET_FRACTION * fit.vdd
    gap = gapped.delay(1, preset_level) - gapped.delay(2, search_level)
    assert gap == pytest.approx(150e-12)
    assert gapped.delay(1, preset_level) == fit.delay(1, preset_level)
    assert min(min(row) for row in gapped.data["line"]["delay_ps"]) > 0


def test_input_stopped_then_restarted_relocks():
    fit = linear_fit()
    analog = AnalogSide(fit, fin_mhz=700.0)
    assert search.run_search(fit, 700.0, analog=analog).outcome == "LOCK"
    analog.set_input(None)
    analog.advance_time(200e-9, analog.band, preset=0, pump_en=1)
    stopped = analog.flags()
    assert stopped["vlo"] == 1
    analog.set_input(700.0)
    start = analog.time_s
    result = search.run_search(fit, 700.0, analog=analog)
    assert result.outcome == "LOCK"
    assert result.lock_time_s - start < 10e-6


def test_supply_step_after_lock_raises_no_flag():
    fit = linear_fit()
    analog = AnalogSide(fit, fin_mhz=700.0)
    assert search.run_search(fit, 700.0, analog=analog).outcome == "LOCK"
    analog.set_supply(1.05 * VDD)
    flags = analog.advance(64, analog.band, preset=0, pump_en=1)
    assert not (flags["vlo"] or flags["vhi"] or flags["s_harm"])
    assert analog.locked_ps(5.0)


def test_hold_with_leakage_drifts_down():
    fit = linear_fit()
    analog = AnalogSide(fit, fin_mhz=700.0)
    search.run_search(fit, 700.0, analog=analog)
    before = analog.vctrl
    analog.set_leakage(1e-10)
    analog.advance(700 * 1000, analog.band, preset=0, pump_en=0)
    # 100 pA on 2 pF for 1 ms
    assert before - analog.vctrl == pytest.approx(0.05, rel=0.02)


# missing or garbled inputs

def test_load_fit_refuses_missing_and_garbled_files(tmp_path):
    with pytest.raises(ValueError):
        load_fit(str(tmp_path / "missing.json"))
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"corner": "tt", "vdd": 1.8')
    with pytest.raises(ValueError):
        load_fit(str(garbled))
    incomplete = json.loads(json.dumps(linear_fit().data))
    del incomplete["pump"]
    (tmp_path / "incomplete.json").write_text(json.dumps(incomplete))
    with pytest.raises(ValueError):
        load_fit(str(tmp_path / "incomplete.json"))
    short = json.loads(json.dumps(linear_fit().data))
    short["line"]["delay_ps"] = short["line"]["delay_ps"][:4]
    with pytest.raises(ValueError):
        Fit(short)


def write_columns(path, names, columns):
    with open(path, "w") as file:
        file.write(" ".join(names) + "\n")
        for row in zip(*columns):
            file.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def line_delay_ps(band, vctrl):
    return 1000.0 + 200.0 * (4 - band) - 1000.0 * (vctrl - 1.0)


def make_run_folder(path):
    """Bench results of known value: the line delays of line_delay_ps, pump currents of
    20 + 100 (vctrl - 0.72) uA up and 10 % less down, trips at 0.42, 0.5 and 0.72 of vdd,
    2 pF, detector pulses of 150 ps and a sampler instant of 300 ps."""
    os.makedirs(path)
    periods = {}
    for band in range(5):
        period = 1e-6 / (400 + 100 * band)
        levels = np.arange(0.76, 0.39, -0.03) * VDD
        periods[str(band)] = [period] * levels.size
        time = np.arange(0, 3 * period * (levels.size + 1), period / 40)
        step = np.minimum((time // (3 * period)).astype(int), levels.size - 1)
        vctrl = levels[step]
        # S1 carries 20 ps more than each stage after it, as it does behind the input clock
        stage = (line_delay_ps(band, vctrl) - 20.0) / 4 * 1e-12
        lags = [0.0, stage + 20e-12, 2 * stage + 20e-12]
        columns = [time] + [0.3 * np.sin(2 * np.pi * (time - lag) / period) for lag in lags]
        write_columns(os.path.join(path, f"line_{band}"), ["time", "t0", "t1", "t2", "v(vctrl)"],
                      columns + [vctrl])
        sweep = np.arange(0.72, 1.33, 0.027)
        for side, sign, scale in (("up", 1, 1.0), ("dn", -1, 0.9)):
            current = sign * scale * (20 + 100 * (sweep - 0.72)) * 1e-6
            write_columns(os.path.join(path, f"pump_{band}_{side}"),
                          ["v-sweep", "v(vctrl)", "pump_current"], [sweep, sweep, current])
    with open(os.path.join(path, "line_periods.json"), "w") as file:
        json.dump(periods, file)
    sweep = np.arange(0.3, 0.85, 0.002) * VDD
    flags = [VDD * (sweep < 0.42 * VDD), VDD * (sweep < 0.5 * VDD), VDD * (sweep > 0.72 * VDD)]
    names = ["v-sweep", "v(vctrl)", "v(vlo)", "v(vsrch)", "v(vhi)"]
    write_columns(os.path.join(path, "railmon_up"), names, [sweep, sweep] + flags)
    write_columns(os.path.join(path, "railmon_down"), names,
                  [sweep[::-1], sweep[::-1]] + [flag[::-1] for flag in flags])
    with open(os.path.join(path, "filter.txt"), "w") as file:
        file.write("capacitance = 2.000e-12\n")
    period = 1.25e-9
    time = np.arange(0, 20 * period, 5e-12)
    pulse = VDD * (np.mod(time, period) < 150e-12)
    write_columns(os.path.join(path, "timing"), ["time", "v(up)", "v(dn)"], [time, pulse, pulse])
    wave = walk_wave(300e-12, 340e-12)
    write_columns(os.path.join(path, "sampler"), list(wave), list(wave.values()))


def test_fit_reads_bench_results_of_known_value(tmp_path):
    make_run_folder(tmp_path / "run")
    fit = Fit(model_fit.build(str(tmp_path / "run"), "tt", VDD, 27.0))
    for band in (0, 4):
        for vctrl in (0.8, 1.0, 1.2):
            assert fit.delay(band, vctrl) * 1e12 == pytest.approx(line_delay_ps(band, vctrl), abs=5.0)
    assert fit.gain(2, 1.0) == pytest.approx(-1e-9, rel=0.03)
    assert fit.current_up(1, 1.0) == pytest.approx(48e-6, rel=0.01)
    assert fit.current_down(1, 1.0) == pytest.approx(0.9 * 48e-6, rel=0.01)
    assert fit.trip("vlo") == pytest.approx(0.42 * VDD, abs=0.005)
    assert fit.trip("vsrch") == pytest.approx(0.50 * VDD, abs=0.005)
    assert fit.trip("vhi") == pytest.approx(0.72 * VDD, abs=0.005)
    assert fit.capacitance == pytest.approx(2e-12)
    assert fit.reset == pytest.approx(150e-12, abs=6e-12)
    assert fit.sampler_instant == pytest.approx(300e-12, abs=10e-12)


def test_fit_from_missing_or_garbled_bench_results_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        model_fit.build(str(tmp_path), "tt", VDD, 27.0)
    make_run_folder(tmp_path / "run")
    (tmp_path / "run" / "pump_2_up").write_text(" v-sweep v(vctrl) pump_current\n 0.7 0.7 nan\n")
    with pytest.raises(measure.MeasureError):
        model_fit.build(str(tmp_path / "run"), "tt", VDD, 27.0)
    make_run_folder(tmp_path / "other")
    os.remove(tmp_path / "other" / "filter.txt")
    with pytest.raises(measure.MeasureError):
        model_fit.build(str(tmp_path / "other"), "tt", VDD, 27.0)
    make_run_folder(tmp_path / "third")
    (tmp_path / "third" / "line_3").write_text("time t0 t1\n0 1\n")
    with pytest.raises(measure.MeasureError):
        model_fit.build(str(tmp_path / "third"), "tt", VDD, 27.0)
    make_run_folder(tmp_path / "fourth")
    os.remove(tmp_path / "fourth" / "sampler")
    with pytest.raises(measure.MeasureError):
        model_fit.build(str(tmp_path / "fourth"), "tt", VDD, 27.0)


def test_fit_comparison_finds_a_moved_curve():
    fit = linear_fit().data
    assert model_fit.compare(fit, fit) == []
    moved = json.loads(json.dumps(fit))
    moved["line"]["delay_ps"][3] = [1.1 * d for d in moved["line"]["delay_ps"][3]]
    assert any("line delay" in text for text in model_fit.compare(moved, fit))
    assert any("line delay" in text for text in model_fit.compare(fit, moved))
    shifted = json.loads(json.dumps(fit))
    shifted["line"]["vctrl_v"] = [v + 0.01 for v in shifted["line"]["vctrl_v"]]
    assert "line vctrl grids differ" in model_fit.compare(shifted, fit)
    assert "line vctrl grids differ" in model_fit.compare(fit, shifted)
    broken = dict(fit)
    del broken["railmon"]
    assert model_fit.compare(broken, fit)


def test_line_comparison_finds_a_moved_or_garbled_curve():
    line = linear_fit().data["line"]
    assert model_fit.compare_line(line, line) == []
    moved = json.loads(json.dumps(line))
    moved["delay_ps"][0][-1] *= 1.035
    assert model_fit.compare_line(moved, line) and model_fit.compare_line(line, moved)
    moved["delay_ps"][0][-1] = line["delay_ps"][0][-1] * 1.02
    assert model_fit.compare_line(moved, line) == []
    short = json.loads(json.dumps(line))
    short["delay_ps"] = short["delay_ps"][:4]
    assert model_fit.compare_line(short, line)
    assert model_fit.compare_line({"vctrl_v": line["vctrl_v"]}, line)
    shifted = dict(line, vctrl_v=[v + 0.01 for v in line["vctrl_v"]])
    assert model_fit.compare_line(shifted, line) == ["line vctrl grids differ"]


def test_fit_takes_a_given_line_in_place_of_the_folder_decks(tmp_path):
    make_run_folder(tmp_path / "run")
    line = model_fit.line_section(str(tmp_path / "run"), VDD)
    for band in range(5):
        os.remove(tmp_path / "run" / f"line_{band}")
    with pytest.raises(measure.MeasureError):
        model_fit.build(str(tmp_path / "run"), "tt", VDD, 27.0)
    fit = model_fit.build(str(tmp_path / "run"), "tt", VDD, 27.0, line)
    assert fit["line"] == line
    assert Fit(fit).delay(2, 1.0) * 1e12 == pytest.approx(line_delay_ps(2, 1.0), abs=5.0)


def test_worst_lock_time_is_the_longest_in_either_order():
    fit = linear_fit()
    slow, fast = 420.0, 760.0
    times = {fin: search.run_search(fit, fin).lock_time_s * 1e6 for fin in (slow, fast)}
    assert times[slow] != pytest.approx(times[fast])
    longest = max(times, key=times.get)
    for order in ([slow, fast], [fast, slow]):
        worst = search.worst_lock_time(fit, order)
        assert worst.fin_mhz == longest
        assert worst.time_us == pytest.approx(times[longest])


def test_a_failed_search_counts_as_the_failure_time():
    fit = linear_fit()
    worst = search.worst_lock_time(fit, [700.0, cases.below_every_band_mhz(fit)])
    assert worst.time_us == search.FAILED_US


def test_line_section_needs_the_periods_of_its_levels(tmp_path):
    make_run_folder(tmp_path / "run")
    line = model_fit.line_section(str(tmp_path / "run"), VDD)
    assert line["period_ps"][4] == pytest.approx([1250.0] * len(line["vctrl_v"]))
    periods = tmp_path / "run" / "line_periods.json"
    periods.write_text(json.dumps({str(band): [2.5e-9] * 3 for band in range(5)}))
    with pytest.raises(measure.MeasureError):
        model_fit.line_section(str(tmp_path / "run"), VDD)
    periods.unlink()
    with pytest.raises(measure.MeasureError):
        model_fit.line_section(str(tmp_path / "run"), VDD)
