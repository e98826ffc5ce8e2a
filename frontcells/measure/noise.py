import math
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

CHARGE = 1.602176634e-19
CODES = (0, 1, 2, 3)
TRANSFER_FILE = "ac{code}.raw"
NOISE_FILE = "noise{code}.raw"
OUTPUT = "v(out)"
DUT = "xdut"

# GRIDS
POINTS_PER_DECADE = 10  # least density of the noise and AC sweeps
DECADES_EACH_SIDE = 3  # around 1/(2 pi tpeak), which each sweep must cover
LINEAR_STEP = 1e-3  # of 1/tpeak, the grid of the inverse transform
LINEAR_SPAN = 200.0  # of 1/tpeak, the highest frequency of that grid
CLOSURE = 1e-3  # share of the total variance by which the terms may miss it
NEGLIGIBLE = 1e-6  # of the total variance, an end of the sweep where a part need not fall off

# TERMS
TERMS = ("m1_white", "m1_flicker", "m1c", "m2", "sink", "mb", "reset", "bias", "leakage", "other")
CORE = ("m1", "m1c", "m2", "sink", "mb", "reset")
# Instances of fc_csa by the schematic's names. Bias is every other device that the schematic
# holds: the fold cascode, the mirrors, the gate filters, the replicas and the trim switches.
GROUPS = (
    ("m1", r"xm1"),
    ("m1c", r"xm1c"),
    ("m2", r"xm2"),
    ("sink", r"xm[45]"),
    ("mb", r"xmb\d+"),
    ("reset", r"xmf"),
    ("bias", r"xm3|xb[npi]|xmbi[sc]|xmcc?r|xm3[sd]|xmv[pn][sd]|xmbr|xmg\w+|xmi[pn][01]|xms[npt][01]"),
)
PARTS = re.compile(r"[._]")


class NoiseError(ValueError):
    pass


@dataclass
class Spectra:
    """Output noise of one trim code: the total and each device's density in V^2/Hz."""

    frequency: np.ndarray
    total: np.ndarray
    devices: dict = field(default_factory=dict)  # device -> density
    flicker: dict = field(default_factory=dict)  # device -> its 1/f part


@dataclass
class Result:
    code: int
    enc: float  # e- rms
    peak: float  # V per electron, signed
    peak_time: float
    terms: dict  # e- rms, or None where the devices could not be grouped
    grouped: bool
    missing: tuple = ()


# RAWFILES

def read_raw(path):
    """Variable names and values of a binary ngspice rawfile of one plot (complex where flagged)."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise NoiseError(f"{path} can't be read: {error.strerror}") from None
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise NoiseError(f"{path} is not a binary rawfile")
    header = data[:marker].decode("ascii", errors="replace").splitlines()
    fields = {}
    names = []
    for index, line in enumerate(header):
        if line.startswith("Variables:"):
            names = [entry.split()[1] for entry in header[index + 1:] if len(entry.split()) >= 3]
            break
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
        flags = fields["Flags"].split()
    except (KeyError, ValueError):
        raise NoiseError(f"{path}: the header does not give flags, variables and points") from None
    if count < 2 or points < 1 or len(names) != count:
        raise NoiseError(f"{path}: {len(names)} names for {count} variables")
    kind = np.dtype("<c16") if "complex" in flags else np.dtype("<f8")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != count * points * kind.itemsize:
        raise NoiseError(f"{path}: {len(body)} bytes of values, {count * points * kind.itemsize} expected")
    values = np.frombuffer(body, kind).reshape(points, count)
    if not np.all(np.isfinite(values)):
        raise NoiseError(f"{path}: NaN or infinite values")
    return names, values


def check_grid(frequency, tpeak, label):
    """A sweep must rise, keep its density and cover the weighting's band."""
    frequency = np.asarray(frequency, float)
    centre = 1.0 / (2.0 * math.pi * tpeak)
    low, high = centre / 10.0 ** DECADES_EACH_SIDE, centre * 10.0 ** DECADES_EACH_SIDE
    if frequency.ndim != 1 or len(frequency) < 2 or frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise NoiseError(f"{label}: frequencies do not rise from a positive start")
    if frequency[0] > low * (1 + 1e-6) or frequency[-1] < high * (1 - 1e-6):
        raise NoiseError(f"{label}: {frequency[0]:.3g} to {frequency[-1]:.3g} Hz does not cover {low:.3g} to "
                         f"{high:.3g} Hz")
    widest = float(np.max(np.diff(np.log10(frequency))))
    if widest > (1.0 + 1e-6) / POINTS_PER_DECADE:
        raise NoiseError(f"{label}: a step of {widest:.3g} decades, more than 1/{POINTS_PER_DECADE}")
    return frequency


def read_transfer(path, tpeak):
    """Frequency and complex transfer (V/A) from the detector current to OUT."""
    names, values = read_raw(path)
    if names[0] != "frequency" or OUTPUT not in names or not np.iscomplexobj(values):
        raise NoiseError(f"{path}: not an AC plot of {OUTPUT}")
    frequency = check_grid(values[:, 0].real, tpeak, str(path))
    transfer = values[:, names.index(OUTPUT)]
    if np.any(transfer == 0):
        raise NoiseError(f"{path}: the transfer is zero at some frequency")
    return frequency, transfer


def device_names(names):
    """Vectors that hold one device's whole output noise, each device once.

    ngspice names a device's total onoise.DEVICE (or onoise_DEVICE) and each of its generators
    onoise.DEVICE.PART (or onoise_DEVICE_PART), so a vector whose name is another's plus one part
    is a generator.
    """
    present = set(names)
    devices = []
    for name in names:
        if not name.startswith("onoise") or name in ("onoise_spectrum", "onoise_total"):
            continue
        cuts = [match.start() for match in PARTS.finditer(name)]
        if cuts and name[:cuts[-1]] in present:
            continue
        devices.append(name)
    return devices


def read_noise(path, tpeak):
    names, values = read_raw(path)
    if np.iscomplexobj(values) or names[0] != "frequency" or "onoise_spectrum" not in names:
        raise NoiseError(f"{path}: not a noise plot with onoise_spectrum")
    frequency = check_grid(values[:, 0], tpeak, str(path))
    total = values[:, names.index("onoise_spectrum")] ** 2
    if not np.all(total > 0):
        raise NoiseError(f"{path}: the output noise is not positive everywhere")
    spectra = Spectra(frequency, total)
    index = {name: column for column, name in enumerate(names)}
    for name in device_names(names):
        spectra.devices[name] = values[:, index[name]] ** 2
        for part in (name + ".1overf", name + "_1overf"):
            if part in index:
                spectra.flicker[name] = values[:, index[part]] ** 2
    if not spectra.devices:
        raise NoiseError(f"{path}: no device spectra (the noise analysis needs a points-per-summary of 1)")
    return spectra


# WEIGHTING

def shaper(frequency, tpeak):
    """CR-RC of peaking time tpeak, s tpeak/(1 + s tpeak)^2."""
    s = 2j * math.pi * np.asarray(frequency, float) * tpeak
    return s / (1.0 + s) ** 2


def weighted(frequency, density, tpeak, reference=None):
    """Integral of density |W|^2 over all frequencies, by the trapezoid rule in ln f.

    The integrand is smooth in ln f, where the rule converges fast: 10 points a decade agree with
    50 to a part in 1e8 on the CSA. Beyond each end of the sweep it is continued by the power law
    of its two last points, which must fall away from the sweep. A part of a total (reference) may
    instead end flat or rising where it is negligible against that total.
    """
    frequency = np.asarray(frequency, float)
    logs = np.log(frequency)
    integrand = np.asarray(density, float) * np.abs(shaper(frequency, tpeak)) ** 2 * frequency
    value = float(np.trapezoid(integrand, logs))
    for end, inner in ((0, 1), (-1, -2)):
        if integrand[end] <= 0:
            continue
        slope = 0.0
        if integrand[inner] > 0:
            slope = math.log(integrand[inner] / integrand[end]) / abs(logs[inner] - logs[end])
        if slope > 0:
            value += integrand[end] / slope
        elif reference is None or integrand[end] > NEGLIGIBLE * reference:
            raise NoiseError(f"the weighted noise does not fall off beyond {frequency[end]:.3g} Hz")
    return value


def on_grid(frequency, transfer, grid):
    """Transfer interpolated to other frequencies, log magnitude and unwrapped phase linear in log f.

    Below the first point the magnitude follows the power law of the first two points, so an
    integrator stays one, and above the last it is held.
    """
    where = np.log(np.minimum(grid, frequency[-1]))
    logs = np.log(frequency)
    magnitude = np.log(np.abs(transfer))
    phase = np.unwrap(np.angle(transfer))
    slope = (magnitude[1] - magnitude[0]) / (logs[1] - logs[0])
    level = np.where(where < logs[0], magnitude[0] + slope * (where - logs[0]), np.interp(where, logs, magnitude))
    return np.exp(level) * np.exp(1j * np.interp(where, logs, phase))


def shaped_peak(frequency, transfer, tpeak):
    """Extreme of the CR-RC output for one electron into IN (V, signed) and its time (s)."""
    step = LINEAR_STEP / tpeak
    top = LINEAR_SPAN / tpeak
    if frequency[-1] < top * (1 - 1e-6):
        raise NoiseError(f"the transfer stops at {frequency[-1]:.3g} Hz, below {top:.3g} Hz")
    grid = np.arange(int(round(top / step)) + 1) * step
    grid[0] = step * 1e-3  # the DC bin takes the low-frequency limit of the transfer times the shaper
    spectrum = CHARGE * on_grid(frequency, transfer, grid) * shaper(grid, tpeak)
    length = 2 * (len(grid) - 1)
    response = np.fft.irfft(spectrum, n=length) * length * step
    window = int(round(20.0 * tpeak * length * step))  # the first 20 tpeak hold the pulse
    index = int(np.argmax(np.abs(response[:window])))
    if index == 0 or index >= window - 1:
        raise NoiseError("the shaped response peaks at the edge of its window")
    before, at, after = response[index - 1:index + 2]
    bend = before - 2.0 * at + after
    shift = 0.5 * (before - after) / bend if bend != 0 else 0.0
    peak = at - 0.25 * (before - after) * shift
    return float(peak), float((index + shift) / (length * step))


# TERMS

def instance_of(device):
    """The instance of fc_csa that a device vector belongs to, or None outside the DUT."""
    body = device.removeprefix("onoise").lstrip("._")
    path = body.split(".")
    if DUT in path[:-1]:
        return path[path.index(DUT) + 1]
    return None


def group_of(device):
    instance = instance_of(device)
    if instance is None:
        return "other"
    for name, pattern in GROUPS:
        if re.fullmatch(pattern, instance):
            return name
    return "other"


def variances(spectra, transfer, tpeak, ileak):
    """Weighted variance (V^2) of the total, the leakage and each group, with the groups that are empty."""
    frequency = spectra.frequency
    gain = on_grid(*transfer, frequency)
    leakage = weighted(frequency, 2.0 * CHARGE * ileak * np.abs(gain) ** 2, tpeak)
    devices = weighted(frequency, spectra.total, tpeak)
    total = devices + leakage
    groups = {name: 0.0 for name in TERMS}
    groups["leakage"] = leakage
    found = set()
    for device, density in spectra.devices.items():
        name = group_of(device)
        found.add(name)
        value = weighted(frequency, density, tpeak, devices)
        if name == "m1":
            flicker = weighted(frequency, spectra.flicker.get(device, np.zeros_like(density)), tpeak, devices)
            groups["m1_flicker"] += flicker
            groups["m1_white"] += value - flicker
        else:
            groups[name] += value
    missing = tuple(name for name in CORE if name not in found)
    return total, groups, missing


def check_closure(total, groups):
    """The terms must add up to the total within CLOSURE in power."""
    summed = sum(groups.values())
    if not (total > 0 and abs(summed / total - 1.0) <= CLOSURE):
        raise NoiseError(f"the terms add up to {summed:.6g} V^2 against a total of {total:.6g} V^2")
    negative = [name for name, value in groups.items() if value < -CLOSURE * total]
    if negative:
        raise NoiseError(f"negative terms: {', '.join(negative)}")


def code_result(code, spectra, transfer, tpeak, ileak):
    peak, peak_time = shaped_peak(*transfer, tpeak)
    total, groups, missing = variances(spectra, transfer, tpeak, ileak)
    check_closure(total, groups)
    scale = abs(peak)
    terms = {name: math.sqrt(max(value, 0.0)) / scale for name, value in groups.items()}
    return Result(code, math.sqrt(total) / scale, peak, peak_time, terms if not missing else None,
                  not missing, missing)


def worst(results):
    """The result of the largest ENC; ties go to the lower code."""
    if not results:
        raise NoiseError("no trim code was evaluated")
    return max(results, key=lambda result: (result.enc, -result.code))


def evaluate(folder, tpeak, ileak, codes=CODES):
    folder = Path(folder)
    results = []
    for code in codes:
        transfer = read_transfer(folder / TRANSFER_FILE.format(code=code), tpeak)
        spectra = read_noise(folder / NOISE_FILE.format(code=code), tpeak)
        results.append(code_result(code, spectra, transfer, tpeak, ileak))
    return results


# REPORT

def report(results):
    chosen = worst(results)
    lines = [f"enc_e = {chosen.enc:.2f}"]
    lines += [f"enc_code{result.code}_e = {result.enc:.2f}" for result in results]
    lines += [f"worst_code = {chosen.code}", f"peak_nv_per_e = {chosen.peak * 1e9:.4f}",
              f"peak_time_us = {chosen.peak_time * 1e6:.4f}"]
    if chosen.grouped:
        lines += [f"enc_{name}_e = {chosen.terms[name]:.2f}" for name in TERMS]
    else:
        lines.append(f"breakdown: no device of {', '.join(chosen.missing)} under the schematic's names, "
                     f"so the terms are not grouped")
    return lines


def environment_value(name, environ=os.environ):
    text = environ.get(name)
    if text is None:
        raise NoiseError(f"{name} is not set")
    try:
        value = float(text)
    except ValueError:
        raise NoiseError(f"{name} is {text!r}, not a number") from None
    if not (math.isfinite(value) and value > 0):
        raise NoiseError(f"{name} is {text}, not a positive number")
    return value


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise NoiseError("give the run folder, or run under signoff with SIGNOFF_DIR set")
        results = evaluate(folder, environment_value("SIGNOFF_TPEAK"), environment_value("SIGNOFF_ILEAK"))
    except NoiseError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    print("\n".join(report(results)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
