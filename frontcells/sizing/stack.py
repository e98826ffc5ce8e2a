import math
from pathlib import Path

import numpy as np

from ..layout.params import L_MIN, W_MIN
from . import spice
from .design import INSTANCE_L_MAX
from .spice import CHARGE

DRAIN_V = 0.5  # IN, near M1's gate voltage
GATE_SWEEP = (0.2, 1.4, 0.0005)
NOISE_BAND = (1.0, 1e8)  # Hz
POINTS_PER_DECADE = 10
SPECTRUM = "spectrum.txt"
COUPLING_FREQUENCY = 1e5


class StackError(spice.SpiceError):
    pass


def deck(corner, width, length, count, current, kit=spice.KIT, device="nfet_01v8", drain_v=DRAIN_V):
    sign = 1.0 if device.startswith("nfet") else -1.0
    nodes = ["d"] + [f"n{index}" for index in range(1, count)] + ["0"]
    lines = [f"* noise of a {device} stack at {corner.name}", spice.header(corner, kit),
             "VG g 0 0 AC 1", f"VD d 0 {sign * drain_v:g}"]
    lines += [f"XM{index} {nodes[index]} g {nodes[index + 1]} 0 sky130_fd_pr__{device} W={width:g} L={length:g} nf=1"
              for index in range(count)]
    lines += ["HS out 0 VD 1", ".control", "set num_threads=1",
              f"dc VG {sign * GATE_SWEEP[0]:g} {sign * GATE_SWEEP[1]:g} {sign * GATE_SWEEP[2]:g}",
              "let id = abs(i(VD))",
              f"meas dc gate find v(g) when id={current:.6g}", "set gatev = $&gate", "alter VG dc = $gatev", "op",
              "let id = abs(i(VD))", "echo current = $&id", "echo gate = $gatev"]
    if count == 1:
        lines += [f"let gm = abs(@m.xm0.msky130_fd_pr__{device}[gm])", "echo gm = $&gm"]
    lines += [f"noise v(out) VG dec {POINTS_PER_DECADE} {NOISE_BAND[0]:g} {NOISE_BAND[1]:g}", "setplot previous",
              f"wrdata {SPECTRUM} onoise_spectrum", "echo written = 1", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def device_noise(corner, device, width, length, current, drain_v, folder, kit=spice.KIT):
    """gm from the operating point and the drain noise spectrum of one device at its current."""
    if device not in ("nfet_01v8", "pfet_01v8"):
        raise ValueError(f"device is nfet_01v8 or pfet_01v8, not {device!r}")
    if not (isinstance(current, (int, float)) and math.isfinite(current) and current > 0):
        raise ValueError(f"current must be positive, got {current!r}")
    if not (math.isfinite(width) and width >= W_MIN and math.isfinite(length) and L_MIN <= length <= INSTANCE_L_MAX):
        raise ValueError(f"W {width} L {length} um is outside the kit's bins")
    Path(folder).mkdir(parents=True, exist_ok=True)
    (Path(folder) / SPECTRUM).unlink(missing_ok=True)
    values = spice.run(deck(corner, width, length, 1, current, kit, device, drain_v), folder, "device")
    _, frequency, density = _spectrum(values, current, folder)
    if "gm" not in values or not (math.isfinite(values["gm"][-1]) and values["gm"][-1] > 0):
        raise StackError(f"{folder}: no gm printed")
    return values["gm"][-1], frequency, density


def stack_noise(corner, width, length, count, current, folder, kit=spice.KIT):
    """Gate voltage and drain noise spectrum of a series stack at its current, drain on IN."""
    if not (isinstance(current, (int, float)) and math.isfinite(current) and current > 0):
        raise ValueError(f"stack current must be positive, got {current!r}")
    if not (isinstance(count, int) and count >= 1 and math.isfinite(width) and width >= W_MIN
            and math.isfinite(length) and L_MIN <= length <= INSTANCE_L_MAX):
        raise ValueError(f"stack of {count} x W {width} L {length} um is outside the kit's bins")
    Path(folder).mkdir(parents=True, exist_ok=True)
    (Path(folder) / SPECTRUM).unlink(missing_ok=True)
    values = spice.run(deck(corner, width, length, count, current, kit), folder, "stack")
    return _spectrum(values, current, folder)


def reset_deck(corner, width, length, well, current, drain_v, kit=spice.KIT):
    body = "vdd" if well == "vdd" else "s"
    lines = [f"* noise of the reset at {corner.name}", spice.header(corner, kit),
             f"VDD vdd 0 {corner.vdd}", "VS s 0 1.0 AC 1", f"VD d 0 {drain_v}",
             f"XMF d 0 s {body} sky130_fd_pr__pfet_01v8 W={width:g} L={length:g} nf=1",
             "HS out 0 VD 1", ".control", "set num_threads=1",
             f"dc VS {drain_v + 0.05:.3f} {corner.vdd:.3f} 0.0005", "let id = abs(i(VD))",
             f"meas dc source find v(s) when id={current:.6g}", "set sourcev = $&source",
             "alter VS dc = $sourcev", "op", "let id = abs(i(VD))", "echo current = $&id", "echo gate = $sourcev",
             f"ac lin 1 {COUPLING_FREQUENCY:g} {COUPLING_FREQUENCY:g}",
             f"let coupling = imag(i(VD))/(2*pi*{COUPLING_FREQUENCY:g})", "echo coupling = $&coupling",
             f"noise v(out) VS dec {POINTS_PER_DECADE} {NOISE_BAND[0]:g} {NOISE_BAND[1]:g}", "setplot previous",
             f"wrdata {SPECTRUM} onoise_spectrum", "echo written = 1", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def reset_noise(corner, width, length, well, current, folder, drain_v=0.55, kit=spice.KIT):
    """Source voltage (the baseline), drain noise spectrum and source-to-drain coupling capacitance of the
    reset at its current, gate on VSS and drain on IN. A negative coupling takes charge from Cf."""
    if well not in ("vdd", "out"):
        raise ValueError(f"the reset's n-well goes to 'vdd' or 'out', not {well!r}")
    if not (isinstance(current, (int, float)) and math.isfinite(current) and current > 0):
        raise ValueError(f"reset current must be positive, got {current!r}")
    if not (math.isfinite(width) and width >= W_MIN and math.isfinite(length) and L_MIN <= length <= INSTANCE_L_MAX):
        raise ValueError(f"reset W {width} L {length} um is outside the kit's bins")
    Path(folder).mkdir(parents=True, exist_ok=True)
    (Path(folder) / SPECTRUM).unlink(missing_ok=True)
    values = spice.run(reset_deck(corner, width, length, well, current, drain_v, kit), folder, "reset_noise")
    bias, frequency, density = _spectrum(values, current, folder)
    if "coupling" not in values or not math.isfinite(values["coupling"][-1]):
        raise StackError(f"{folder}: the reset's coupling was not printed")
    return bias, frequency, density, values["coupling"][-1]


def _spectrum(values, current, folder):
    """(bias, frequency, density in A^2/Hz) of a noise run, after checking that it reached its current."""
    try:
        measured, bias = values["current"][-1], values["gate"][-1]
        values["written"]
    except KeyError as missing:
        raise StackError(f"{folder}: noise run printed no {missing}") from None
    if not (math.isfinite(measured) and abs(measured / current - 1.0) < 0.01):
        raise StackError(f"{folder}: bias search reached {measured!r} A, not {current:.4g} A")
    try:
        data = np.loadtxt(Path(folder) / SPECTRUM, ndmin=2)
    except (OSError, ValueError) as error:
        raise StackError(f"{folder}: noise spectrum not read: {error}") from None
    expected = int(round(math.log10(NOISE_BAND[1] / NOISE_BAND[0]) * POINTS_PER_DECADE)) + 1
    if data.shape[0] != expected or data.shape[1] < 2 or not np.all(np.isfinite(data[:, :2])):
        raise StackError(f"{folder}: noise spectrum has {data.shape[0]} rows, not {expected}")
    return bias, data[:, 0], data[:, 1] ** 2
