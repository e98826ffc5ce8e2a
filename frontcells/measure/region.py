import math
import os
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

NODES = "region_nodes.txt"
DEVICES = "region_devices.txt"
TRANSFER = "region_transfer.txt"
SWEEP = "region_sweep.txt"
POINT = Path(__file__).resolve().parents[1] / "sizing" / "csa_point.toml"

CODES = (0, 1, 2, 3)
BASELINE_TOP = 1.2  # the highest baseline of the plan, where M3 must still keep its margin
RANGE_TOLERANCE = 2e-3  # the setter holds OUT within about 0.5 mV of its target

# DEVICE ROLES
INPUT, INPUT_CASCODE, FOLD_SOURCE, FOLD_CASCODE, SINK_CASCODE, SINK = "xm1", "xm1c", "xm2", "xm3", "xm4", "xm5"
CORE = (INPUT, INPUT_CASCODE, FOLD_SOURCE, FOLD_CASCODE, SINK_CASCODE, SINK)
RESET = "xmf"
MB = re.compile(r"xmb\d+")
SWITCHES = {0: ("xmsn0", "xmsp0"), 1: ("xmsn1", "xmsp1")}  # bank bit: nfet and pfet of its transmission gate
REQUIRED = CORE + (RESET,) + tuple(name for pair in SWITCHES.values() for name in pair)

# The Mb stack is judged by its top instance alone, found as the one with the least vgs.
LEFT_OUT = {
    "reset": re.compile(RESET),
    "gate-filter pseudo-resistor": re.compile(r"xmg[0-9a-z]p\d+"),
    "gate-filter MOS capacitor": re.compile(r"xmg[0-9a-z]c"),
    "gate-filter bias source, which sets only the pseudo-resistor's gate drive": re.compile(r"xmg[0-9a-z]i"),
    "bank switch or plate tie": re.compile(r"xms[npt]\d+"),
    "bank-bit inverter": re.compile(r"xmi[np]\d+"),
    "mirror dummy": re.compile(r"(\w+\.)*xm[uc]d\d+"),
}

# NETS
IN, OUT, FOLD, SINK_NODE = "in", "out", "xdut.fold", "xdut.n4"

VALUE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")
DEVICE = re.compile(r"^(\S+):$")
MODEL = re.compile(r"^\s+model\s+=\s+\S+$")
PARAMETER = re.compile(r"^\s+(\w+)\s+(\S+)$")
KIT_DEVICE = re.compile(r"\.msky130_fd_pr__\w+$")


class RegionError(ValueError):
    pass


# READERS

def parse_value(text, where):
    try:
        value = float(text)
    except ValueError:
        raise RegionError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise RegionError(f"{where}: {text} is not finite")
    return value


def device_name(path):
    """The instance path inside the cell: m.xdut.xbn.xmuo1.msky130_fd_pr__nfet_01v8 gives xbn.xmuo1."""
    name = KIT_DEVICE.sub("", path.lower())
    name = name.removeprefix("m.")
    return name.removeprefix("xdut.")


def read_nodes(text, source=NODES):
    nodes = {}
    for row, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        match = VALUE.match(line)
        if not match:
            raise RegionError(f"{source} line {row} can't be read: {line!r}")
        nodes[match.group(1).lower()] = parse_value(match.group(2), f"{source} line {row}")
    if not nodes:
        raise RegionError(f"{source} holds no node voltage")
    return nodes


def read_show(lines, source):
    """Devices of an ngspice 'show' listing (altshow), each a dict of its parameters; lines as (row, text)."""
    devices = {}
    current = None
    for row, line in lines:
        if not line.strip():
            continue
        where = f"{source} line {row}"
        if match := DEVICE.match(line):
            name = device_name(match.group(1))
            if name in devices:
                raise RegionError(f"{where}: device {name} is listed twice")
            current = devices[name] = {}
        elif MODEL.match(line) and current is not None:
            continue
        elif (match := PARAMETER.match(line)) and current is not None:
            current[match.group(1).lower()] = parse_value(match.group(2), where)
        else:
            raise RegionError(f"{where} can't be read: {line!r}")
    return devices


def read_devices(text, source=DEVICES):
    devices = read_show(enumerate(text.splitlines(), start=1), source)
    if not devices:
        raise RegionError(f"{source} holds no device")
    return devices


def read_transfer(text, source=TRANSFER):
    """Output voltage for 1 A into IN, and the lone MiM unit's current for 1 V, at each code: (omega, complex)."""
    found = {"code": {}, "mim": {}}
    for row, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        where = f"{source} line {row}"
        if len(words) != 5 or words[0] not in found or not words[1].isdigit():
            raise RegionError(f"{where} can't be read: {line!r}")
        code = int(words[1])
        if code not in CODES or code in found[words[0]]:
            raise RegionError(f"{where}: code {words[1]} is not one of {CODES} or is given twice")
        omega, real, imaginary = (parse_value(word, where) for word in words[2:])
        if omega <= 0:
            raise RegionError(f"{where}: angular frequency {omega} is not positive")
        found[words[0]][code] = (omega, complex(real, imaginary))
    for kind, values in found.items():
        missing = [code for code in CODES if code not in values]
        if missing:
            raise RegionError(f"{source}: no {kind} line for code {', '.join(map(str, missing))}")
    return found["code"], found["mim"]


def read_sweep(text, source=SWEEP):
    """Points of the switch sweep as (code, OUT, devices with their gds)."""
    blocks = []
    for row, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if words[:1] == ["point"]:
            if len(words) != 3 or not words[1].isdigit() or int(words[1]) not in CODES:
                raise RegionError(f"{source} line {row} can't be read: {line!r}")
            blocks.append([int(words[1]), None, []])
        elif (match := VALUE.match(line)) and match.group(1).lower() == "v(out)":
            if not blocks or blocks[-1][1] is not None:
                raise RegionError(f"{source} line {row}: v(out) outside a point")
            blocks[-1][1] = parse_value(match.group(2), f"{source} line {row}")
        elif blocks:
            blocks[-1][2].append((row, line))
        elif words:
            raise RegionError(f"{source} line {row} can't be read: {line!r}")
    if not blocks:
        raise RegionError(f"{source} holds no point")
    points = []
    for code, out, lines in blocks:
        if out is None:
            raise RegionError(f"{source}: a point of code {code} has no v(out)")
        points.append((code, out, read_show(lines, source)))
    return points


# SATURATION

def margin(values):
    return abs(values["vds"]) - abs(values["vdsat"])


def parameter(devices, name, key):
    if name not in devices:
        raise RegionError(f"device {name} is not in the operating point")
    if key not in devices[name]:
        raise RegionError(f"device {name} has no {key}")
    return devices[name][key]


def mb_stack(devices):
    """Mb instances from the top (drain on IN, least vgs) to the bottom (source on VSS, greatest vgs)."""
    stack = [name for name in devices if MB.fullmatch(name)]
    if not stack:
        raise RegionError("no Mb instance (xmb<n>) in the operating point")
    return sorted(stack, key=lambda name: parameter(devices, name, "vgs"))


def left_out(name, stack):
    if name in stack[1:]:
        return "lower Mb instance"
    for reason, pattern in LEFT_OUT.items():
        if pattern.fullmatch(name):
            return reason
    return None


def judged(devices):
    """Devices held to saturation, and those left out with the reason."""
    missing = [name for name in REQUIRED if name not in devices]
    if missing:
        raise RegionError(f"device {', '.join(missing)} not in the operating point")
    stack = mb_stack(devices)
    kept, skipped = [], {}
    for name in sorted(devices):
        reason = left_out(name, stack)
        if reason:
            skipped[name] = reason
        else:
            kept.append(name)
    return kept, skipped


def margins(devices, names):
    for name in names:
        parameter(devices, name, "vds")
        parameter(devices, name, "vdsat")
    return {name: margin(devices[name]) for name in names}


def least(values):
    """The smallest value and its name; on a tie the first name in sorted order."""
    if not values:
        raise RegionError("no device is judged")
    name = min(sorted(values), key=lambda key: values[key])
    return name, values[name]


# FOLD NODE AND OUTPUT RANGE

def node(nodes, name):
    if name not in nodes:
        raise RegionError(f"net {name} is not in the operating point")
    return nodes[name]


def cascode_margin_at(fold, out, vdsat):
    """M3's margin with its drain moved to OUT, its gate and source held."""
    return fold - out - abs(vdsat)


def output_room(baseline, step, sink_node, cascode_vdsat):
    """Room left between the bottom of a step and the floor of the output sink (its cascode node plus M4's vdsat)."""
    return baseline - step - (sink_node + abs(cascode_vdsat))


# FEEDBACK CAPACITANCE

def designed_units(point=POINT):
    try:
        cf = tomllib.loads(Path(point).read_text())["cf"]
        base, bits = int(cf["cf0_units"]), [int(units) for units in cf["bit_units"]]
    except (OSError, KeyError, TypeError, ValueError, tomllib.TOMLDecodeError) as error:
        raise RegionError(f"{point}: no feedback units ({error})") from None
    if len(bits) != 2:
        raise RegionError(f"{point}: {len(bits)} bank bits, the cell has 2")
    return {code: base + sum(units for bit, units in enumerate(bits) if code >> bit & 1) for code in CODES}


def capacitance(omega, transfer):
    """Feedback capacitance from the imaginary part of the inverse transfer, so the reset's conductance drops out.

    OUT falls for a current into IN, so an integrator gives transfer = -1/(j omega Cf).
    """
    if transfer == 0:
        raise RegionError("the transfer from IN to OUT is zero")
    return -(1 / transfer).imag / omega


def mim_unit(omega, current):
    """Capacitance of the lone unit from the current that a 1 V source drives into it."""
    unit = -current.imag / omega
    if unit <= 0:
        raise RegionError(f"the lone MiM unit reads {unit:.4g} F")
    return unit


def error_pct(measured, designed):
    return 100 * (measured / designed - 1)


def largest_magnitude(values):
    code = max(sorted(values), key=lambda key: abs(values[key]))
    return code, abs(values[code])


# BANK SWITCHES

def switch_resistance(devices, bit):
    nfet, pfet = SWITCHES[bit]
    conductance = parameter(devices, nfet, "gds") + parameter(devices, pfet, "gds")
    if conductance <= 0:
        raise RegionError(f"bank switch {bit} has no conductance")
    return 1 / conductance


def worst_switch(points, ranges):
    """Largest switch resistance of every code over its output range: (ohm, code, OUT, bit).

    ranges maps each code with a bit on to (lowest OUT, baseline). Samples inside the range count, and
    the resistance at each end is interpolated between the samples either side of it.
    """
    worst = None
    for code, (low, high) in sorted(ranges.items()):
        samples = sorted((out, devices) for point_code, out, devices in points if point_code == code)
        if not samples:
            raise RegionError(f"the sweep has no point of code {code}")
        outs = np.array([out for out, _ in samples])
        if outs[0] > low + RANGE_TOLERANCE or outs[-1] < high - RANGE_TOLERANCE:
            raise RegionError(f"code {code}: the sweep covers {outs[0]:.4f} to {outs[-1]:.4f} V, "
                              f"not {low:.4f} to {high:.4f} V")
        for bit in SWITCHES:
            if not code >> bit & 1:
                continue
            resistances = np.array([switch_resistance(devices, bit) for _, devices in samples])
            places = np.concatenate(([low, high], outs[(outs > low) & (outs < high)]))
            values = np.interp(places, outs, resistances)
            index = int(np.argmax(values))
            if worst is None or values[index] > worst[0]:
                worst = (float(values[index]), code, float(places[index]), bit)
    if worst is None:
        raise RegionError("no code with a bank bit on")
    return worst


# FIGURES

def figures(nodes, devices, transfers, mims, points, qfull, units):
    kept, skipped = judged(devices)
    sat = margins(devices, kept)
    stack = mb_stack(devices)
    baseline = node(nodes, OUT)
    fold = node(nodes, FOLD)

    omega, current = mims[0]
    unit = mim_unit(omega, current)
    designed = {code: units[code] * unit for code in CODES}
    effective = {code: capacitance(*transfers[code]) for code in CODES}
    if min(effective.values()) <= 0:
        raise RegionError("a code reads a feedback capacitance of zero or less")
    errors = {code: error_pct(effective[code], designed[code]) for code in CODES}
    steps = {code: qfull / min(designed[code], effective[code]) for code in CODES}
    ranges = {code: (baseline - steps[code], baseline) for code in CODES if code}

    resistance, switch_code, switch_out, switch_bit = worst_switch(points, ranges)
    ratio = effective[0] / effective[3]
    return {
        "judged": {name: (devices[name]["vds"], devices[name]["vdsat"], sat[name]) for name in kept},
        "skipped": skipped,
        "least": least(sat),
        "core": least({name: sat[name] for name in CORE + (stack[0],)}),
        "fold_v": fold,
        "m2_margin_v": margin(devices[FOLD_SOURCE]),
        "m3_margin_v": margin(devices[FOLD_CASCODE]),
        "m3_margin_1v2_v": cascode_margin_at(fold, BASELINE_TOP, parameter(devices, FOLD_CASCODE, "vdsat")),
        "mb_vdsat_v": abs(parameter(devices, stack[-1], "vdsat")),
        "mb_top_vdsat_v": abs(parameter(devices, stack[0], "vdsat")),
        "mb_top": stack[0],
        "reset_vsg_v": abs(parameter(devices, RESET, "vgs")),
        "baseline_v": baseline,
        "in_v": node(nodes, IN),
        "out_room_v": output_room(baseline, steps[0], node(nodes, SINK_NODE),
                                  parameter(devices, SINK_CASCODE, "vdsat")),
        "switch": (resistance, switch_code, switch_out, switch_bit),
        "unit_ff": unit * 1e15,
        "designed": designed,
        "effective": effective,
        "errors": errors,
        "gain_ratio_3to0": ratio,
        "gain_ratio_err_pct": error_pct(ratio, designed[0] / designed[3]),
    }


def report(result):
    lines = []
    for name, (vds, vdsat, value) in result["judged"].items():
        lines.append(f"saturation {name:14s} vds {vds:9.4f}  vdsat {vdsat:8.4f}  margin {value:8.4f}")
    for name, reason in result["skipped"].items():
        lines.append(f"left out   {name:14s} {reason}")
    name, value = result["least"]
    lines.append(f"sat_margin_v = {value:.6f}")
    lines.append(f"least margin in {name}")
    name, value = result["core"]
    lines.append(f"core_margin_v = {value:.6f}")
    lines.append(f"least margin of the core in {name}")
    for key in ("fold_v", "m2_margin_v", "m3_margin_v", "m3_margin_1v2_v", "mb_vdsat_v", "mb_top_vdsat_v",
                "reset_vsg_v", "baseline_v", "in_v", "out_room_v"):
        lines.append(f"{key} = {result[key]:.6f}")
    lines.append(f"Mb top instance {result['mb_top']}; mb_vdsat_v is the stack's, read on its bottom instance")
    resistance, code, out, bit = result["switch"]
    lines.append(f"switch_r_ohm = {resistance:.1f}")
    lines.append(f"largest switch resistance at code {code}, bit {bit}, OUT {out:.4f} V")
    lines.append(f"cf_unit_ff = {result['unit_ff']:.3f}")
    for code in CODES:
        lines.append(f"cf_err_code{code}_pct = {result['errors'][code]:.4f}")
        lines.append(f"code {code}: Cf {result['effective'][code] * 1e15:.2f} fF against "
                     f"{result['designed'][code] * 1e15:.2f} fF designed")
    code, value = largest_magnitude(result["errors"])
    lines.append(f"cf_err_pct = {value:.4f}")
    lines.append(f"largest Cf error at code {code}")
    lines.append(f"gain_ratio_3to0 = {result['gain_ratio_3to0']:.5f}")
    lines.append(f"gain_ratio_err_pct = {result['gain_ratio_err_pct']:.4f}")
    return "\n".join(lines)


def qfull_of(environment):
    if "SIGNOFF_QFULL" not in environment:
        raise RegionError("SIGNOFF_QFULL is not set")
    qfull = parse_value(environment["SIGNOFF_QFULL"], "SIGNOFF_QFULL")
    if qfull <= 0:
        raise RegionError(f"SIGNOFF_QFULL {qfull} is not positive")
    return qfull


def read_text(folder, name):
    path = Path(folder) / name
    try:
        return path.read_text()
    except OSError as error:
        raise RegionError(f"{path} can't be read: {error.strerror}") from None


def measure(folder, environment):
    nodes = read_nodes(read_text(folder, NODES))
    devices = read_devices(read_text(folder, DEVICES))
    transfers, mims = read_transfer(read_text(folder, TRANSFER))
    points = read_sweep(read_text(folder, SWEEP))
    return figures(nodes, devices, transfers, mims, points, qfull_of(environment), designed_units())


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("region: give the run folder, or run under signoff with SIGNOFF_DIR set", file=sys.stderr)
        return 2
    try:
        result = measure(folder, os.environ)
    except RegionError as error:
        print(f"region: {error}", file=sys.stderr)
        return 1
    print(report(result))
    return 0


if __name__ == "__main__":
    sys.exit(main())
