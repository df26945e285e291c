import numpy as np
import pytest

import measure
import railmon

VDD = 1.8
TOP = 0.80 * VDD
BOTTOM = 0.32 * VDD
OVERDRIVE = 0.02
STEP = 1e-9
FRACTIONS = {name: fraction for name, fraction, _ in railmon.FLAGS}


def control_voltage(time):
    """The deck's vctrl: slow ramps, then a step out and back across each threshold."""
    points = [(0, TOP), (railmon.SETTLE, TOP), (railmon.SETTLE + railmon.RAMP, BOTTOM),
              (2 * railmon.SETTLE + railmon.RAMP, BOTTOM), (2 * railmon.SETTLE + 2 * railmon.RAMP, TOP),
              (railmon.STEPS, TOP)]
    levels = []
    for name, out_sign in (("vlo", -1), ("vsrch", -1), ("vhi", 1)):
        inside = FRACTIONS[name] * VDD - out_sign * OVERDRIVE
        outside = FRACTIONS[name] * VDD + out_sign * OVERDRIVE
        levels += [inside, outside, inside]
    for k, level in enumerate(levels):
        start = railmon.STEPS + k * railmon.HOLD
        points += [(start + STEP, level), (start + railmon.HOLD, level)]
    times, values = zip(*points)
    return np.interp(time, times, values)


def comparator(time, vctrl, fraction, below, hysteresis, assert_delay, release_delay):
    """An ideal comparator with hysteresis, asserting a little outside its threshold."""
    state = np.zeros(time.size)
    high = False
    for k, level in enumerate(vctrl):
        outside = fraction * VDD - level if below else level - fraction * VDD
        if not high and outside > 0:
            high = True
        elif high and outside < -hysteresis:
            high = False
        state[k] = VDD if high else 0.0
    rises = np.nonzero(np.diff(state) > 0)[0]
    falls = np.nonzero(np.diff(state) < 0)[0]
    shifted = np.full(time.size, state[0])
    edges = sorted([(time[k], VDD, assert_delay) for k in rises] + [(time[k], 0.0, release_delay) for k in falls])
    for edge_time, value, delay in edges:
        shifted[time >= edge_time + delay] = value
    return shifted


def railmon_data(delays=None, swap_search=False):
    delays = delays or {}
    time = np.arange(0, railmon.STEPS + 9 * railmon.HOLD, 0.25e-9)
    vctrl = control_voltage(time)
    data = {"time": time, "v(vctrl)": vctrl}
    for name, fraction, below in railmon.FLAGS:
        assert_delay, release_delay = delays.get(name, (2e-9, 2e-9))
        flag = comparator(time, vctrl, fraction, below, 0.005, assert_delay, release_delay)
        if swap_search and name == "vsrch":
            flag = VDD - flag
        data[f"v({name})"] = flag
    return data


def write_run(folder, data):
    names = list(data)
    rows = np.column_stack([data[name] for name in names])
    np.savetxt(folder / "railmon.txt", rows, header=" ".join(names), comments=" ")
    (folder / "run.log").write_text("Total analysis time (seconds) = 2.5\n")


def figures(text):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in text.strip().splitlines())}


def run_main(tmp_path, monkeypatch, capsys, data):
    write_run(tmp_path, data)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    railmon.main()
    return figures(capsys.readouterr().out)


def test_trips_delays_and_margin(tmp_path, monkeypatch, capsys):
    result = run_main(tmp_path, monkeypatch, capsys, railmon_data())
    rate = (TOP - BOTTOM) / railmon.RAMP
    assert result["vlo_trip_v"] == pytest.approx(0.372222 * VDD - rate * 2e-9, abs=3e-4)
    assert result["vsrch_trip_fraction"] == pytest.approx(0.45, abs=3e-4)
    assert result["vhi_trip_v"] == pytest.approx(0.727778 * VDD + rate * 2e-9, abs=3e-4)
    assert result["vlo_hysteresis_mv"] == pytest.approx(5.0 + 2 * rate * 2e-9 * 1e3, abs=0.3)
    assert result["vhi_delay_ns"] == pytest.approx(2.0, abs=0.3)
    assert result["search_margin_mv"] == pytest.approx((0.45 - 0.372222) * VDD * 1e3, abs=0.5)
    assert result["flag_errors"] == 0
    assert result["cpu_s"] == pytest.approx(2.5)


def test_delay_is_the_worse_step_in_both_orders(tmp_path, monkeypatch, capsys):
    slow_assert = run_main(tmp_path, monkeypatch, capsys, railmon_data({"vsrch": (6e-9, 2e-9)}))
    slow_release = run_main(tmp_path, monkeypatch, capsys, railmon_data({"vsrch": (2e-9, 6e-9)}))
    assert slow_assert["vsrch_delay_ns"] == pytest.approx(6.0, abs=0.3)
    assert slow_release["vsrch_delay_ns"] == pytest.approx(6.0, abs=0.3)


def test_flag_of_the_wrong_sense_is_counted(tmp_path, monkeypatch, capsys):
    result = run_main(tmp_path, monkeypatch, capsys, railmon_data(swap_search=True))
    assert result["flag_errors"] == 11
    assert result["vsrch_trip_fraction"] == pytest.approx(0.45, abs=3e-4)


def test_flag_that_never_trips_fails(tmp_path, monkeypatch, capsys):
    data = railmon_data()
    data["v(vhi)"] = np.zeros(data["time"].size)
    with pytest.raises(measure.MeasureError):
        run_main(tmp_path, monkeypatch, capsys, data)


def test_missing_column_and_file_fail(tmp_path, monkeypatch, capsys):
    data = railmon_data()
    del data["v(vlo)"]
    with pytest.raises(KeyError):
        run_main(tmp_path, monkeypatch, capsys, data)
    (tmp_path / "railmon.txt").unlink()
    with pytest.raises(measure.MeasureError):
        railmon.main()
