import math

import numpy as np


def _positive(name, value):
    if not (isinstance(value, (int, float, np.floating)) and math.isfinite(value) and value > 0):
        raise ValueError(f"{name} must be a positive number, got {value!r}")
    return float(value)


def inversion(current, width, length, ispec_sq):
    """Inversion coefficient IC = (L/W) I_D / I_spec per square ("Moderate Inversion")."""
    return (_positive("I_D", current) * _positive("L", length)
            / (_positive("W", width) * _positive("I_spec", ispec_sq)))


def efficiency(level):
    """gm n UT / I_D, 1 in weak and 1/sqrt(IC) in strong inversion."""
    level = np.asarray(level, float)
    small = level < 1e-6
    safe = np.where(small, 1.0, level)
    value = (np.sqrt(1.0 + 4.0 * safe) - 1.0) / (2.0 * safe)
    return np.where(small, 1.0 - level, value)


def transconductance(current, level, n, ut):
    return current / (n * ut) * efficiency(level)


def strong_transconductance(current, level, n, ut):
    """The strong-inversion square law, gm = sqrt(2 mu Cox W/L I_D / n), written with IC."""
    return current / (n * ut) / np.sqrt(np.asarray(level, float))


def charge(level):
    """Normalized inversion charge at the source in saturation."""
    return (np.sqrt(1.0 + 4.0 * np.asarray(level, float)) - 1.0) / 2.0


def gamma_c(level):
    """Share of Cox W L seen from gate to source in saturation, EKV charge form: 0 in weak, 2/3 in strong."""
    q = charge(level)
    return q * (2.0 * q + 3.0) / (3.0 * (q + 1.0) ** 2)


def gamma_c_slide(level):
    """gamma_c as our copy of the slide "Gate Capacitance" reads; it tends to 0.763, not 2/3."""
    level = np.asarray(level, float)
    return (1.5 + (np.sqrt(1.0 + 4.0 * level) + 1.0) / (3.0 * level ** 2)) ** (-2.0 / 3.0)


def intrinsic_capacitance(width, length, level, n, cox, gamma=gamma_c):
    """Cox W L (gamma_c + (n-1)/n (1 - gamma_c)), the gate-source and gate-bulk parts."""
    share = gamma(level)
    return cox * width * length * 1e-12 * (share + (n - 1.0) / n * (1.0 - share))


def gate_capacitance(width, length, level, n, cox, cov, gamma=gamma_c):
    """C_G of the slide "Gate Capacitance": both overlaps and the intrinsic part (W, L in um)."""
    return 2.0 * cov * width * 1e-6 + intrinsic_capacitance(width, length, level, n, cox, gamma)


def thermal_gamma(level):
    """EKV thermal-noise factor in saturation: 1/2 in weak and 2/3 in strong inversion."""
    q = charge(level)
    return (0.5 + 2.0 * q / 3.0) / (1.0 + q)


def drain_white(current, level, n, ut, kt, excess):
    """Drain white-noise current density (A^2/Hz): excess x 4kT n gamma gm, so 2qI x excess in weak inversion."""
    return excess * 4.0 * kt * n * thermal_gamma(level) * transconductance(current, level, n, ut)


def saturation_voltage(level, ut):
    """EKV V_DSsat = 2 UT sqrt(IC + 1/4) + 3 UT."""
    return 2.0 * ut * math.sqrt(level + 0.25) + 3.0 * ut


def level_for_saturation(vdsat, ut):
    root = (vdsat - 3.0 * ut) / (2.0 * ut)
    if not math.isfinite(root) or root <= 0.5:
        raise ValueError(f"V_DSsat {vdsat} V is below the weak-inversion floor of {4 * ut:.3f} V")
    return root * root - 0.25
