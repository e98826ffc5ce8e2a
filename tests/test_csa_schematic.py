import re
import shutil
import tomllib
from dataclasses import dataclass
from pathlib import Path

import pytest

from frontcells import netlist
from frontcells.layout.params import load_library
from frontcells.sizing import spice

ROOT = Path(__file__).resolve().parents[1]
VIEWS = ROOT / "views/spice"
CELL = "fc_csa"
PORTS = ["VDD", "VSS", "IN", "OUT", "TP", "TRIM0", "TRIM1", "IREF"]
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
MIM = "sky130_fd_pr__cap_mim_m3_1"
# The kit's xschem symbols write junction areas as expressions of W and nf, and mult beside m.
KIT_PARAMETERS = {"W", "L", "NF", "M", "MULT", "AD", "AS", "PD", "PS", "NRD", "NRS", "SA", "SB", "SD"}
MIM_PARAMETERS = {"W", "L", "MF", "M"}
NUMERIC = {"W", "L", "NF", "M", "MULT", "MF", "SA", "SB", "SD"}
WORD = re.compile(r"""(?:'[^']*'|"[^"]*"|\{[^}]*\}|\S)+""")
LIBRARY_CELLS = {
    "XBN": "fc_mirror_id_nfet_w3p15_l2_1to5",
    "XBP": "fc_mirror_cc_pfet_w10p45_l2_2to1",
    "XBI": "fc_mirror_cc_pfet_w2_l2_6to1",
    "XCF": "fc_capbank_cf8_b1_b2_inj2",
}
CAPBANK_PORTS = ["TOP", "CF0", "B0", "B1", "INJ", "DUM", "VSS"]
WIDTH_TOLERANCE = 0.01  # M2 and the output sink are drawn from whole fingers

POINT = tomllib.loads((ROOT / "frontcells/sizing/csa_point.toml").read_text())
LIBRARY = {cell.name: cell for cell in load_library(ROOT / "frontcells/layout/library.toml")}


# NETLIST READER

@dataclass
class Instance:
    name: str
    nets: list
    model: str
    params: dict

    @property
    def width(self):
        return self.params["W"] * self.params.get("NF", 1) * self.params.get("M", 1)


@dataclass
class Netlist:
    includes: list
    ports: list
    instances: dict
    others: list  # element and control lines that are not subcircuit calls


def read_netlist(text, cell=CELL):
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise ValueError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    includes, ports, instances, others = [], None, {}, []
    inside = False
    for line in lines:
        words = WORD.findall(re.sub(r"\s*=\s*", "=", line))
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".include":
            includes.append(words[1].strip("'\""))
        elif keyword == ".subckt" and len(words) > 1 and words[1] == cell:
            ports, inside = words[2:], True
        elif keyword.startswith(".ends") and inside:
            inside = False
        elif keyword == ".end":
            continue
        elif inside and keyword.startswith("x"):
            plain = [word for word in words[1:] if "=" not in word]
            if len(plain) < 2:
                raise ValueError(f"instance without nets or subcircuit: {line}")
            params = {}
            for word in words[1:]:
                if "=" in word:
                    key, value = word.split("=", 1)
                    params[key.upper()] = float(value) if key.upper() in NUMERIC else value
            name = words[0].upper()
            if name in instances:
                raise ValueError(f"instance {name} is given twice")
            instances[name] = Instance(name, plain[:-1], plain[-1], params)
        else:
            others.append(line)
    if ports is None:
        raise ValueError(f"no .subckt {cell}")
    if inside:
        raise ValueError(f".subckt {cell} has no .ends")
    return Netlist(includes, ports, instances, others)


# CHECKS

def port_problems(circuit):
    return [] if circuit.ports == PORTS else [f"ports {circuit.ports}, expected {PORTS}"]


def element_problems(circuit):
    problems = [f"not a subcircuit call: {line}" for line in circuit.others]
    for item in circuit.instances.values():
        if item.model in (NFET, PFET):
            if len(item.nets) != 4:
                problems.append(f"{item.name}: {len(item.nets)} terminals")
            if set(item.params) - KIT_PARAMETERS:
                problems.append(f"{item.name}: parameters {sorted(set(item.params) - KIT_PARAMETERS)}")
            if item.params.get("MULT", 1) != item.params.get("M", 1):
                problems.append(f"{item.name}: mult {item.params.get('MULT', 1):g} is not m {item.params.get('M', 1):g}, "
                                "so a mismatch sample would not scale with the device")
        elif item.model == MIM:
            if len(item.nets) != 2 or set(item.params) - MIM_PARAMETERS:
                problems.append(f"{item.name}: a MiM capacitor with {len(item.nets)} terminals and "
                                f"parameters {sorted(item.params)}")
        elif item.model not in LIBRARY_CELLS.values():
            problems.append(f"{item.name}: {item.model} is neither a kit device nor a library cell")
    return problems


def library_problems(circuit):
    problems = []
    for name, model in LIBRARY_CELLS.items():
        item = circuit.instances.get(name)
        if item is None or item.model != model:
            problems.append(f"{name} is not {model}")
    for item in circuit.instances.values():
        if item.model not in (NFET, PFET, MIM) and item.params:
            problems.append(f"{item.name}: parameters {sorted(item.params)} on a subcircuit of our own")
    wanted = sorted(f"{model}.spice" for model in LIBRARY_CELLS.values())
    if sorted(circuit.includes) != wanted:
        problems.append(f"includes {circuit.includes}, expected {wanted}")
    return problems


def device_problems(circuit, name, model, w, l, m):
    item = circuit.instances.get(name)
    if item is None:
        return [f"{name} is missing"]
    found = (item.model, item.params.get("W"), item.params.get("L"), item.params.get("NF", 1), item.params.get("M", 1))
    if found != (model, w, l, 1, m):
        return [f"{name}: {found}, expected {(model, w, l, 1, m)}"]
    return []


def width_problems(circuit, name, model, w, l):
    item = circuit.instances.get(name)
    if item is None:
        return [f"{name} is missing"]
    if item.model != model or item.params.get("L") != l:
        return [f"{name}: {item.model} L {item.params.get('L')}, expected {model} L {l}"]
    if abs(item.width / w - 1) > WIDTH_TOLERANCE:
        return [f"{name}: width {item.width:g} um against {w:g} um"]
    return []


def stack_problems(circuit, top, bottom, w, l, count):
    """Devices of W and L in series from TOP to BOTTOM, with one common gate and nothing else on the inner nodes."""
    stack = {name: item for name, item in circuit.instances.items() if re.fullmatch(r"XMB\d+", name)}
    problems = [f"{name}: {item.model} W {item.params.get('W')} L {item.params.get('L')} m {item.params.get('M', 1)}"
                for name, item in stack.items()
                if (item.model, item.params.get("W"), item.params.get("L"), item.params.get("M", 1)) != (NFET, w, l, 1)]
    if len(stack) != count:
        problems.append(f"{len(stack)} stack devices, expected {count}")
    if len({item.nets[1] for item in stack.values()}) > 1:
        problems.append("the stack has more than one gate net")

    node, walked = top, []
    while node != bottom and len(walked) <= len(stack):
        step = [item for item in stack.values() if item.nets[0] == node and item.name not in walked]
        if len(step) != 1:
            problems.append(f"{len(step)} stack devices hang from {node}")
            break
        walked.append(step[0].name)
        node = step[0].nets[2]
    inner = {circuit.instances[name].nets[2] for name in walked[:-1]}
    for item in circuit.instances.values():
        touched = {item.nets[1], item.nets[3]} if item.name in walked else set(item.nets)
        if touched & inner:
            problems.append(f"{item.name} touches the inner stack nodes {sorted(touched & inner)}")
    if node != bottom or len(walked) != count:
        problems.append(f"the stack from {top} ends at {node} after {len(walked)} devices")
    return problems


def switch_problems(circuit, plate, trim):
    """Bank plate PLATE reaches OUT through an nfet gated by TRIM."""
    item = circuit.instances.get("XCF")
    if item is None:
        return ["XCF is missing"]
    net = item.nets[CAPBANK_PORTS.index(plate)]
    switches = [device for device in circuit.instances.values()
                if device.model == NFET and device.nets[1] == trim and {device.nets[0], device.nets[2]} == {net, "OUT"}]
    return [] if switches else [f"no nfet gated by {trim} joins {plate} ({net}) to OUT"]


# FIXTURES

@pytest.fixture(scope="module")
def text(tmp_path_factory):
    """The netlist with its continuation lines joined, so that an instance is one line to edit."""
    return netlist.netlist(CELL, tmp_path_factory.mktemp("xschem")).read_text().replace("\n+", " ")


@pytest.fixture(scope="module")
def circuit(text):
    return read_netlist(text)


def edited(text, old, new):
    assert old in text, f"{old!r} is not in the netlist"
    return read_netlist(text.replace(old, new, 1))


def instance_line(text, name):
    return next(line for line in text.splitlines() if line.split()[:1] == [name])


# PORTS AND ELEMENTS

def test_ports_in_order(circuit):
    assert port_problems(circuit) == []


def test_wrong_port_order_fails(text):
    assert port_problems(edited(text, ".subckt fc_csa VDD VSS IN OUT", ".subckt fc_csa VDD VSS OUT IN"))


def test_only_kit_devices_and_library_cells(circuit):
    assert element_problems(circuit) == []
    assert len(circuit.instances) == 87


def test_multiplier_without_its_mismatch_scale_fails(text):
    line = instance_line(text, "XM1")
    assert "mult=205" in line
    assert element_problems(edited(text, line, line.replace("mult=205", "mult=1")))


@pytest.mark.parametrize("element", [
    "C1 IN VSS 1p",
    "R1 OUT IN 1G",
    "V1 TP VSS 0",
    "I1 VDD IN 100p",
    "E1 OUT VSS IN VSS 1000",
    "B1 OUT VSS V=V(IN)",
    "XC1 IN VSS capacitor",
])
def test_ideal_element_fails(text, element):
    circuit = edited(text, "*.PININFO", f"{element}\n*.PININFO")
    assert element_problems(circuit)


def test_library_cells_are_included_and_carry_no_multiplier(circuit):
    assert library_problems(circuit) == []
    for name in circuit.includes:
        assert (VIEWS / name).is_file(), f"{name} does not resolve in views/spice"


def test_multiplier_on_a_library_cell_fails(text):
    line = instance_line(text, "XBN")
    assert library_problems(edited(text, line, f"{line} m=2"))


# OPERATING POINT OF THE INPUT DEVICE, RESET AND ARRAY

def test_input_device(circuit):
    m1 = POINT["m1"]
    assert device_problems(circuit, "XM1", NFET, m1["finger_w"], m1["l"], m1["fingers"]) == []
    drain, gate, source, body = circuit.instances["XM1"].nets
    assert (gate, source, body) == ("IN", "VSS", "VSS")
    assert circuit.instances["XM1C"].nets[2] == drain


@pytest.mark.parametrize("fingers", [POINT["m1"]["fingers"] - 1, POINT["m1"]["fingers"] + 1])
def test_input_device_at_other_fingers_fails(text, fingers):
    line = instance_line(text, "XM1")
    circuit = edited(text, line, line.replace(f"m={POINT['m1']['fingers']}", f"m={fingers}"))
    m1 = POINT["m1"]
    assert device_problems(circuit, "XM1", NFET, m1["finger_w"], m1["l"], m1["fingers"])


def test_input_cascode(circuit):
    m1c = POINT["m1c"]
    assert device_problems(circuit, "XM1C", NFET, m1c["finger_w"], m1c["l"], m1c["fingers"]) == []
    assert circuit.instances["XM1C"].nets[0] == "FOLD"


def test_input_sink_stack(circuit):
    mb = POINT["mb"]
    assert stack_problems(circuit, "IN", "VSS", mb["w"], mb["l"], mb["count"]) == []


@pytest.mark.parametrize("change", ["removed", "added"])
def test_input_sink_of_another_count_fails(text, change):
    line = instance_line(text, "XMB20")
    new = "" if change == "removed" else f"{line}\n{line.replace('XMB20', 'XMB21')}\n"
    circuit = edited(text, f"{line}\n", new)
    assert stack_problems(circuit, "IN", "VSS", POINT["mb"]["w"], POINT["mb"]["l"], POINT["mb"]["count"])


def test_input_sink_tapped_inside_fails(text):
    line = instance_line(text, "XM4")
    inner = instance_line(text, "XMB10").split()[1]
    circuit = edited(text, line, line.replace(" N4 ", f" {inner} "))
    assert stack_problems(circuit, "IN", "VSS", POINT["mb"]["w"], POINT["mb"]["l"], POINT["mb"]["count"])


def test_reset(circuit):
    reset = POINT["reset"]
    assert device_problems(circuit, "XMF", PFET, reset["w"], reset["l"], 1) == []
    drain, gate, source, body = circuit.instances["XMF"].nets
    assert {drain, source} == {"IN", "OUT"}
    assert gate == "VSS"
    assert body == reset["well"].upper()


def test_feedback_and_injection_units(circuit):
    cf = POINT["cf"]
    bank = LIBRARY[circuit.instances["XCF"].model]
    assert bank.unit_w == bank.unit_l == cf["unit_side"]
    assert dict(bank.groups) == {"CF0": cf["cf0_units"], "B0": cf["bit_units"][0], "B1": cf["bit_units"][1],
                                 "INJ": cf["cinj_units"]}
    assert dict(zip(CAPBANK_PORTS, circuit.instances["XCF"].nets)) == {
        "TOP": "IN", "CF0": "OUT", "B0": "P0", "B1": "P1", "INJ": "TP", "DUM": "VSS", "VSS": "VSS"}


def test_bank_switches_follow_the_trim_bits(circuit):
    assert switch_problems(circuit, "B0", "TRIM0") == []
    assert switch_problems(circuit, "B1", "TRIM1") == []


def test_swapped_trim_bits_fail(circuit):
    assert switch_problems(circuit, "B0", "TRIM1")
    assert switch_problems(circuit, "B1", "TRIM0")


# WIDTHS WITHIN ONE PER CENT

def test_m2_width(circuit):
    m2 = POINT["m2"]
    assert width_problems(circuit, "XM2", PFET, m2["w"], m2["l"]) == []
    assert circuit.instances["XM2"].nets[:3] == ["FOLD", "VB2", "VDD"]


def test_output_sink_width(circuit):
    sink = POINT["sink"]
    assert width_problems(circuit, "XM5", NFET, sink["w"], sink["l"]) == []
    assert circuit.instances["XM4"].nets[0] == "OUT"
    assert circuit.instances["XM4"].nets[2] == circuit.instances["XM5"].nets[0]


@pytest.mark.parametrize("name, finger_w, passes", [
    ("XM2", 10.54, True),  # 210.8 um, 0.96% over 208.79 um
    ("XM2", 10.55, False),  # 211.0 um, 1.06% over
    ("XM2", 10.34, True),  # 206.8 um, 0.95% under
    ("XM2", 10.33, False),  # 206.6 um, 1.05% under
    ("XM5", 1.330, True),  # 5.320 um, 0.95% over 5.27 um
    ("XM5", 1.331, False),  # 5.324 um, 1.02% over
    ("XM5", 1.305, True),  # 5.220 um, 0.95% under
    ("XM5", 1.304, False),  # 5.216 um, 1.02% under
])
def test_width_against_one_per_cent(text, name, finger_w, passes):
    line = instance_line(text, name)
    old = re.search(r"W=\S+", line).group(0)
    circuit = edited(text, line, line.replace(old, f"W={finger_w}"))
    point = POINT["m2"] if name == "XM2" else POINT["sink"]
    model = PFET if name == "XM2" else NFET
    assert (width_problems(circuit, name, model, point["w"], point["l"]) == []) == passes


# SYMBOL

def symbol_pins(text):
    found = []
    for line in text.splitlines():
        match = re.match(r"B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+) .*sim_pinnumber=(\d+)\}", line)
        if match:
            x0, y0, x1, y1 = map(float, match.group(1, 2, 3, 4))
            found.append((int(match.group(6)), match.group(5), (x0 + x1) / 2, (y0 + y1) / 2))
    return sorted(found)


def test_symbol_pins_netlist_in_port_order(tmp_path):
    pins = symbol_pins((ROOT / "xschem" / f"{CELL}.sym").read_text())
    assert [name for _, name, _, _ in pins] == PORTS
    assert len({(x, y) for _, _, x, y in pins}) == len(PORTS)

    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             f"C {{{CELL}.sym}} 0 0 0 0 {{name=x1}}"]
    for number, name, x, y in pins:
        lines.append(f"C {{iopin.sym}} {x:g} {y:g} 0 0 {{name=p{number} lab=net_{name}}}")
    top = tmp_path / "top.sch"
    top.write_text("\n".join(lines) + "\n")
    text = netlist.run_xschem(top, tmp_path / "run")
    instance = next(line for line in text.splitlines() if line.split()[:1] == ["x1"])
    assert instance.split() == ["x1"] + [f"net_{name}" for name in PORTS] + [CELL]
    assert f".subckt {CELL} {' '.join(PORTS)}" in text.splitlines()


# BROKEN INPUT

@pytest.mark.parametrize("bad", [
    "",
    "* only a comment\n",
    ".subckt fc_csa VDD VSS IN OUT TP TRIM0 TRIM1 IREF\nXM1 N1 IN VSS VSS sky130_fd_pr__nfet_01v8 W=ten\n.ends\n",
    ".subckt fc_csa VDD VSS IN OUT TP TRIM0 TRIM1 IREF\nXM1\n.ends\n",
    ".subckt fc_csa VDD VSS IN OUT TP TRIM0 TRIM1 IREF\nXM1 N1 IN VSS VSS sky130_fd_pr__nfet_01v8 W=10\n",
    "+ W=10\n.subckt fc_csa VDD\n.ends\n",
    ".subckt fc_csa VDD VSS\nXM1 A B C D sky130_fd_pr__nfet_01v8\nXM1 A B C D sky130_fd_pr__nfet_01v8\n.ends\n",
], ids=["empty", "no_subckt", "garbled_value", "no_nets", "no_ends", "loose_continuation", "duplicate"])
def test_broken_netlist_fails(bad):
    with pytest.raises(ValueError):
        read_netlist(bad)


# COMMITTED VIEW AND SIMULATION

def test_committed_view_is_current(text):
    committed = VIEWS / f"{CELL}.spice"
    assert committed.is_file(), "views/spice/fc_csa.spice is missing: run make views"
    assert committed.read_text().replace("\n+", " ") == text, \
        "views/spice/fc_csa.spice differs from the schematic: run make views"


def op_deck(folder):
    corner = spice.corner("tt_hot")
    return f"""op of {CELL} from its xschem netlist
{spice.header(corner)}.include {folder / f'{CELL}.spice'}
VDD vdd 0 {corner.vdd}
VSS vss 0 0
CD in 0 {corner.param('cd')}
ILEAK vdd in {corner.param('ileak')}
CL out 0 {corner.param('cload')}
IREF vdd iref 5u
VTP tp 0 0
VTRIM0 trim0 0 0
VTRIM1 trim1 0 0
XDUT vdd vss in out tp trim0 trim1 iref {CELL}
.control
op
echo "out = $&v(out)"
echo "supply = $&@vdd[i]"
.endc
.end
"""


@pytest.mark.ngspice
def test_includes_resolve_next_to_the_netlist(text, tmp_path):
    folder = tmp_path / "spice"
    folder.mkdir()
    (folder / f"{CELL}.spice").write_text(text)
    for name in LIBRARY_CELLS.values():
        shutil.copy(VIEWS / f"{name}.spice", folder)
    values = spice.run(op_deck(folder), tmp_path / "run")
    assert 0 < values["out"][0] < spice.corner("tt_hot").vdd
    assert values["supply"][0] < 0  # current leaves the VDD source


@pytest.mark.ngspice
def test_missing_library_view_fails(text, tmp_path):
    folder = tmp_path / "spice"
    folder.mkdir()
    (folder / f"{CELL}.spice").write_text(text)
    with pytest.raises(spice.SpiceError, match="Could not find include file"):
        spice.run(op_deck(folder), tmp_path / "run")
