"""Random jitter estimate from device noise and impulse sensitivity.

ngspice devices are silent in transient, so the estimate is built from two simulations of
each block. A .noise analysis at the block's bias points gives the noise current density at
its output node, S_i(f) = W + F/f (one-sided, A²/Hz). Small charge kicks q at that node at
times τ_k a step Δτ apart over one period, in one transient, give the impulse
sensitivity Γ(τ_k) = Δt_k / q of the lane's output edge (s/C). Each edge then carries a white
part of variance

    σ² = Σ_k Γ(τ_k)² · W_k / 2 · Δτ

and a slow part Σ_k Γ(τ_k) · Δτ · i_slow, so the edge times form a sequence whose one-sided
density is

    S_t(f) = 2 σ² / f_in + G² / f,    G = Σ_k Γ(τ_k) · √F_k · Δτ.

The loop shapes what it sees. The line error that the detector compares is high-passed by
1 − H(z), the first stage (S0) lies outside the loop, and charge noise of the pump reaches
the line through K_DL / C and the loop's own integration. The rms jitter is the root of the
shaped density integrated from 100 kHz to 100 MHz. Every figure here is an estimate.
"""

import math
from dataclasses import dataclass, field

import numpy as np

BAND_LOW_HZ = 1e5
BAND_HIGH_HZ = 1e8


def fit_density(frequency, density):
    """W and F of S(f) = W + F/f, by least squares weighted by 1/S, from a noise current
    density in A/√Hz."""
    frequency = np.asarray(frequency, dtype=float)
    spectrum = np.asarray(density, dtype=float) ** 2
    if frequency.size < 4 or np.any(frequency <= 0) or not np.all(np.isfinite(spectrum)):
        raise ValueError("a noise density needs four or more finite points at positive frequencies")
    if np.any(spectrum <= 0):
        raise ValueError("a noise density is zero or negative (a device with negative noise?)")
    design = np.stack([np.ones_like(frequency), 1 / frequency], axis=1) / spectrum[:, None]
    white, flicker = np.linalg.lstsq(design, np.ones_like(frequency), rcond=None)[0]
    return max(float(white), 0.0), max(float(flicker), 0.0)


@dataclass
class Sensitivity:
    """Γ at kicks a fixed step apart over one period, with the noise of the bias point that
    holds at each kick."""
    period: float
    step: float
    isf: np.ndarray
    white: np.ndarray
    flicker: np.ndarray

    def edge_variance(self):
        return float(np.sum(self.isf ** 2 * self.white / 2 * self.step))

    def slow_gain(self):
        return float(np.sum(self.isf * np.sqrt(self.flicker) * self.step))

    def density(self, frequency):
        """One-sided density of the edge-time sequence, s²/Hz."""
        frequency = np.asarray(frequency, dtype=float)
        return 2 * self.edge_variance() * self.period + self.slow_gain() ** 2 / frequency


def loop_response(frequency, fin, g):
    """H(z) = g·z⁻¹ / (1 − (1 − g)·z⁻¹) at each frequency."""
    z = np.exp(1j * 2 * np.pi * np.asarray(frequency, dtype=float) / fin)
    return g / z / (1 - (1 - g) / z)


@dataclass
class Source:
    name: str
    density: np.ndarray
    budget_ps: float

    def rms_ps(self, frequency):
        return math.sqrt(np.trapezoid(self.density, frequency)) * 1e12


@dataclass
class Estimate:
    frequency: np.ndarray
    sources: list = field(default_factory=list)

    def total_ps(self):
        return math.sqrt(sum(source.rms_ps(self.frequency) ** 2 for source in self.sources))


def band_frequencies(points=400):
    return np.logspace(math.log10(BAND_LOW_HZ), math.log10(BAND_HIGH_HZ), points)


def estimate(fin, g, gain_s_per_v, capacitance, stage, interpolator, buffer, pump_white,
             pump_flicker, pump_on_s, stages=5):
    """Jitter of a lane at t4 by source. stage, interpolator and buffer are Sensitivity;
    pump_white and pump_flicker give the pump's output noise current while both its
    currents are on, which they are for pump_on_s of each period."""
    frequency = band_frequencies()
    if frequency[-1] > fin / 2:
        raise ValueError("the jitter band reaches past half the input rate")
    response = loop_response(frequency, fin, g)
    high_pass = np.abs(1 - response) ** 2

    # S0 lies outside the loop, S1 to S4 inside it
    line = stage.density(frequency) * (1 + (stages - 1) * high_pass)

    # the pump's charge each period, through K_DL / C, integrated by the loop
    charge = 2 * (pump_white / 2 * pump_on_s) / fin + pump_on_s ** 2 * pump_flicker / frequency
    integration = np.abs(response / g) ** 2
    control = charge * (gain_s_per_v / capacitance) ** 2 * integration

    return Estimate(frequency, [
        Source("line", line, 2.5),
        Source("interpolator", interpolator.density(frequency), 2.5),
        Source("lane buffer", buffer.density(frequency), 2.0),
        Source("vctrl", control, 1.5),
    ])
