import math
from dataclasses import dataclass
from functools import lru_cache

import numpy as np
from scipy.optimize import minimize_scalar
from scipy.special import gamma as gamma_function

from .spice import CHARGE

# Frequency grid of the numeric weighting, in decades around 1/(2 pi tpeak)
DECADES_BELOW = 8
DECADES_ABOVE = 8
POINTS_PER_DECADE = 400


@dataclass(frozen=True)
class Shaper:
    """Ideal CR-RC of peaking time tpeak, preceded by the CSA's own high-pass of time constant tau_f.

    tau_f None is the ideal integrator. The charge transfer is tau_f/(1 + s tau_f) x s tau/(1 + s tau)^2
    with tau = tpeak, and the weights are the noise integrals divided by the squared peak of its
    response to a unit charge.
    """

    tpeak: float
    tau_f: float | None = None

    def __post_init__(self):
        if not (self.tpeak > 0 and math.isfinite(self.tpeak)):
            raise ValueError(f"peaking time must be positive, got {self.tpeak!r}")
        if self.tau_f is not None and not (self.tau_f > 0 and math.isfinite(self.tau_f)):
            raise ValueError(f"reset time constant must be positive, got {self.tau_f!r}")

    def transfer(self, frequency):
        s = 2j * math.pi * np.asarray(frequency, float)
        shaper = s * self.tpeak / (1.0 + s * self.tpeak) ** 2
        if self.tau_f is None:
            return shaper / s
        return self.tau_f / (1.0 + s * self.tau_f) * shaper

    def response(self, time):
        """Output for a unit charge at t = 0 (seconds of transfer, so volts per coulomb times Cf).

        The two-pole sum is written with expm1 of (1/tpeak - 1/tau_f) t, so it stays exact as tau_f
        approaches tpeak.
        """
        time = np.asarray(time, float)
        b = 1.0 / self.tpeak
        if self.tau_f is None:
            return time * b * np.exp(-time * b)
        delta = b - 1.0 / self.tau_f
        x = delta * time
        small = np.abs(x) < 1e-3
        safe = np.where(small, 1.0, x)
        rise = np.where(small, 1.0 + x / 2.0 + x * x / 6.0, np.expm1(safe) / safe)  # expm1(x)/x
        curve = np.where(small, 0.5 + x / 6.0 + x * x / 24.0, (np.expm1(safe) - safe) / (safe * safe))
        return np.exp(-b * time) * (time * rise - b * time * time * curve) / self.tpeak

    def peak(self):
        """Largest response to a unit charge and its time, from a grid and a bounded refinement."""
        grid = np.linspace(0.0, 10.0 * self.tpeak, 2001)
        values = self.response(grid)
        index = int(np.argmax(values))
        low, high = grid[max(index - 1, 0)], grid[min(index + 1, len(grid) - 1)]
        result = minimize_scalar(lambda t: -float(self.response(t)), bounds=(low, high), method="bounded",
                                 options={"xatol": 1e-7 * self.tpeak})
        return -float(result.fun), float(result.x)

    def weigh(self, frequency, density, kind="parallel"):
        """Weighted integral of a sampled spectrum over the peak squared (C^2 per A^2/Hz or per V^2/Hz F^2).

        The spectrum is interpolated in log-log and held flat beyond its ends, which must reach at least
        two decades either side of 1/(2 pi tpeak).
        """
        frequency = np.asarray(frequency, float)
        density = np.asarray(density, float)
        if frequency.ndim != 1 or frequency.shape != density.shape or len(frequency) < 10:
            raise ValueError("spectrum needs matching frequency and density arrays of ten points or more")
        if np.any(~np.isfinite(density)) or np.any(density <= 0) or np.any(np.diff(frequency) <= 0):
            raise ValueError("spectrum holds a non-positive or non-finite value, or its frequencies do not rise")
        centre = 1.0 / (2.0 * math.pi * self.tpeak)
        if frequency[0] > centre / 100.0 or frequency[-1] < centre * 100.0:
            raise ValueError(f"spectrum from {frequency[0]:.3g} to {frequency[-1]:.3g} Hz does not cover two "
                             f"decades either side of {centre:.3g} Hz")
        exponent = np.linspace(math.log10(centre) - DECADES_BELOW, math.log10(centre) + DECADES_ABOVE,
                               (DECADES_BELOW + DECADES_ABOVE) * POINTS_PER_DECADE + 1)
        grid = 10.0 ** exponent
        sampled = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(density)))
        power = np.abs(self.transfer(grid)) ** 2
        if kind == "series":
            power = power * (2.0 * math.pi * grid) ** 2
        elif kind != "parallel":
            raise ValueError(f"kind is 'parallel' or 'series', not {kind!r}")
        step = math.log(10.0) * (exponent[1] - exponent[0])
        peak, _ = self.peak()
        return _simpson(sampled * power * grid, step) / peak ** 2

    def weights(self, alpha=1.0):
        """(parallel, series, flicker) weights, in s, 1/s and s^(alpha-1) (times Hz^alpha)."""
        return _weights(self.tpeak, self.tau_f, alpha)


@lru_cache(maxsize=4096)
def _weights(tpeak, tau_f, alpha):
    shaper = Shaper(tpeak, tau_f)
    centre = 1.0 / (2.0 * math.pi * tpeak)
    exponent = np.linspace(math.log10(centre) - DECADES_BELOW, math.log10(centre) + DECADES_ABOVE,
                           (DECADES_BELOW + DECADES_ABOVE) * POINTS_PER_DECADE + 1)
    frequency = 10.0 ** exponent
    power = np.abs(shaper.transfer(frequency)) ** 2
    omega2 = (2.0 * math.pi * frequency) ** 2
    peak, _ = shaper.peak()
    # integrals in ln f, so each integrand carries a factor f
    step = math.log(10.0) * (exponent[1] - exponent[0])
    parallel = _simpson(power * frequency, step)
    series = _simpson(omega2 * power * frequency, step)
    flicker = _simpson(omega2 * power * frequency ** (1.0 - alpha), step)
    return parallel / peak ** 2, series / peak ** 2, flicker / peak ** 2


def _simpson(values, step):
    if len(values) % 2 == 0:
        raise ValueError("Simpson's rule needs an odd number of points")
    return step / 3.0 * (values[0] + values[-1] + 4.0 * values[1:-1:2].sum() + 2.0 * values[2:-1:2].sum())


def closed_form_weights(tpeak, alpha=1.0):
    """The ideal CR-RC's weights: e^2 tau / 8, e^2 / (8 tau) and e^2 (2 pi tau)^(alpha-1) B-function / 2."""
    e2 = math.e ** 2
    flicker = e2 * (2.0 * math.pi * tpeak) ** (alpha - 1.0) * 0.5 * gamma_function((3.0 - alpha) / 2.0) \
        * gamma_function((1.0 + alpha) / 2.0)
    return e2 * tpeak / 8.0, e2 / (8.0 * tpeak), flicker


def electrons(variance):
    """ENC in electrons rms from a charge variance in C^2."""
    if variance < 0 or not math.isfinite(variance):
        raise ValueError(f"charge variance {variance!r} is not a non-negative number")
    return math.sqrt(variance) / CHARGE
