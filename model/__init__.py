"""Edge-by-edge model of the amaryl-taps loop, fitted to block benches at each corner.

    from model import load_fit, AnalogSide
    fit = load_fit("tt")                       # model/fits/tt.json
    analog = AnalogSide(fit, fin_mhz=800.0)    # vdd defaults to the fit's corner vdd
    out = analog.advance(cycles=8, band=4, preset=1, pump_en=0)

advance runs `cycles` input periods and returns the ints s_sign, s_harm, vlo, vsrch and vhi
as the logic samples them at the end. One logic cycle is eight input periods.

    analog.set_input(None)       # input stopped: no reference edges
    analog.advance_time(seconds, band, preset, pump_en)
    analog.set_input(600.0)      # input restarted or changed
    analog.set_supply(1.89)      # supply step: ladder thresholds move with vdd
    analog.set_leakage(1e-10)    # leakage current drawn from the filter node (hold drift)
    analog.vctrl, analog.error_ps, analog.band, analog.locked_ps(5.0) -> bool

The equations are in model.loop, the band search in model.search, the fit in model.fit and
the jitter estimate in model.jitter.
"""

from .loop import AnalogSide, Fit, bandwidth_ratio, load_fit

__all__ = ["AnalogSide", "Fit", "bandwidth_ratio", "load_fit"]
