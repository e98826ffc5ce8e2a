import argparse
import json
import math
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from . import spice
from .spice import CHARGE

DEVICES = ("nfet_01v8", "pfet_01v8")
WIDTH = 10.0  # um, one finger
VDS = 0.5  # V, near the input device's own drain-source voltage
LENGTHS = (0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0, 5.0, 8.0, 10.0, 15.0, 20.0)
LEVELS = (0.01, 0.03, 0.1, 0.3, 1.0, 3.0, 10.0)  # inversion coefficients of the noise and capacitance points
COX_LENGTHS = (2.0, 4.0)  # strong inversion, drain on source, for the oxide capacitance per area
OVERLAP_LENGTH = 1.0
FLICKER_BAND = (1.0, 1e5)  # Hz
WHITE_FREQUENCY = 1e8
AC_FREQUENCY = 1e6
MIM_SIDES = ((10.0, 10.0), (20.0, 20.0))
DEFAULT_OUTPUT = Path(__file__).with_name("kit_params.json")


class ExtractionError(RuntimeError):
    pass


def ekv_ic(normalized_gm):
    """Inversion coefficient from gm·n·UT/I_D in the EKV form of the slide "Moderate Inversion"."""
    root = 2.0 / np.asarray(normalized_gm) - 1.0
    return (root * root - 1.0) / 4.0


def _sign(device):
    return 1.0 if device.startswith("nfet") else -1.0


def sweep_deck(item, device, kit=spice.KIT):
    """Transfer curve at |V_DS| = VDS for every length, one wrdata file per length."""
    sign = _sign(device)
    lines = [f"* transfer curves of {device} at {item.name}", spice.header(item, kit),
             ".param ll=1", f"VG g 0 0", f"VD d 0 {sign * VDS:g}",
             f"XM d g 0 0 sky130_fd_pr__{device} W={WIDTH:g} L={{ll}} nf=1",
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for index, length in enumerate(LENGTHS):
        lines += [f"alterparam ll = {length:g}", "reset",
                  f"dc VG 0 {sign * 1.8:g} {sign * 0.005:g}",
                  f"wrdata sweep_{index}.txt i(VD)", "destroy all"]
    lines += ["echo done = 1", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_sweep(path):
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] < 2 or len(data) < 100:
        raise ExtractionError(f"{path}: transfer curve not read")
    return np.abs(data[:, 0]), np.abs(data[:, 1])


def fit_curve(vg, current, ut):
    """n, I_spec, V_T0, the weak-inversion n and the rms error in gm/I_D of one transfer curve.

    n and I_spec are a least-squares fit of the EKV gm/I_D over the curve, evenly in log I_D, from a
    thousand times the off current up to where gm/I_D falls to a quarter of its peak (about IC 15).
    """
    gm = np.gradient(current, vg)
    floor = max(float(current[0]), 1e-14)
    efficiency = gm / np.maximum(current, 1e-30)
    usable = (current > 1000.0 * floor) & (efficiency > 0)
    if usable.sum() < 20:
        raise ExtractionError("transfer curve has too few points above its off current")
    peak = efficiency[usable].max()
    usable &= efficiency > 0.25 * peak
    log_current = np.log(current[usable])
    grid = np.linspace(log_current.min(), log_current.max(), 200)
    target = np.interp(grid, log_current, np.log(efficiency[usable]))

    def residual(values):
        n, log_spec = values
        level = np.exp(grid - log_spec)
        return np.log((np.sqrt(1.0 + 4.0 * level) - 1.0) / (2.0 * level) / (n * ut)) - target

    weak_n = 1.0 / (ut * peak)
    result = least_squares(residual, [weak_n, float(grid.mean())], bounds=([1.0, -40.0], [3.0, 0.0]))
    if not result.success:
        raise ExtractionError(f"EKV fit did not converge: {result.message}")
    n, log_spec = result.x
    spec = math.exp(log_spec)
    vg_spec = float(np.interp(log_spec, np.log(np.maximum(current, 1e-30)), vg))
    # charge form at IC 1: V_P - V_S = UT (2 q + ln q), q = (sqrt(5) - 1)/2
    charge = (math.sqrt(5.0) - 1.0) / 2.0
    vt0 = vg_spec - n * ut * (2.0 * charge + math.log(charge))
    return float(n), spec, vt0, weak_n, float(np.sqrt(np.mean(result.fun ** 2)))


def gate_for(vg, current, target):
    rising = np.maximum.accumulate(current)
    if target > rising[-1]:
        raise ExtractionError(f"current {target:.3g} A is beyond the transfer curve")
    return float(np.interp(math.log(target), np.log(np.maximum(rising, 1e-30)), vg))


def point_deck(item, device, points, kit=spice.KIT):
    """Operating point, 1 MHz admittances and .noise of one device at each (length, gate) point."""
    sign = _sign(device)
    model = f"@m.xm.msky130_fd_pr__{device}"
    lines = [f"* noise and capacitance points of {device} at {item.name}", spice.header(item, kit),
             ".param ll=1 vgs=0 vds=0.5",
             "VG g 0 {vgs} AC 1", "VD d 0 {vds} AC 0",
             f"XM d g 0 0 sky130_fd_pr__{device} W={WIDTH:g} L={{ll}} nf=1",
             "HS out 0 VD 1",
             ".control", "set num_threads=1",
             f"save all {model}[gm] {model}[gds]"]
    for index, (length, gate, drain) in enumerate(points):
        lines += [f"alterparam ll = {length:g}", f"alterparam vgs = {sign * gate:.6g}",
                  f"alterparam vds = {sign * drain:.6g}", "reset", "op",
                  "let id = abs(i(VD))", f"let gm = abs({model}[gm])", f"let gds = abs({model}[gds])",
                  f"echo op_{index} = $&id $&gm $&gds",
                  f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}",
                  f"let cgg = abs(imag(i(VG)))/(2*pi*{AC_FREQUENCY:g})",
                  f"echo acg_{index} = $&cgg",
                  "alter @VG[acmag] = 0", "alter @VD[acmag] = 1",
                  f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}",
                  f"let cgd = abs(imag(i(VG)))/(2*pi*{AC_FREQUENCY:g})",
                  f"echo acd_{index} = $&cgd",
                  "alter @VG[acmag] = 1", "alter @VD[acmag] = 0",
                  f"noise v(out) VG dec 5 1 {WHITE_FREQUENCY:g}", "setplot previous",
                  f"wrdata noise_{index}.txt onoise_spectrum", "destroy all"]
    lines += ["echo done = 1", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_points(item, device, points, folder, kit=spice.KIT):
    path = Path(folder)
    path.mkdir(parents=True, exist_ok=True)
    for index in range(len(points)):
        (path / f"noise_{index}.txt").unlink(missing_ok=True)
    printed = spice.run_text(point_deck(item, device, points, kit), path, "points")
    rows = {}
    for line in printed.splitlines():
        match = re.match(r"^(op|acg|acd)_(\d+) = (.*)$", line.strip())
        if match:
            rows.setdefault(int(match.group(2)), {})[match.group(1)] = [float(v) for v in match.group(3).split()]
    complete = [index for index in range(len(points)) if len(rows.get(index, {})) == 3]
    if len(complete) != len(points):
        raise ExtractionError(f"{path}: {len(complete)} of {len(points)} points printed")
    rows = {index: rows[index]["op"] + rows[index]["acg"] + rows[index]["acd"] for index in rows}
    spectra = []
    for index in range(len(points)):
        try:
            data = np.loadtxt(path / f"noise_{index}.txt", ndmin=2)
        except (OSError, ValueError) as error:
            raise ExtractionError(f"{path}: noise of point {index} not read: {error}") from None
        spectra.append((data[:, 0], data[:, 1] ** 2))
    return [rows[index] for index in range(len(points))], spectra


def flicker_fit(frequency, density, white):
    """K and alpha of the flicker part K/f^alpha, from the points that stand well above the white floor.

    Returns None where too few do, as in deep weak inversion.
    """
    band = (frequency >= FLICKER_BAND[0]) & (frequency <= FLICKER_BAND[1]) & (density > 3.0 * white)
    if band.sum() < 4:
        return None
    excess = density[band] - white
    slope, intercept = np.polyfit(np.log10(frequency[band]), np.log10(excess), 1)
    return float(math.pow(10.0, intercept)), float(-slope)


def gamma_thermal(level):
    """EKV thermal-noise factor in saturation, 1/2 in weak and 2/3 in strong inversion."""
    charge = (math.sqrt(1.0 + 4.0 * level) - 1.0) / 2.0
    return (0.5 + 2.0 * charge / 3.0) / (1.0 + charge)


def extract_device(item, device, folder, kit=spice.KIT):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = sweep_deck(item, device, kit)
    spice.run(deck, folder, "sweep")
    ut = item.ut
    fits = []
    curves = []
    for index, length in enumerate(LENGTHS):
        vg, current = read_sweep(folder / f"sweep_{index}.txt")
        fits.append(fit_curve(vg, current, ut))
        curves.append((vg, current))

    points = []
    for index, length in enumerate(LENGTHS):
        spec = fits[index][1]
        for level in LEVELS:
            points.append((length, gate_for(*curves[index], level * spec), VDS))
    for length in COX_LENGTHS:
        points.append((length, 1.8, 0.0))
    rows, spectra = run_points(item, device, points, folder, kit)

    cox_rows = rows[-len(COX_LENGTHS):]
    cox = (cox_rows[1][3] - cox_rows[0][3]) / (WIDTH * 1e-6 * (COX_LENGTHS[1] - COX_LENGTHS[0]) * 1e-6)
    table = {"l": list(LENGTHS), "n": [], "ispec_sq": [], "vt0": [], "n_weak": [], "fit_rms": [], "ic": [], "shot_share": [],
             "noise_excess": [], "flicker_k": [], "flicker_alpha": [], "va": [], "cgg": [], "cgd": []}
    for index, length in enumerate(LENGTHS):
        n, spec, vt0, weak_n, rms = fits[index]
        table["n"].append(n)
        table["n_weak"].append(weak_n)
        table["fit_rms"].append(rms)
        table["ispec_sq"].append(spec * length / WIDTH)
        table["vt0"].append(vt0)
        per_level = {key: [] for key in ("ic", "shot_share", "noise_excess", "flicker_k", "flicker_alpha",
                                         "va", "cgg", "cgd")}
        for offset in range(len(LEVELS)):
            row = rows[index * len(LEVELS) + offset]
            current, gm, gds, cgg, cgd = row
            frequency, density = spectra[index * len(LEVELS) + offset]
            white = float(density[-1])
            level = current / spec
            per_level["ic"].append(level)
            per_level["shot_share"].append(white / (2.0 * CHARGE * current))
            per_level["noise_excess"].append(white / (4.0 * item.kt * n * gamma_thermal(level) * gm))
            fit = flicker_fit(frequency, density / gm ** 2, white / gm ** 2)
            per_level["flicker_k"].append(None if fit is None else fit[0] * cox * WIDTH * length * 1e-12)
            per_level["flicker_alpha"].append(None if fit is None else fit[1])
            per_level["va"].append(current / gds)
            per_level["cgg"].append(cgg / (WIDTH * 1e-6))
            per_level["cgd"].append(cgd / (WIDTH * 1e-6))
        for key, values in per_level.items():
            table[key].append(values)
    overlap_index = LENGTHS.index(OVERLAP_LENGTH)
    table["cox"] = cox
    table["cov"] = table["cgd"][overlap_index][LEVELS.index(0.3)]
    return table


def mim_deck(item, kit=spice.KIT):
    lines = [f"* MiM capacitance at {item.name}", spice.header(item, kit)]
    for index, (width, length) in enumerate(MIM_SIDES):
        lines += [f"V{index} t{index} 0 0 AC 1", f"XC{index} t{index} 0 sky130_fd_pr__cap_mim_m3_1 W={width:g} L={length:g}"]
    lines += [".control", "set num_threads=1", f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}"]
    for index in range(len(MIM_SIDES)):
        lines += [f"let mim_{index} = abs(imag(i(V{index})))/(2*pi*{AC_FREQUENCY:g})", f"echo mim_{index} = $&mim_{index}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def extract_mim(item, folder, kit=spice.KIT):
    values = spice.run(mim_deck(item, kit), folder, "mim")
    caps = [values.get(f"mim_{index}", [None])[0] for index in range(len(MIM_SIDES))]
    if any(value is None for value in caps):
        raise ExtractionError("MiM capacitances not printed")
    matrix = np.array([[w * l, 2 * (w + l)] for w, l in MIM_SIDES]) * np.array([1e-12, 1e-6])
    area, perimeter = np.linalg.solve(matrix, np.array(caps))
    return {"area": float(area), "perimeter": float(perimeter), "corner": item.name}


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short=7", "HEAD"], cwd=spice.ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--", "frontcells/sizing/*.py"], cwd=spice.ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return head + ("+changes" if dirty else "")


def kit_version():
    info = spice.pdk_root() / spice.PDK_VARIANT / ".config" / "nodeinfo.json"
    try:
        data = json.loads(info.read_text())
        return f"{spice.PDK_VARIANT}, open_pdks {data['build']['open_pdks']} ({data['commit']['open_pdks'][:12]})"
    except (OSError, KeyError, ValueError):
        return spice.PDK_VARIANT


def extract(output=DEFAULT_OUTPUT, jobs=2, work=None, kit=spice.KIT):
    items = spice.corners()
    work = Path(work or tempfile.mkdtemp(prefix="sizing-params-"))
    tasks = [(item, device) for item in items for device in DEVICES]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(lambda task: extract_device(task[0], task[1], work / f"{task[1]}_{task[0].name}", kit),
                                tasks))
    typical = next(item for item in items if item.process == "tt")
    data = {"generator": "frontcells.sizing.extract (make sizing-params); generated, do not edit",
            "commit": commit(), "kit": kit, "pdk": kit_version(), "library": "combined sky130.lib.spice",
            "width_um": WIDTH, "vds": VDS, "levels": list(LEVELS),
            "units": {"ispec_sq": "A", "vt0": "V", "cox": "F/m2", "cov": "F/m", "flicker_k": "V2 F Hz^(alpha-1)",
                      "va": "V", "cgg": "F/m", "cgd": "F/m", "mim.area": "F/m2", "mim.perimeter": "F/m"},
            "devices": {device: {} for device in DEVICES},
            "mim": extract_mim(typical, work / "mim", kit)}
    for (item, device), table in zip(tasks, results):
        data["devices"][device][item.name] = {"process": item.process, "temp": item.temp, **table}
    Path(output).write_text(_round(data) + "\n")
    return data


def _round(data):
    """JSON with every list of numbers on one line."""
    def shorten(value):
        if isinstance(value, float):
            return float(f"{value:.5g}")
        if isinstance(value, list):
            return [shorten(item) for item in value]
        if isinstance(value, dict):
            return {key: shorten(item) for key, item in value.items()}
        return value

    def write(value, depth):
        pad = " " * depth
        if isinstance(value, dict):
            items = [f'{pad} {json.dumps(key)}: {write(item, depth + 1).lstrip()}' for key, item in value.items()]
            return pad + "{\n" + ",\n".join(items) + "\n" + pad + "}"
        return pad + json.dumps(value)

    return write(shorten(data), 0)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m frontcells.sizing.extract")
    parser.add_argument("--output", default=str(DEFAULT_OUTPUT))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--work")
    args = parser.parse_args(argv)
    try:
        extract(args.output, args.jobs, args.work)
    except (ExtractionError, spice.SpiceError) as error:
        print(f"sizing-params: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
