import math
import numbers
import warnings
from pathlib import Path

import numpy as np

from ..layout.params import L_MAX as MAX_LENGTH, L_MIN as MIN_LENGTH, W_MIN as MIN_WIDTH
from . import spice

DEVICE = "sky130_fd_pr__nfet_01v8"
MODEL = "msky130_fd_pr__nfet_01v8"  # the M line inside the kit's subcircuit

FOLD_VOLTAGE = 1.2
DRAIN_TARGET = 0.5
DRAIN_TOLERANCE = 0.01  # V
CURRENT_TOLERANCE = 0.005
GATE_RANGE = (0.0, 1.8)
COARSE_STEP = 0.02
FINE_WINDOW = 0.04
FINE_STEP = 0.001
CASCODE_START = 1.2
CASCODE_ROUNDS = 5

GM_FREQUENCY = 1e3
CAPACITANCE_FREQUENCY = 1e6
NOISE_START = 1.0
NOISE_STOP = 1e8
NOISE_PER_DECADE = 10

DECK_NAME = "crosscheck"
NOISE_FILE = "noise.txt"
NOISE_M1_FILE = "noise_m1.txt"


class CrosscheckError(spice.SpiceError):
    pass


# ARGUMENTS

def _count(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise ValueError(f"{name} must be an integer, not {value!r}")
    if value < 1:
        raise ValueError(f"{name} must be at least 1, not {value}")


def _size(name, value, least, most=math.inf):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise ValueError(f"{name} must be a finite number, not {value!r}")
    if value < least or value > most:
        raise ValueError(f"{name} = {value:g} um lies outside {least:g} to {most:g} um")


def check_arguments(fingers, finger_w, l, id, cascode_w, cascode_l, cascode_fingers):
    if isinstance(id, bool) or not isinstance(id, numbers.Real) or not math.isfinite(id) or id <= 0:
        raise ValueError(f"id must be a positive current, not {id!r}")
    _count("fingers", fingers)
    _count("cascode_fingers", cascode_fingers)
    _size("finger_w", finger_w, MIN_WIDTH)
    _size("cascode_w", cascode_w, MIN_WIDTH)
    _size("l", l, MIN_LENGTH, MAX_LENGTH)
    _size("cascode_l", cascode_l, MIN_LENGTH, MAX_LENGTH)


# DECK

def deck(corner, fingers, finger_w, l, id, cascode_w, cascode_l, cascode_fingers, kit=spice.KIT):
    lines = [f"* input device and cascode at {corner.name}", spice.header(corner, kit).rstrip("\n"),
             "", "* CASCODED INPUT DEVICE",
             "VG in 0 0 AC 1", f"VC cg 0 {CASCODE_START:g}", f"VX x 0 {FOLD_VOLTAGE:g}", "VD d dm 0"]
    lines += [f"XM1_{index} dm in 0 0 {DEVICE} W={finger_w:g} L={l:g} nf=1" for index in range(fingers)]
    lines += [f"XM1C_{index} x cg d 0 {DEVICE} W={cascode_w:g} L={cascode_l:g} nf=1"
              for index in range(cascode_fingers)]
    lines += ["HS out 0 VX 1"]

    # The copy stays off during the search and is biased from the search result before its own .noise.
    lines += ["", "* INPUT DEVICE ALONE", "VG2 in2 0 0 AC 1", f"VD2 dn 0 {DRAIN_TARGET:g}"]
    lines += [f"XN_{index} dn in2 0 0 {DEVICE} W={finger_w:g} L={l:g} nf=1" for index in range(fingers)]
    lines += ["HS2 out2 0 VD2 1"]

    # Loop vectors are made before the first analysis so they live in the const plot, and every
    # search plot is destroyed so that later lets do not land in it. Each round is one dc sweep
    # rather than a bisection of ops, because every op repeats a setup that costs about ten sweep points.
    crossing = f"when i(VD)={id:.9g}"
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"let vds_target = {DRAIN_TARGET:g}", f"let vc = {CASCODE_START:g}", f"let vds = {DRAIN_TARGET:g}",
              "let vg = 0", "let lo = 0", "let hi = 0", "let round = 0",
              "", "* SEARCH",
              f"dc VG {GATE_RANGE[0]:g} {GATE_RANGE[1]:g} {COARSE_STEP:g}",
              f"meas dc search_coarse {crossing}",
              "let vg = search_coarse", "destroy $curplot",
              f"while round < {CASCODE_ROUNDS}",
              "  let vc = vc + vds_target - vds", "  alter VC dc = vc",
              f"  let lo = vg - {FINE_WINDOW:g}", f"  let hi = vg + {FINE_WINDOW:g}",
              f"  dc VG $&lo $&hi {FINE_STEP:g}",
              f"  meas dc search_gate {crossing}",
              f"  meas dc search_drain find v(dm) {crossing}",
              "  let vg = search_gate", "  let vds = search_drain",
              "  destroy $curplot", "  let round = round + 1",
              "end",
              "alter VG dc = vg",
              "", "* OPERATING POINT", "op",
              "echo vg = $&vg", "echo vc = $&vc", "let id_op = i(VD)", "echo id_op = $&id_op",
              "let vds = v(dm)", "echo vds = $&vds"]
    for index in range(fingers):
        instance = f"@m.xm1_{index}.{MODEL}"
        lines += [f"let finger = {instance}[gm]", "echo finger_gm = $&finger",
                  f"let finger = {instance}[cgg]", "echo finger_cgg = $&finger"]

    lines += ["", "* AC", f"ac lin 1 {GM_FREQUENCY:g} {GM_FREQUENCY:g}",
              "let gm_ac = real(i(VD) / v(in))", "echo gm_ac = $&gm_ac",
              f"ac lin 1 {CAPACITANCE_FREQUENCY:g} {CAPACITANCE_FREQUENCY:g}",
              f"let c_in = -imag(i(VG)) / (2 * pi * {CAPACITANCE_FREQUENCY:g})", "echo c_in = $&c_in",
              "let miller = abs(v(dm)) / abs(v(in))", "echo miller = $&miller"]

    noise = f"dec {NOISE_PER_DECADE} {NOISE_START:g} {NOISE_STOP:g}"
    lines += ["", "* NOISE", f"noise v(out) VG {noise}", "setplot previous",
              f"wrdata {NOISE_FILE} inoise_spectrum onoise_spectrum",
              "alter VG2 dc = vg", "alter VD2 dc = vds",
              f"noise v(out2) VG2 {noise}", "setplot previous",
              f"wrdata {NOISE_M1_FILE} inoise_spectrum onoise_spectrum",
              "echo done = 1", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# RESULTS

def _single(values, name):
    found = values.get(name)
    if not found or len(found) != 1:
        raise CrosscheckError(f"ngspice printed {0 if not found else len(found)} values of {name}, expected 1")
    value = float(found[0])
    if not math.isfinite(value):
        raise CrosscheckError(f"{name} is not finite ({value})")
    return value


def _finger_sum(values, name, count):
    found = values.get(name) or []
    if len(found) != count:
        raise CrosscheckError(f"ngspice printed {len(found)} values of {name}, expected {count}")
    array = np.asarray(found, dtype=float)
    if not np.all(np.isfinite(array)):
        raise CrosscheckError(f"{name} holds a value that is not finite")
    return float(array.sum())


def read_spectrum(path):
    path = Path(path)
    if not path.is_file():
        raise CrosscheckError(f"{path}: noise spectrum not written")
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("error")
            data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (ValueError, UserWarning) as error:
        raise CrosscheckError(f"{path}: noise spectrum not read ({error})") from error
    decades = math.log10(NOISE_STOP / NOISE_START)
    if data.shape[1] < 3 or len(data) < NOISE_PER_DECADE * decades + 1:
        raise CrosscheckError(f"{path}: {len(data)} rows of {data.shape[1]} columns, too few")
    frequency, density = data[:, 0], data[:, 1] ** 2
    if not (np.all(np.isfinite(data[:, :3])) and np.all(np.diff(frequency) > 0) and np.all(density > 0)):
        raise CrosscheckError(f"{path}: frequencies not rising, or a density not finite and positive")
    if not (math.isclose(frequency[0], NOISE_START, rel_tol=1e-6)
            and math.isclose(frequency[-1], NOISE_STOP, rel_tol=1e-6)):
        raise CrosscheckError(f"{path}: spectrum runs from {frequency[0]:g} to {frequency[-1]:g} Hz")
    return frequency, density


def read_point(values, folder, fingers, id):
    if _single(values, "done") != 1:
        raise CrosscheckError("ngspice did not reach the end of the deck")
    point = {name: _single(values, key) for name, key in
             (("vg", "vg"), ("vc", "vc"), ("vds", "vds"), ("id", "id_op"), ("gm", "gm_ac"),
              ("c_in", "c_in"), ("miller", "miller"))}
    point["gm_op"] = _finger_sum(values, "finger_gm", fingers)
    point["cgg_op"] = _finger_sum(values, "finger_cgg", fingers)

    error = abs(point["id"] - id) / id
    if error > CURRENT_TOLERANCE:
        raise CrosscheckError(f"the search reached {point['id']:.6g} A against {id:.6g} A "
                              f"({100 * error:.2f}%, limit {100 * CURRENT_TOLERANCE:g}%)")
    if abs(point["vds"] - DRAIN_TARGET) > DRAIN_TOLERANCE:
        raise CrosscheckError(f"M1's drain sits at {point['vds']:.4f} V, not within "
                              f"{DRAIN_TOLERANCE:g} V of {DRAIN_TARGET:g} V")
    for name in ("gm", "gm_op", "c_in", "cgg_op"):
        if point[name] <= 0:
            raise CrosscheckError(f"{name} = {point[name]:g} is not positive")

    folder = Path(folder)
    point["frequency"], point["sv"] = read_spectrum(folder / NOISE_FILE)
    frequency_m1, point["sv_m1"] = read_spectrum(folder / NOISE_M1_FILE)
    if len(frequency_m1) != len(point["frequency"]) or not np.allclose(frequency_m1, point["frequency"]):
        raise CrosscheckError("the two noise runs have different frequencies")
    return point


# RUN

def device_point(corner, fingers, finger_w, l, id, cascode_w, cascode_l, cascode_fingers, folder, kit=spice.KIT):
    """M1's DC point, gm, input capacitance, Miller gain and input-referred noise with M1c on its drain.

    Returns a dict with vg, vc, vds, id, gm, gm_op, c_in, cgg_op, miller, frequency, sv and sv_m1
    (SI units, densities in V^2/Hz).
    """
    check_arguments(fingers, finger_w, l, id, cascode_w, cascode_l, cascode_fingers)
    text = deck(corner, fingers, finger_w, l, id, cascode_w, cascode_l, cascode_fingers, kit)

    # Old spectra are removed so that a run which writes none cannot pass on them.
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name in (NOISE_FILE, NOISE_M1_FILE):
        (folder / name).unlink(missing_ok=True)

    try:
        values = spice.run(text, folder, DECK_NAME)
    except spice.SpiceError as error:
        if "search_" in str(error):
            raise CrosscheckError(f"the search did not reach {id:.6g} A with the gate between "
                                  f"{GATE_RANGE[0]:g} and {GATE_RANGE[1]:g} V: {error}") from error
        raise
    return read_point(values, folder, fingers, id)
