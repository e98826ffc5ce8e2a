import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from ..sizing import csa, design, params, reset, spice, stack
from . import netlist, noise

SHARED = ("m1_white", "m1_flicker", "m1c", "m2", "sink", "mb", "reset", "leakage")
DEVICES_FILE = "op_devices.txt"
WORK = "sizing"
MIM = "sky130_fd_pr__cap_mim_m3_1"
KIT_DEVICES = {"sky130_fd_pr__nfet_01v8": "nfet_01v8", "sky130_fd_pr__pfet_01v8": "pfet_01v8"}

# SCHEMATIC NAMES
CELL = "fc_csa"
INPUT, CASCODE, FOLD, SINK, RESET = "xm1", "xm1c", "xm2", "xm5", "xmf"  # the sink is M5, M4 its cascode
STACK = re.compile(r"xmb\d+")
TOP_OF_STACK = "xmb1"  # drain on IN


class AgreementError(ValueError):
    pass


@dataclass(frozen=True)
class Instance:
    name: str
    nodes: tuple
    target: str
    values: dict


# NETLIST

# A parameter value may be a quoted or braced expression with spaces, as the kit's xschem symbols write them.
WORD = re.compile(r"""(?:'[^']*'|"[^"]*"|\{[^}]*\}|\S)+""")


def read_netlist(text):
    """Subcircuits by name, each as (ports, instances); names and nodes in lower case."""
    try:
        found = netlist.subcircuits(text.lower())
    except netlist.NetlistError as error:
        raise AgreementError(str(error)) from None
    cells = {}
    for name, circuit in found.items():
        instances = []
        for line in circuit.body:
            words = WORD.findall(line)
            if words[0][0] not in "xmc":
                continue
            values = {}
            plain = []
            for word in words[1:]:
                key, equal, value = word.partition("=")
                if equal:
                    values[key] = value
                else:
                    plain.append(word)
            if len(plain) < 2:
                raise AgreementError(f"instance without nodes: {line!r}")
            instances.append(Instance(words[0], tuple(plain[:-1]), plain[-1], values))
        cells[name] = (tuple(circuit.ports), instances)
    if CELL not in cells:
        raise AgreementError(f"the netlist holds no {CELL}")
    return cells


def number(instance, key, default=None):
    text = instance.values.get(key)
    if text is None:
        if default is None:
            raise AgreementError(f"{instance.name} gives no {key}")
        return default
    try:
        return float(text.strip("{}'"))
    except ValueError:
        raise AgreementError(f"{instance.name}: {key}={text} is not a number") from None


def transistor(instances, name, device):
    """Total width (um, W times m) and length of one kit transistor.

    xschem writes mult beside m with the same value; ngspice multiplies by m alone.
    """
    found = [item for item in instances if item.name == name]
    if len(found) != 1:
        raise AgreementError(f"{CELL} holds {len(found)} instances named {name}")
    item = found[0]
    if KIT_DEVICES.get(item.target) != device or len(item.nodes) != 4:
        raise AgreementError(f"{name} is {item.target}, not a {device}")
    return number(item, "w") * number(item, "m", 1.0), number(item, "l"), item


def capacitor_bank(cells, instances):
    """MiM units on IN by the net of their other plate, and the side of a unit (um)."""
    units, sides = {}, set()

    def visit(cell_instances, mapping, prefix):
        for item in cell_instances:
            nets = tuple(mapping.get(node, prefix + node) for node in item.nodes)
            if item.target == MIM:
                if len(nets) != 2 or "in" not in nets:
                    continue
                sides.add((number(item, "w"), number(item, "l")))
                other = nets[1] if nets[0] == "in" else nets[0]
                units[other] = units.get(other, 0) + int(round(number(item, "m", 1.0)))
            elif item.target in cells:
                ports, inner = cells[item.target]
                if len(ports) != len(item.nodes):
                    raise AgreementError(f"{item.name} gives {len(item.nodes)} nodes to {item.target} of "
                                         f"{len(ports)} ports")
                visit(inner, dict(zip(ports, nets)), f"{prefix}{item.name}/")

    visit(instances, {}, "")
    if len(sides) != 1:
        raise AgreementError(f"the MiM units on IN are of {len(sides)} sizes")
    width, length = sides.pop()
    if width != length:
        raise AgreementError(f"the MiM unit is {width} by {length} um, not square")
    return units, width


def schematic(cells, kit):
    """Sizes of the devices that the sizing code models, as the netlist draws them."""
    _, instances = cells[CELL]
    sizes = {}
    sizes["m1_w"], sizes["m1_l"], _ = transistor(instances, INPUT, "nfet_01v8")
    sizes["m1c_w"], sizes["m1c_l"], _ = transistor(instances, CASCODE, "nfet_01v8")
    sizes["m2_w"], sizes["m2_l"], _ = transistor(instances, FOLD, "pfet_01v8")
    sizes["sink_w"], sizes["sink_l"], _ = transistor(instances, SINK, "nfet_01v8")
    sizes["reset_w"], sizes["reset_l"], item = transistor(instances, RESET, "pfet_01v8")
    body = item.nodes[3]
    if body not in ("vdd", "out"):
        raise AgreementError(f"the reset's n-well is on {body}, neither VDD nor OUT")
    sizes["well"] = body

    stack_names = sorted((item.name for item in instances if STACK.fullmatch(item.name)),
                         key=lambda name: int(name[3:]))
    if not stack_names:
        raise AgreementError(f"{CELL} holds no Mb stack")
    shapes = {transistor(instances, name, "nfet_01v8")[:2] for name in stack_names}
    if len(shapes) != 1:
        raise AgreementError(f"the Mb stack mixes {len(shapes)} sizes")
    sizes["mb_w"], sizes["mb_l"] = shapes.pop()
    sizes["mb_count"] = len(stack_names)

    units, side = capacitor_bank(cells, instances)
    feedback = units.pop("out", 0)
    injection = units.pop("tp", 0)
    bits = tuple(sorted(units.values()))
    if feedback < 1 or injection < 1 or len(bits) != 2:
        raise AgreementError(f"MiM units on IN: {feedback} to OUT, {injection} to TP and bits {bits}")
    sizes.update(cf0_units=feedback, cinj_units=injection, bit_units=bits,
                 cf_unit=design.mim_capacitance(kit, side))
    return sizes


# OPERATING POINT

def read_currents(text):
    """Drain current of each instance of the DUT from ngspice's 'show m : id' table."""
    currents = {}
    names = None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "model":
            names = [word.split(":")[0] if ":" in word else None for word in words[1:]]
        elif words[0] == "id" and names is not None:
            if len(words) - 1 != len(names):
                raise AgreementError(f"an id line of {len(words) - 1} values under {len(names)} devices")
            for name, value in zip(names, words[1:]):
                if name is None:
                    continue
                path = name.split(".")
                if path[0] == noise.DUT and len(path) == 2:
                    try:
                        currents[path[1]] = abs(float(value))
                    except ValueError:
                        raise AgreementError(f"id of {name} is {value!r}") from None
            names = None
    return currents


def bias(currents):
    """M1's drain current, the output branch current and Ib of the stack (A)."""
    missing = [name for name in (INPUT, SINK, TOP_OF_STACK) if name not in currents]
    if missing:
        raise AgreementError(f"no drain current of {', '.join(missing)} in the operating point")
    values = {"m1_id": currents[INPUT], "i_out": currents[SINK], "ib": currents[TOP_OF_STACK]}
    for key, value in values.items():
        if not (math.isfinite(value) and value > 0):
            raise AgreementError(f"{key} is {value!r}")
    return values


# SIZING

def corner_from_environment(kit, environ=os.environ):
    """The corner of the run, named as the kit parameters name it (a corner of our own by its process
    and temperature)."""
    try:
        name, process = environ["SIGNOFF_CORNER"], environ["SIGNOFF_PROCESS"]
        temp, vdd = float(environ["SIGNOFF_TEMP"]), float(environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        raise AgreementError(f"the corner is not given: {error}") from None
    known = kit.devices["nfet_01v8"]
    if name not in known:
        matches = [item.name for item in spice.corners() if item.process == process and item.temp == temp]
        if not matches or matches[0] not in known:
            raise AgreementError(f"no kit parameters for corner {name} ({process}, {temp:g} C)")
        name = matches[0]
    return spice.Corner(name, process, temp, vdd)


def front(sizes, currents):
    return csa.Front(**sizes, **currents)


def measured(circuit, corner, environment, folder):
    """The reset's slope and the noise of the reset and of Mb's stack at the currents of the run."""
    ir = csa.reset_current(circuit, environment)
    slope, _ = reset.reset_slope(corner, circuit.reset_w, circuit.reset_l, circuit.well, circuit.ib, folder / "slope",
                                 environment.ileak)
    _, reset_frequency, reset_density, _ = stack.reset_noise(corner, circuit.reset_w, circuit.reset_l, circuit.well,
                                                             ir, folder / "reset")
    _, mb_frequency, mb_density = stack.stack_noise(corner, circuit.mb_w, circuit.mb_l, circuit.mb_count, circuit.ib,
                                                    folder / "mb")
    return csa.Measured(slope, (reset_frequency, reset_density), ir, (mb_frequency, mb_density), circuit.ib)


def model_terms(circuit, corner, kit, environment, measurement, code):
    result = csa.terms(circuit, corner, kit, environment, measurement, code)
    terms = {name: float(result[name]) for name in csa.TERMS}
    return terms, float(result["total"])


# REPORT

def report(simulated, model, model_total, code, model_code):
    if not simulated.grouped:
        raise AgreementError("the simulated terms could not be grouped under the schematic's names")
    lines = [f"ratio = {simulated.enc / model_total:.4f}", f"enc_simulated_e = {simulated.enc:.2f}",
             f"enc_sizing_e = {model_total:.2f}", f"code = {code}", f"sizing_worst_code = {model_code}"]
    for name in SHARED:
        if model[name] <= 0:
            raise AgreementError(f"the sizing code gives no {name} term")
        lines.append(f"ratio_{name} = {simulated.terms[name] / model[name]:.4f}")
    lines += [f"sizing_{name}_e = {model[name]:.2f}" for name in SHARED]
    return lines


def run(folder, environ=os.environ):
    folder = Path(folder)
    tpeak, ileak, cd = (noise.environment_value(name, environ) for name in ("SIGNOFF_TPEAK", "SIGNOFF_ILEAK",
                                                                            "SIGNOFF_CD"))
    cells_file = environ.get("SIGNOFF_NETLIST")
    if not cells_file:
        raise AgreementError("SIGNOFF_NETLIST is not set")

    simulated = noise.worst(noise.evaluate(folder, tpeak, ileak))
    kit = params.load()
    try:
        cells = read_netlist(Path(cells_file).read_text())
        currents_text = (folder / DEVICES_FILE).read_text()
    except OSError as error:
        raise AgreementError(f"{error.filename} can't be read: {error.strerror}") from None
    circuit = front(schematic(cells, kit), bias(read_currents(currents_text)))
    corner = corner_from_environment(kit, environ)
    environment = csa.Environment(cd, ileak, tpeak)
    measurement = measured(circuit, corner, environment, folder / WORK)
    model, total = model_terms(circuit, corner, kit, environment, measurement, simulated.code)
    model_code, _ = csa.worst_code(circuit, corner, kit, environment, measurement)
    return report(simulated, model, total, simulated.code, model_code)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("agreement: give the run folder, or run under signoff with SIGNOFF_DIR set", file=sys.stderr)
        return 1
    try:
        lines = run(folder)
    except (AgreementError, noise.NoiseError, spice.SpiceError, ValueError) as error:
        print(f"agreement: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
