import math
import numbers
from pathlib import Path

import numpy as np

from . import spice
from .design import INSTANCE_L_MAX as L_INSTANCE_MAX

VREF = 0.55  # V, IN as the amplifier holds it
GAIN = 5000.0
WELLS = ("vdd", "out")
BAND = 0.01  # share of the step that counts as returned

SWEEP_V = (0.6, 1.6, 0.001)  # source voltage of the reset alone, start, stop, step
FIT_SPAN = 0.5  # natural-log units of current either side of the operating point

PULSE_AT_S = 1e-6
PULSE_EDGE_S = 1e-9
PULSE_TOP_S = 4e-9
STEP_S = 10e-9
# The default chgtol of 10 fC is a fifth of the signal charge, so the charge and current
# tolerances are set to the scale of the reset's nA tail.
TOLERANCES = ".options reltol=1e-4 abstol=1e-15 chgtol=1e-18"

SLOPE_TABLE = "slope.txt"
RETURN_TABLE = "return.txt"


class ReturnError(spice.SpiceError):
    pass


# FORMULA

def _positive(name, value):
    if not isinstance(value, numbers.Real) or isinstance(value, bool):
        raise ValueError(f"{name} must be a positive number, got {value!r}")
    number = float(value)
    if not math.isfinite(number) or number <= 0:
        raise ValueError(f"{name} must be positive and finite, got {value!r}")
    return number


def _log_expm1(u):
    if u > 1.0:
        return u + math.log1p(-math.exp(-u))
    return math.log(math.expm1(u))


def return_time_formula(cf, ir, q, slope):
    """Integral of Cf·dx/dt = −Ir·(1 − exp(−x/slope)) from x = Q/Cf to x = Q/(100·Cf)."""
    cf = _positive("cf", cf)
    ir = _positive("ir", ir)
    q = _positive("q", q)
    slope = _positive("slope", slope)
    scale = cf * slope
    u0 = q / scale if scale > 0 else math.inf
    if not math.isfinite(u0):
        raise ValueError(f"q/(cf·slope) is not finite for cf {cf}, q {q}, slope {slope}")
    return cf * slope / ir * (_log_expm1(u0) - _log_expm1(u0 * BAND))


def least_ir(cf, q, slope, limit_s=20e-6):
    """Reset current whose return to the 1% band takes exactly limit_s."""
    limit_s = _positive("limit_s", limit_s)
    return return_time_formula(cf, 1.0, q, slope) / limit_s


# DECKS

def _corner(item):
    return item if isinstance(item, spice.Corner) else spice.corner(item)


def _check_reset(w, l, well):
    _positive("reset w", w)
    if _positive("reset l", l) > L_INSTANCE_MAX:
        raise ValueError(f"reset l {l} um is longer than one instance may be ({L_INSTANCE_MAX} um)")
    if well not in WELLS:
        raise ValueError(f"well must be one of {WELLS}, got {well!r}")


def _reset_line(drain, source, well, w, l):
    body = "vdd" if well == "vdd" else source
    return f"XMF {drain} 0 {source} {body} sky130_fd_pr__pfet_01v8 W={w:g} L={l:g} nf=1"


def slope_deck(item, w, l, well, kit=spice.KIT):
    start, stop, step = SWEEP_V
    lines = [f"* reset source sweep at {item.name}, n-well on {well}",
             spice.header(item, kit),
             f"VDD vdd 0 {item.vdd:g}",
             "VS out 0 1",
             f"VD in 0 {VREF:g}",
             _reset_line("in", "out", well, w, l),
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             f"dc VS {start:g} {stop:g} {step:g}",
             f"wrdata {SLOPE_TABLE} i(VD)",
             "let points = length(i(VD))", "print points",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _stack(name, top, gate, count, w, l):
    nodes = [top] + [f"{name.lower()}{index}" for index in range(1, count)] + ["0"]
    return [f"X{name}{index} {nodes[index]} {gate} {nodes[index + 1]} 0 sky130_fd_pr__nfet_01v8 W={w:g} L={l:g} nf=1"
            for index in range(count)]


def return_deck(item, cf, ib, reset_w, reset_l, well, mb_w, mb_l, mb_count, q, is_, cd, window_s, step_s,
                kit=spice.KIT):
    height = q / (PULSE_EDGE_S + PULSE_TOP_S)
    stop = PULSE_AT_S + window_s
    lines = [f"* reset return at {item.name}, n-well on {well}",
             spice.header(item, kit),
             TOLERANCES,
             "",
             "* SUPPLIES AND AMPLIFIER",
             f"VDD vdd 0 {item.vdd:g}",
             f"VREF ref 0 {VREF:g}",
             f"EAMP out 0 ref in {GAIN:g}",
             "",
             "* DETECTOR AND FEEDBACK",
             f"CD in 0 {cd:g}",
             f"ILEAK 0 in {is_:g}",
             f"IQ 0 in PULSE(0 {height:g} {PULSE_AT_S:g} {PULSE_EDGE_S:g} {PULSE_EDGE_S:g} {PULSE_TOP_S:g})",
             f"CF in out {cf:g}",
             _reset_line("drain", "out", well, reset_w, reset_l),
             "VRD drain in 0",
             "",
             "* INPUT SINK",
             f"IB vdd bias {ib:g}",
             *_stack("R", "bias", "bias", mb_count, mb_w, mb_l),
             *_stack("B", "in", "bias", mb_count, mb_w, mb_l),
             "",
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             f"tran {step_s:g} {stop:g} 0 {step_s:g}",
             f"wrdata {RETURN_TABLE} v(out) i(VRD)",
             "let points = length(time)", "print points",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


# READING

def read_table(path, columns, points):
    """Columns of a wrdata file, checked against the point count that the deck printed."""
    path = Path(path)
    if not path.is_file():
        raise ReturnError(f"{path}: ngspice wrote no table")
    lines = path.read_text().splitlines()
    if not lines or len(lines[0].split()) != columns:
        raise ReturnError(f"{path}: header does not name {columns} columns")
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:]], dtype=float)
    except ValueError as error:
        raise ReturnError(f"{path}: unreadable line ({error})") from None
    if data.ndim != 2 or data.shape[1] != columns or len(data) != points:
        raise ReturnError(f"{path}: {data.shape} values read, {points} points printed")
    if not np.all(np.isfinite(data)):
        raise ReturnError(f"{path}: NaN or infinite values")
    return data


def _points(values, folder):
    found = values.get("points", [])
    if len(found) != 1 or not math.isfinite(found[0]) or found[0] < 2:
        raise ReturnError(f"{folder}: ngspice printed no point count")
    return int(found[0])


def slope_at(source_v, current, target):
    """Slope dV/d ln(I) and source voltage where the reset carries target."""
    if np.any(np.diff(source_v) <= 0):
        raise ReturnError("source sweep is not increasing")
    if current[0] >= target or current[-1] <= target:
        raise ReturnError(f"the sweep does not reach {target:.4g} A (from {current[0]:.4g} to {current[-1]:.4g} A)")
    inside = np.abs(np.log(np.maximum(current, 1e-30) / target)) <= FIT_SPAN
    if inside.sum() < 5 or np.any(np.diff(current[inside]) <= 0):
        raise ReturnError(f"current is not rising near {target:.4g} A")
    offset = np.log(current[inside] / target)
    curvature, slope, baseline = np.polyfit(offset, source_v[inside], 2)
    if not (slope > 0 and math.isfinite(slope)):
        raise ReturnError(f"slope {slope} V is not positive")
    return float(slope), float(baseline)


def settle_time(time, out, baseline, band, start):
    """Time after start until OUT stays within band of baseline, and whether it does before the data ends."""
    after = time >= start
    time, deviation = time[after], np.abs(out[after] - baseline)
    outside = np.flatnonzero(deviation > band)
    if len(outside) == 0:
        return 0.0, True
    last = outside[-1]
    if last == len(time) - 1:
        return float(time[-1] - start), False
    share = (deviation[last] - band) / (deviation[last] - deviation[last + 1])
    return float(time[last] + share * (time[last + 1] - time[last]) - start), True


# RUNS

def reset_slope(corner, w, l, well, ib, folder, is_=100e-12, kit=spice.KIT):
    """Measured slope in volts and the source voltage (the baseline) where the reset carries Ib − Is."""
    item = _corner(corner)
    _check_reset(w, l, well)
    current = _positive("ib", ib) - _positive("is_", is_)
    if current <= 0:
        raise ValueError(f"ib {ib} A does not exceed the leakage {is_} A")
    folder = Path(folder)
    values = spice.run(slope_deck(item, w, l, well, kit), folder, "slope")
    data = read_table(folder / SLOPE_TABLE, 2, _points(values, folder))
    return slope_at(data[:, 0], data[:, 1], current)


def return_check(corner, cf, ib, reset_w, reset_l, well, mb_w, mb_l, mb_count, folder, q=50e-15, is_=100e-12,
                 cd=5e-12, window_s=60e-6, step_s=STEP_S, kit=spice.KIT):
    """Baseline return after a hole charge q, from a transient run, beside the formula with the measured slope."""
    item = _corner(corner)
    _check_reset(reset_w, reset_l, well)
    for name, value in (("cf", cf), ("q", q), ("cd", cd), ("window_s", window_s), ("step_s", step_s),
                        ("mb_w", mb_w), ("mb_l", mb_l)):
        _positive(name, value)
    if mb_l > L_INSTANCE_MAX:
        raise ValueError(f"mb_l {mb_l} um is longer than one instance may be ({L_INSTANCE_MAX} um)")
    if not isinstance(mb_count, int) or isinstance(mb_count, bool) or mb_count < 1:
        raise ValueError(f"mb_count must be a whole number of at least 1, got {mb_count!r}")
    ir = _positive("ib", ib) - _positive("is_", is_)
    if ir <= 0:
        raise ValueError(f"ib {ib} A does not exceed the leakage {is_} A")
    folder = Path(folder)

    slope, slope_baseline = reset_slope(item, reset_w, reset_l, well, ib, folder / "slope", is_, kit)

    deck = return_deck(item, cf, ib, reset_w, reset_l, well, mb_w, mb_l, mb_count, q, is_, cd, window_s, step_s, kit)
    values = spice.run(deck, folder / "return", "return")
    data = read_table(folder / "return" / RETURN_TABLE, 3, _points(values, folder / "return"))
    time, out, reset_current = data[:, 0], data[:, 1], data[:, 2]
    if np.any(np.diff(time) <= 0) or time[-1] < (PULSE_AT_S + window_s) * (1 - 1e-9):
        raise ReturnError(f"{folder}: the transient does not cover the window")

    # baseline and step
    before = time < PULSE_AT_S
    if before.sum() < 2:
        raise ReturnError(f"{folder}: no points before the pulse")
    baseline = float(out[before][-1])
    step = baseline - float(out[~before].min())
    if not step > 0:
        raise ReturnError(f"{folder}: OUT did not fall after the pulse")
    drift = float(np.ptp(out[before]))
    if drift > BAND * step / 10:
        raise ReturnError(f"{folder}: OUT drifts by {drift:.3g} V before the pulse")

    # return to the band
    return_s, reached = settle_time(time, out, baseline, BAND * step, PULSE_AT_S)
    if not reached:
        print(f"{item.name}, n-well on {well}: OUT never stays within {BAND:.0%} of the step, "
              f"return given as the end of the window ({return_s * 1e6:.2f} us)")

    result = {
        "corner": item.name,
        "well": well,
        "baseline_v": baseline,
        "step_v": step,
        "return_s": return_s,
        "reached": reached,
        "ir": ir,
        "ir_run": float(reset_current[before][-1]),
        "slope_v": slope,
        "slope_baseline_v": slope_baseline,
        "formula_s": return_time_formula(cf, ir, q, slope),
        "step_s": step_s,
    }
    for name, value in result.items():
        if isinstance(value, float) and not math.isfinite(value):
            raise ReturnError(f"{folder}: {name} is {value}")
    return result
