"""Edge-by-edge model of the quadrature delay-locked loop.

Time advances one event at a time: a reference edge entering the line, its feedback edge
leaving the line D(band, vctrl) later, with vctrl taken halfway along, and the detector's
reset. Between events the filter capacitor integrates the pump current, so

    C · dvctrl/dt = up · I_up(band, vctrl) − dn · I_dn(band, vctrl) − I_leak

and the line delay falls as vctrl rises. The tristate detector sets up on a reference edge
and dn on a feedback edge, and clears both a reset time after the later one, so in the linear
region each cycle moves the line by −g · e with g = I_cp · |K_DL| / C, where e = D − T and
K_DL = dD/dvctrl. The detector's enable is retimed on the reference, so the first reference
edge after enable is not counted. Released with D < T it pairs fb(n) with ref(n + 1) and the
loop runs to D = T. Released with T < D < 2T the first feedback edge it sees is fb(n − 1),
which it pairs with ref(n + 1), and the loop runs towards D = 2T.

Both samplers take c2, which lags c0 by D/2. s_sign samples it at the rising edge of c0 and
reads 0 for D < T and 1 for T < D < 2T. s_harm samples it at its instant δ, the time after t0
at which a t2 edge changes its reading, and reads 0 for 2δ < D < 2δ + T and 1 near D = 2T. The rail monitor compares vctrl with taps of
the ladder on vdd, so its trips move with the supply. vlo and vhi sit 50 mV outside the
matched range and vsrch at VC_SRCH.
"""

import heapq
import json
import math
import os

import numpy as np

FITS = os.path.join(os.path.dirname(os.path.abspath(__file__)), "fits")
PRESET_FRACTION = 0.66
# The preset buffer is not measured. Its settling is taken as one time constant of 5 ns,
# which leaves well under 10 mV after the sequencer's eight logic cycles of preset.
PRESET_TAU_S = 5e-9
MAX_STEP_S = 50e-12


class Fit:
    """The fitted block curves of one corner, read from a fit file."""

    def __init__(self, data):
        try:
            self.data = data
            self.corner = str(data["corner"])
            self.vdd = float(data["vdd"])
            line = data["line"]
            self.line_vctrl = np.asarray(line["vctrl_v"], dtype=float)
            self.line_delay = np.asarray(line["delay_ps"], dtype=float) * 1e-12
            pump = data["pump"]
            self.pump_vctrl = np.asarray(pump["vctrl_v"], dtype=float)
            self.pump_up = np.asarray(pump["up_ua"], dtype=float) * 1e-6
            self.pump_down = np.asarray(pump["down_ua"], dtype=float) * 1e-6
            self.trips = {name: float(data["railmon"][name]) for name in ("vlo", "vsrch", "vhi")}
            self.capacitance = float(data["filter_pf"]) * 1e-12
            self.reset = float(data["reset_ps"]) * 1e-12
            self.sampler_instant = float(data["sampler_instant_ps"]) * 1e-12
        except (KeyError, TypeError, ValueError) as error:
            raise ValueError(f"fit is incomplete or garbled: {error!r}") from None
        if (self.line_delay.shape != (5, self.line_vctrl.size)
                or self.pump_up.shape != (5, self.pump_vctrl.size)
                or self.pump_down.shape != self.pump_up.shape):
            raise ValueError("fit tables do not match their vctrl grids or the five bands")
        values = [self.line_delay, self.pump_up, self.pump_down, self.line_vctrl, self.pump_vctrl]
        if not all(np.all(np.isfinite(v)) for v in values) or np.any(self.line_delay <= 0):
            raise ValueError("fit holds a value that is not finite or a delay that is not positive")
        if np.any(np.diff(self.line_vctrl) <= 0) or np.any(np.diff(self.pump_vctrl) <= 0):
            raise ValueError("fit vctrl grids are not rising")
        if not 0 < self.capacitance < 1e-9 or not 0 <= self.reset < 2e-9:
            raise ValueError("fit filter capacitance or reset time out of range")

    @staticmethod
    def band_index(band):
        # codes 5 to 7 act as 4 in the decoder
        return min(max(int(band), 0), 4)

    def delay(self, band, vctrl):
        """Whole line delay t0 to t4 in seconds. Beyond the measured range it is held at the
        last measured value."""
        return float(np.interp(vctrl, self.line_vctrl, self.line_delay[self.band_index(band)]))

    def gain(self, band, vctrl, span=0.02):
        """K_DL = dD/dvctrl in s/V, from the slope over vctrl ± span."""
        row = self.line_delay[self.band_index(band)]
        low, high = vctrl - span, vctrl + span
        return (np.interp(high, self.line_vctrl, row) - np.interp(low, self.line_vctrl, row)) / (high - low)

    def current_up(self, band, vctrl):
        return max(float(np.interp(vctrl, self.pump_vctrl, self.pump_up[self.band_index(band)])), 0.0)

    def current_down(self, band, vctrl):
        return max(float(np.interp(vctrl, self.pump_vctrl, self.pump_down[self.band_index(band)])), 0.0)

    def loop_gain(self, band, vctrl):
        """g = I_cp · |K_DL| / C with I_cp the mean of up and down."""
        current = (self.current_up(band, vctrl) + self.current_down(band, vctrl)) / 2
        return current * abs(self.gain(band, vctrl)) / self.capacitance

    def trip(self, name, vdd=None):
        return self.trips[name] * (self.vdd if vdd is None else vdd)


def rail_flags(fit, vctrl, vdd=None):
    """The rail monitor's flags, 1 or 0, with vctrl at a level."""
    return {"vlo": int(vctrl < fit.trip("vlo", vdd)),
            "vsrch": int(vctrl < fit.trip("vsrch", vdd)),
            "vhi": int(vctrl > fit.trip("vhi", vdd))}


def load_fit(corner_or_path):
    """Fit of a corner (tt, ss_hot, ff_cold) from model/fits, or of a fit file by path."""
    path = corner_or_path
    if os.path.sep not in path and not path.endswith(".json"):
        path = os.path.join(FITS, f"{corner_or_path}.json")
    try:
        with open(path) as file:
            data = json.load(file)
    except FileNotFoundError:
        raise ValueError(f"no fit file {path}") from None
    except json.JSONDecodeError as error:
        raise ValueError(f"{path} is not a fit file: {error}") from None
    return Fit(data)


def bandwidth_ratio(g):
    """Closed-loop −3 dB bandwidth over the input rate of H(z) = g·z⁻¹ / (1 − (1 − g)·z⁻¹)."""
    if not 0 < g < 1:
        raise ValueError(f"loop gain {g} outside (0, 1)")
    cosine = (1 + (1 - g) ** 2 - 2 * g * g) / (2 * (1 - g))
    if cosine <= -1:
        return 0.5
    return math.acos(min(cosine, 1.0)) / (2 * math.pi)


class AnalogSide:
    """The analog side of the IP as the logic sees it.

        fit = load_fit("tt")
        analog = AnalogSide(fit, fin_mhz=800.0)    # vdd defaults to the fit's corner vdd
        out = analog.advance(cycles=8, band=4, preset=1, pump_en=0)

    advance runs `cycles` input periods (one logic cycle is eight) with the given band code,
    preset and pump enable, and returns the ints s_sign, s_harm, vlo, vsrch and vhi as the
    logic samples them at the end. With the input stopped, advance_time(seconds, band, preset,
    pump_en) moves time without reference edges.

    set_input(None) stops the input and set_input(fin_mhz) restarts or changes it.
    set_supply(vdd) moves the ladder taps (the trips and VC_PRE) with the supply, while the
    replica-biased line keeps its delay against vctrl. set_leakage(amps) draws a current from
    the filter node at every time outside preset.

    vctrl (V), error_ps (D − T of the line now), band, period (s, None while stopped),
    time_s and locked_ps(tolerance) read the state. With edge_errors set to a list, every
    feedback edge appends the index of its nearest reference edge and its error in seconds.
    """

    def __init__(self, fit, fin_mhz=800.0, vdd=None, vctrl=None):
        self.fit = fit
        self.vdd = fit.vdd if vdd is None else float(vdd)
        self.vctrl = PRESET_FRACTION * self.vdd if vctrl is None else float(vctrl)
        self.time_s = 0.0
        self.band = 4
        self.leakage = 0.0
        self.period = None
        self.last_period = None
        self.next_reference = None
        self.last_reference = None
        self.edge_errors = None
        self.set_input(fin_mhz)
        self.feedback = []
        self.up = False
        self.down = False
        self.reset_at = None
        self.enabled = False
        self.pump_en = 0
        self.preset = 1
        self.s_sign = 0
        self.s_harm = 0
        self.reference_edges = 0

    # inputs

    def set_input(self, fin_mhz):
        """Stop the input (None), restart it one period from now, or change its rate so
        that the next edge comes one new period after the last."""
        if fin_mhz is None:
            self.period = None
            self.next_reference = None
            return
        fin_mhz = float(fin_mhz)
        if not fin_mhz > 0:
            raise ValueError(f"input frequency must be positive, got {fin_mhz}")
        running = self.period is not None and self.last_reference is not None
        self.period = 1e-6 / fin_mhz
        self.last_period = self.period
        if running:
            self.next_reference = max(self.last_reference + self.period, self.time_s)
        else:
            self.next_reference = self.time_s + self.period

    def set_supply(self, vdd):
        self.vdd = float(vdd)

    def set_leakage(self, amps):
        self.leakage = float(amps)

    # readings

    @property
    def error_ps(self):
        period = self.period or self.last_period
        return (self.fit.delay(self.band, self.vctrl) - period) * 1e12

    def locked_ps(self, tolerance_ps):
        return self.period is not None and abs(self.error_ps) <= tolerance_ps

    def flags(self):
        return {
            "s_sign": int(self.s_sign),
            "s_harm": int(self.s_harm),
            **rail_flags(self.fit, self.vctrl, self.vdd),
        }

    # time

    def advance(self, cycles, band, preset, pump_en):
        if self.period is None:
            raise ValueError("the input is stopped: use advance_time")
        return self.advance_time(cycles * self.period, band, preset, pump_en)

    def advance_time(self, seconds, band, preset, pump_en):
        self.band = int(band)
        self.preset = int(bool(preset))
        self.pump_en = int(bool(pump_en))
        stop = self.time_s + float(seconds)
        while True:
            event, when = self._next_event()
            if when > stop:
                self._integrate(stop)
                break
            self._integrate(when)
            self._handle(event)
        return self.flags()

    def _next_event(self):
        candidates = []
        if self.next_reference is not None:
            candidates.append(("reference", self.next_reference))
        if self.feedback:
            candidates.append(("line", self.feedback[0][0]))
        if self.reset_at is not None:
            candidates.append(("reset", self.reset_at))
        if not candidates:
            return None, math.inf
        return min(candidates, key=lambda item: item[1])

    def _handle(self, event):
        if event == "reference":
            self._reference_edge()
        elif event == "line":
            when, kind, start = heapq.heappop(self.feedback)
            if kind == "middle":
                heapq.heappush(self.feedback, (start + self.fit.delay(self.band, self.vctrl), "feedback", start))
            else:
                self._record(when)
                if self.enabled and self.reset_at is None:
                    self.down = True
                    self._check_reset()
        elif event == "reset":
            self.up = self.down = False
            self.reset_at = None

    def _reference_edge(self):
        # The edge takes the delay of vctrl halfway along the line, after the last
        # correction has ended, which gives the loop its one-cycle response.
        delay = self.fit.delay(self.band, self.vctrl)
        heapq.heappush(self.feedback, (self.time_s + delay / 2, "middle", self.time_s))
        self.reference_edges += 1

        # samplers read c2, which lags c0 by D/2
        self.s_sign = int(math.fmod(delay / 2, self.period) >= self.period / 2)
        lag = math.fmod(delay / 2 - self.fit.sampler_instant, self.period)
        if lag < 0:
            lag += self.period
        self.s_harm = int(lag >= self.period / 2)

        # The enable flop and the up flop see the same edge, and the flop wins only on the
        # next one, so an edge that enables the detector is not counted.
        if self.enabled and self.reset_at is None:
            self.up = True
            self._check_reset()
        wanted = bool(self.pump_en) and not self.preset
        if wanted != self.enabled:
            self.enabled = wanted
            if not wanted:
                self.up = self.down = False
                self.reset_at = None
        self.last_reference = self.time_s
        self.next_reference = self.time_s + self.period

    def _record(self, when):
        """With edge_errors a list, each feedback edge appends (index of the nearest
        reference edge, feedback less that edge in seconds)."""
        if self.edge_errors is None or self.last_reference is None:
            return
        error = when - self.last_reference
        index = self.reference_edges
        if self.next_reference is not None and self.next_reference - when < error:
            error = when - self.next_reference
            index += 1
        self.edge_errors.append((index, error))

    def _check_reset(self):
        if self.up and self.down:
            self.reset_at = self.time_s + self.fit.reset

    def _integrate(self, until):
        remaining = until - self.time_s
        if remaining <= 0:
            return
        if self.preset:
            target = PRESET_FRACTION * self.vdd
            self.vctrl = target + (self.vctrl - target) * math.exp(-remaining / PRESET_TAU_S)
            self.time_s = until
            return
        # Only a lone up or down pulse moves vctrl far, so only it is cut into short steps.
        pumping = self.enabled and self.up != self.down
        steps = max(1, math.ceil(remaining / MAX_STEP_S)) if pumping else 1
        step = remaining / steps
        for _ in range(steps):
            current = -self.leakage
            if self.enabled and self.up:
                current += self.fit.current_up(self.band, self.vctrl)
            if self.enabled and self.down:
                current -= self.fit.current_down(self.band, self.vctrl)
            self.vctrl = min(max(self.vctrl + current * step / self.fit.capacitance, 0.0), self.vdd)
        self.time_s = until
