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
