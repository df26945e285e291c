import numpy as np

VDD = 1.8
PERIOD = 1.25e-9
STEPS = 64


def walk_wave(rise_instant, fall_instant, clock_delay=250e-12, period=PERIOD, cycles=90):
    """Taps as the sampler deck drives them, and a sampler that sees tap 2's rising crossings at
    rise_instant and its falling crossings at fall_instant after each tap 0 rising crossing."""
    walk = period * (1 + 1 / STEPS)
    start = 4 * period - period / 2
    time = np.arange(0, cycles * period, period / 200)
    wave = {"time": time, "tap0": np.sin(2 * np.pi * time / period),
            "tap2": np.where(time < start, -1.0, np.sin(2 * np.pi * (time - start) / walk))}
    wave["v(c0d)"] = VDD * (((time - clock_delay) % period) < period / 2) * (time >= clock_delay)
    rises = start + walk * np.arange(cycles + 2)
    falls = rises + walk / 2
    output = np.zeros(time.size)
    for cycle in range(cycles):
        rise = rises[rises <= cycle * period + rise_instant]
        fall = falls[falls <= cycle * period + fall_instant]
        high = rise.size > 0 and (fall.size == 0 or rise[-1] > fall[-1])
        ready = cycle * period + clock_delay + 100e-12
        output[time >= ready] = VDD * high
    wave["v(s_harm)"] = output
    return wave
