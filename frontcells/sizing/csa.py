import math
from dataclasses import dataclass, replace

import numpy as np

from ..layout.params import L_MIN, W_MIN
from . import ekv
from .design import INSTANCE_L_MAX as L_MAX
from .enc import Shaper
from .spice import CHARGE

TERMS = ("m1_white", "m1_flicker", "m1c", "m2", "sink", "mb", "reset", "leakage")
PARALLEL = ("mb", "reset", "leakage")


@dataclass(frozen=True)
class Front:
    """Sizes and currents of the CSA that the ENC depends on (W, L in um, currents in A, capacitances in F)."""

    m1_w: float
    m1_l: float
    m1_id: float
    m1c_w: float
    m1c_l: float
    m2_w: float
    m2_l: float
    sink_w: float
    sink_l: float
    i_out: float
    ib: float
    reset_w: float
    reset_l: float
    well: str  # the reset's n-well on "vdd" or "out"
    mb_w: float
    mb_l: float
    mb_count: int
    cf_unit: float
    cf0_units: int
    bit_units: tuple = (1, 2)
    cinj_units: int = 2
    c_wiring: float = 50e-15

    def __post_init__(self):
        for key in ("m1_w", "m1_l", "m1_id", "m1c_w", "m1c_l", "m2_w", "m2_l", "sink_w", "sink_l", "i_out", "ib",
                    "reset_w", "reset_l", "mb_w", "mb_l", "cf_unit"):
            value = getattr(self, key)
            if not np.all(np.isfinite(value)) or np.any(np.asarray(value) <= 0):
                raise ValueError(f"{key} must be positive, got {value!r}")
        for key in ("m1_w", "m1c_w", "m2_w", "sink_w", "reset_w", "mb_w"):
            if np.any(np.asarray(getattr(self, key)) < W_MIN):
                raise ValueError(f"{key} {getattr(self, key)} um is below the kit minimum of {W_MIN} um")
        for key in ("m1_l", "m1c_l", "m2_l", "sink_l", "reset_l", "mb_l"):
            value = getattr(self, key)
            if value < L_MIN or value > L_MAX:
                raise ValueError(f"{key} {value} um is outside the simulated bins, {L_MIN} to {L_MAX} um")
        if self.well not in ("vdd", "out"):
            raise ValueError(f"the reset's n-well goes to 'vdd' or 'out', not {self.well!r}")
        if self.mb_count < 1 or self.cf0_units < 1:
            raise ValueError("Mb needs one instance and Cf0 one unit at least")

    def cf(self, code):
        units = self.cf0_units + sum(bits for index, bits in enumerate(self.bit_units) if code >> index & 1)
        return units * self.cf_unit

    @property
    def codes(self):
        return range(1 << len(self.bit_units))

    def with_input(self, width, length, current):
        return replace(self, m1_w=width, m1_l=length, m1_id=current)


@dataclass(frozen=True)
class Environment:
    cd: float
    ileak: float
    tpeak: float

    @classmethod
    def of(cls, corner, cd=None):
        value = corner.param("cd") if cd is None else cd
        if not (value > 0 and math.isfinite(value)):
            raise ValueError(f"detector capacitance must be positive, got {value!r}")
        return cls(value, corner.param("ileak"), corner.param("tpeak"))


class Measured:
    """What short runs of the kit's model give at one corner for the reset and Mb.

    slope is the reset current's exponential slope against OUT (V). Each spectrum is (frequency, drain
    noise in A^2/Hz) at the current given with it, and is scaled in proportion to current when the
    current differs, as for shot noise.
    """

    def __init__(self, slope, reset_spectrum, reset_current, mb_spectrum, mb_current):
        if not (slope > 0 and math.isfinite(slope)):
            raise ValueError(f"reset slope must be positive, got {slope!r}")
        self.slope = float(slope)
        self.reset_spectrum = reset_spectrum
        self.reset_at = float(reset_current)
        self.mb_spectrum = mb_spectrum
        self.mb_at = float(mb_current)
        self._cache = {}

    @classmethod
    def shot(cls, slope, frequency=None):
        """Full shot noise 2qI for both, the physical figure."""
        frequency = np.logspace(0, 8, 81) if frequency is None else frequency
        flat = np.full(len(frequency), 2.0 * CHARGE)
        return cls(slope, (frequency, flat), 1.0, (frequency, flat), 1.0)

    def variance(self, which, shaper, current):
        key = (which, shaper.tpeak, shaper.tau_f)
        if key not in self._cache:
            frequency, density = self.reset_spectrum if which == "reset" else self.mb_spectrum
            self._cache[key] = shaper.weigh(frequency, density, "parallel")
        at = self.reset_at if which == "reset" else self.mb_at
        return self._cache[key] * current / at


def reset_current(front, environment):
    current = front.ib - environment.ileak
    if current <= 0:
        raise ValueError(f"Ib {front.ib:.3g} A does not exceed the leakage {environment.ileak:.3g} A")
    return current


def tau_f(front, environment, measured, code):
    """The reset's high-pass, Cf n UT / Ir, with the slope n UT that the run gave."""
    return front.cf(code) * measured.slope / reset_current(front, environment)


def operating(front, corner, kit):
    """Inversion levels, transconductances and capacitances of the devices at one corner."""
    nfet = kit.device("nfet_01v8", corner.name)
    pfet = kit.device("pfet_01v8", corner.name)
    ut = corner.ut
    point = {}

    n1 = nfet.n(front.m1_l)
    level1 = ekv.inversion(front.m1_id, 1.0, front.m1_l, nfet.ispec_sq(front.m1_l)) / np.asarray(front.m1_w)
    gm1 = ekv.transconductance(front.m1_id, level1, n1, ut)
    point.update(n1=n1, level1=level1, gm1=gm1)

    nc = nfet.n(front.m1c_l)
    level_c = ekv.inversion(front.m1_id, front.m1c_w, front.m1c_l, nfet.ispec_sq(front.m1c_l))
    gm_c = ekv.transconductance(front.m1_id, level_c, nc, ut)
    ro1 = nfet.early_voltage(front.m1_l, level1) / front.m1_id
    source_conductance = nc * gm_c + 1.0 / ro1  # M1c's source, where the noise and the Miller gain see ro1
    miller = gm1 / source_conductance
    # M1's drain moves by the Miller gain, so its output conductance takes back part of gm1
    gm_eff = gm1 * nc * gm_c / source_conductance
    point.update(level_c=level_c, gm_c=gm_c, ro1=ro1, miller=miller, source_conductance=source_conductance,
                 gm_eff=gm_eff)

    c_gate = ekv.gate_capacitance(front.m1_w, front.m1_l, level1, n1, nfet.cox, nfet.cov)
    c_miller = nfet.cov * np.asarray(front.m1_w) * 1e-6 * miller
    point.update(c_gate=c_gate, c_miller=c_miller)

    current2 = front.m1_id + front.i_out
    n2 = pfet.n(front.m2_l)
    level2 = ekv.inversion(current2, front.m2_w, front.m2_l, pfet.ispec_sq(front.m2_l))
    gm2 = ekv.transconductance(current2, level2, n2, ut)
    point.update(current2=current2, n2=n2, level2=level2, gm2=gm2)

    ns = nfet.n(front.sink_l)
    level_s = ekv.inversion(front.i_out, front.sink_w, front.sink_l, nfet.ispec_sq(front.sink_l))
    gm_s = ekv.transconductance(front.i_out, level_s, ns, ut)
    point.update(ns=ns, level_s=level_s, gm_s=gm_s)

    return point


def _flicker_current(device, width, length, level, gm):
    """(K', alpha) of a drain flicker current density K' / f^alpha in A^2/Hz."""
    k, alpha = device.flicker(length, level)
    return gm * gm * k / (device.cox * width * length * 1e-12), alpha


def terms(front, corner, kit, environment, measured, code):
    """ENC terms in electrons rms at one trim code."""
    nfet = kit.device("nfet_01v8", corner.name)
    pfet = kit.device("pfet_01v8", corner.name)
    ut, kt = corner.ut, corner.kt
    point = operating(front, corner, kit)
    gm1 = point["gm1"]

    shaper = Shaper(environment.tpeak, tau_f(front, environment, measured, code))
    parallel_weight, series_weight, _ = shaper.weights(1.0)

    cinj = front.cinj_units * front.cf_unit
    c_total = (environment.cd + front.c_wiring + cinj + front.cf(code) + point["c_gate"] + point["c_miller"])

    # parallel
    ir = reset_current(front, environment)
    level_r = ekv.inversion(ir, front.reset_w, front.reset_l, pfet.ispec_sq(front.reset_l))
    level_b = ekv.inversion(front.ib, front.mb_w, front.mb_l * front.mb_count, nfet.ispec_sq(front.mb_l))
    variance = {
        "leakage": 2.0 * CHARGE * environment.ileak * parallel_weight,
        "reset": measured.variance("reset", shaper, ir),
        "mb": measured.variance("mb", shaper, front.ib),
    }
    share_r = variance["reset"] / (2.0 * CHARGE * ir * parallel_weight)
    share_b = variance["mb"] / (2.0 * CHARGE * front.ib * parallel_weight)

    # series, each current noise at the fold referred to IN through the transconductance that reaches it
    gm_eff = point["gm_eff"]

    def series(white_current, flicker_parts):
        value = white_current * series_weight
        for amplitude, alpha in flicker_parts:
            value = value + amplitude * shaper.weights(float(alpha))[2]
        return value / gm_eff ** 2 * c_total ** 2

    level1 = point["level1"]
    white1 = ekv.drain_white(front.m1_id, level1, point["n1"], ut, kt, nfet.noise_excess(front.m1_l, level1))
    variance["m1_white"] = series(white1 * (gm_eff / gm1) ** 2, [])
    k1, alpha1 = nfet.flicker(front.m1_l, level1)
    variance["m1_flicker"] = (k1 / (nfet.cox * np.asarray(front.m1_w) * front.m1_l * 1e-12)
                              * np.asarray([shaper.weights(float(a))[2] for a in np.atleast_1d(alpha1)]).reshape(
                                  np.shape(alpha1)) * c_total ** 2)

    attenuation = (point["source_conductance"] * point["ro1"]) ** 2  # (1 + n gm_c ro1)^2
    white_c = ekv.drain_white(front.m1_id, point["level_c"], nfet.n(front.m1c_l), ut, kt,
                              nfet.noise_excess(front.m1c_l, point["level_c"]))
    flicker_c = _flicker_current(nfet, front.m1c_w, front.m1c_l, point["level_c"], point["gm_c"])
    variance["m1c"] = series(white_c / attenuation, [(flicker_c[0] / attenuation, flicker_c[1])])

    white2 = ekv.drain_white(point["current2"], point["level2"], point["n2"], ut, kt,
                             pfet.noise_excess(front.m2_l, point["level2"]))
    variance["m2"] = series(white2, [_flicker_current(pfet, front.m2_w, front.m2_l, point["level2"], point["gm2"])])

    white_s = ekv.drain_white(front.i_out, point["level_s"], point["ns"], ut, kt,
                              nfet.noise_excess(front.sink_l, point["level_s"]))
    variance["sink"] = series(white_s, [_flicker_current(nfet, front.sink_w, front.sink_l, point["level_s"],
                                                         point["gm_s"])])

    result = {name: np.sqrt(variance[name]) / CHARGE for name in TERMS}
    result["total"] = np.sqrt(sum(variance[name] for name in TERMS)) / CHARGE
    result.update(c_total=c_total, level_reset=level_r, level_mb=level_b, share_reset=share_r, share_mb=share_b,
                  tau_f=shaper.tau_f, **point)
    return result


def worst_code(front, corner, kit, environment, measured):
    """The trim code with the largest total ENC and its terms. Ties go to the lower code."""
    best = None
    for code in front.codes:
        result = terms(front, corner, kit, environment, measured, code)
        if best is None or float(np.max(result["total"])) > float(np.max(best[1]["total"])):
            best = (code, result)
    return best
