import math

import numpy as np
from scipy.optimize import minimize_scalar

from . import design, ekv

WIDTH_RANGE = (0.42, 1e5)  # um
GRID_POINTS = 2001


def white_enc_squared(width, device, corner, c_source, current, length):
    """The slide's white series term at fixed I_D up to a constant: (C_S + C_G)^2 / gm."""
    level = ekv.inversion(current, 1.0, length, device.ispec_sq(length)) / np.asarray(width, float)
    n = device.n(length)
    gm = ekv.transconductance(current, level, n, corner.ut)
    c_gate = ekv.gate_capacitance(width, length, level, n, device.cox, device.cov)
    return (c_source + c_gate) ** 2 / gm


def optimum(device, corner, c_source, current, length):
    """W, C_G/C_S and IC at the least white ENC, from a log grid refined by a bounded search."""
    if not (c_source > 0 and math.isfinite(c_source)):
        raise ValueError(f"C_S must be positive, got {c_source!r}")
    if not (current > 0 and math.isfinite(current)):
        raise ValueError(f"I_D must be positive, got {current!r}")
    widths = np.geomspace(*WIDTH_RANGE, GRID_POINTS)
    values = white_enc_squared(widths, device, corner, c_source, current, length)
    index = int(np.argmin(values))
    if index in (0, len(widths) - 1):
        raise ValueError(f"optimum at the end of the width range for C_S {c_source:.3g} F")
    result = minimize_scalar(lambda log_w: float(white_enc_squared(math.exp(log_w), device, corner, c_source,
                                                                      current, length)),
                             bounds=(math.log(widths[index - 1]), math.log(widths[index + 1])), method="bounded",
                             options={"xatol": 1e-6})
    width = math.exp(result.x)
    level = ekv.inversion(current, width, length, device.ispec_sq(length))
    c_gate = float(ekv.gate_capacitance(width, length, level, device.n(length), device.cox, device.cov))
    return {"c_source": c_source, "w": width, "ic": level, "c_gate": c_gate, "ratio": c_gate / c_source}


def checks(kit, corner, length=0.15):
    """Both limiting results of the slide "Input Transistor in CMOS" on its own problem."""
    device = kit.device("nfet_01v8", corner.name)
    strong = optimum(device, corner, design.MATCHING_STRONG_CS, design.MATCHING_CURRENT, length)
    strong["passes"] = (strong["ic"] >= design.STRONG_LEVEL
                        and abs(strong["ratio"] * 3.0 - 1.0) <= design.MATCHING_TOLERANCE)
    moderate = [optimum(device, corner, cd, design.MATCHING_CURRENT, length) for cd in design.MATCHING_CD]
    for row in moderate:
        row["passes"] = (design.MODERATE[0] <= row["ic"] <= design.MODERATE[1]
                         and row["ratio"] <= design.MATCHING_BELOW / 3.0)
    falling = all(later["ratio"] < earlier["ratio"] for earlier, later in zip(moderate, moderate[1:]))
    return {"strong": strong, "moderate": moderate, "falling": falling,
            "passes": strong["passes"] and falling and all(row["passes"] for row in moderate)}
