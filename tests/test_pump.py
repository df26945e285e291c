import numpy as np
import pytest

import measure
import pump

VDD = 1.8


def pump_data(up_current, down_current):
    """Five held-up then held-down intervals with known currents, signs as the deck writes them."""
    time = np.linspace(0, 100e-9, 20001)
    up = np.zeros(time.size)
    down = np.zeros(time.size)
    current = np.zeros(time.size)
    for k in range(5):
        on_up = (time > (20 * k + 2) * 1e-9) & (time < (20 * k + 8) * 1e-9)
        on_down = (time > (20 * k + 12) * 1e-9) & (time < (20 * k + 18) * 1e-9)
        up[on_up] = VDD
        down[on_down] = VDD
        current[on_up] = up_current[k]
        current[on_down] = -down_current[k]
    return {"time": time, "v(up)": up, "v(dn)": down, "pump_current": current}


def test_held_currents_read_each_interval():
    data = pump_data([10e-6, 20e-6, 30e-6, 40e-6, 50e-6], [11e-6] * 5)
    assert np.allclose(pump.held_currents(data, VDD, "v(up)"), [10e-6, 20e-6, 30e-6, 40e-6, 50e-6])
    assert np.allclose(pump.held_currents(data, VDD, "v(dn)"), [-11e-6] * 5)


def test_held_currents_need_a_falling_edge():
    data = pump_data([10e-6] * 5, [10e-6] * 5)
    data["v(up)"][-10:] = VDD
    with pytest.raises(measure.MeasureError):
        pump.held_currents(data, VDD, "v(up)")


def band_data(up_current, down_current, hold_current=0.0, dummy_offset=0.0):
    """Five held points with en high and one with en low, as the deck runs each band."""
    time = np.linspace(0, 120e-9, 24001)
    up = np.zeros(time.size)
    down = np.zeros(time.size)
    enable = np.full(time.size, VDD)
    current = np.zeros(time.size)
    dummy = np.zeros(time.size)
    for k in range(6):
        on_up = (time > (20 * k + 2) * 1e-9) & (time < (20 * k + 8) * 1e-9)
        on_down = (time > (20 * k + 12) * 1e-9) & (time < (20 * k + 18) * 1e-9)
        up[on_up] = VDD
        down[on_down] = VDD
        if k < 5:
            current[on_up] = up_current[k]
            current[on_down] = -down_current[k]
            dummy[on_up] = -dummy_offset
            dummy[on_down] = dummy_offset
        else:
            current[on_up | on_down] = hold_current
    enable[time > 100e-9] = 0.0
    return {"time": time, "v(vctrl)": np.zeros(time.size), "v(up)": up, "v(dn)": down,
            "v(en)": enable, "v(xpump.dummy)": dummy, "pump_current": current}


def test_band_figures_known_currents():
    up, down, hold, dummy_error = pump.band_figures(
        band_data([10e-6, 20e-6, 30e-6, 40e-6, 50e-6], [11e-6] * 5, hold_current=2e-9, dummy_offset=3e-3), VDD)
    assert np.allclose(up, [10, 20, 30, 40, 50])
    assert np.allclose(down, [11] * 5)
    assert hold == pytest.approx(2e-3)
    assert dummy_error == pytest.approx(3.0)


def test_mismatch_is_symmetric_and_relative():
    assert pump.mismatch_pct(np.array([103.0]), np.array([100.0]))[0] == pytest.approx(2.955, abs=1e-3)
    assert pump.mismatch_pct(np.array([100.0]), np.array([103.0]))[0] == pytest.approx(2.955, abs=1e-3)


def test_band_figures_reject_a_reversed_current():
    with pytest.raises(measure.MeasureError):
        pump.band_figures(band_data([10e-6, 20e-6, -30e-6, 40e-6, 50e-6], [11e-6] * 5), VDD)


def test_band_figures_need_every_column():
    data = band_data([10e-6] * 5, [10e-6] * 5)
    del data["v(xpump.dummy)"]
    with pytest.raises(measure.MeasureError):
        pump.band_figures(data, VDD)


def write_band(folder, band, data):
    names = list(data)
    rows = np.column_stack([data[name] for name in names])
    np.savetxt(folder / f"pump_{band}", rows, header=" ".join(names), comments=" ")


def run_main(folder, monkeypatch, capsys, worst_band, worst_up):
    for band in range(5):
        up = [10e-6] * 5
        if band == worst_band:
            up[2] = worst_up
        write_band(folder, band, band_data(up, [10e-6] * 5))
    (folder / "run.log").write_text("Total analysis time (seconds) = 1.0\nTotal analysis time (seconds) = 2.0\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    pump.main()
    lines = capsys.readouterr().out.strip().splitlines()
    return {name.strip(): float(value) for name, value in (line.split("=") for line in lines)}


def test_main_reports_the_worst_band_in_either_order(tmp_path, monkeypatch, capsys):
    first = run_main(tmp_path, monkeypatch, capsys, 0, 10.4e-6)
    last = run_main(tmp_path, monkeypatch, capsys, 4, 10.4e-6)
    for result in (first, last):
        assert result["mismatch_max_pct"] == pytest.approx(3.922, abs=1e-3)
        assert result["cpu_s"] == pytest.approx(3.0)
    assert first["mismatch_b0_pct"] == pytest.approx(3.922, abs=1e-3)
    assert first["mismatch_b4_pct"] == pytest.approx(0.0, abs=1e-6)
    assert first["i_up_ua_b0_mid"] == pytest.approx(10.4)


def test_main_fails_on_a_missing_band(tmp_path, monkeypatch, capsys):
    run_main(tmp_path, monkeypatch, capsys, 0, 10e-6)
    (tmp_path / "pump_3").unlink()
    with pytest.raises(measure.MeasureError):
        pump.main()
