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
