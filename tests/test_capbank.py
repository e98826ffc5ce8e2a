import math
import os
import re
import shutil
import subprocess
import sys
from fractions import Fraction
from pathlib import Path

import pytest

from frontcells.layout import capbank
from tests.parse import bounds, read_mag, read_tcl
from tests.parse import parse_spice as read_spice
from frontcells.layout.params import (
    COLUMNS_MAX, GROUP_UNITS_MAX, MIM_MAX, MIM_MIN, CapbankParams, ParameterError, capbank_params,
    load_library, mim_track_room)

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
LIBRARY = ROOT / "frontcells/layout/library.toml"
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
KIT_SPICE = PDK / "libs.tech/ngspice"
KIT_LIB = PDK / "libs.tech/combined/sky130.lib.spice"
KIT_CAPS = KIT_SPICE / "r+c/res_typical__cap_typical__lin.spice"
# the files of the tt section that the MiM model needs, which ngspice reads in a second and not in 14
MIM_MODELS = [".param mc_mm_switch=0 mc_pr_switch=0"] + [
    f'.include "{KIT_SPICE / name}"' for name in (
        "r+c/res_typical__cap_typical.spice", "r+c/res_typical__cap_typical__lin.spice",
        "sky130_fd_pr__model__r+c.model.spice", "capacitors/sky130_fd_pr__model__cap_mim.model.spice")]
TOOL_TIMEOUT = 120


CELLS = [cell for cell in load_library(LIBRARY) if isinstance(cell, CapbankParams)]
SWEEP = load_library(CASES / "capbank_sweep.toml")
ALL_CELLS = CELLS + SWEEP
cell_ids = [cell.name for cell in ALL_CELLS]
FRONT_END = "fc_capbank_cf4_b1_b2_inj1"
BINARY = "fc_capbank_b1_b2_b4"


def cell_named(name):
    return next(cell for cell in CELLS if cell.name == name)


# TCL READER

def parse_tcl(text):
    """As read_tcl, with placements flipped when mirrored left to right."""
    drawn, placements, paints, labels = read_tcl(text)
    return drawn, [(p[0], p[1], p[2], p[3], "h" in p[4], p[5]) for p in placements], paints, labels


# SPICE PARSER

def parse_spice(text):
    """Subcircuit and devices by name, each as (nets, model, sizes)."""
    subckt, devices = read_spice(text)
    return subckt, {name: (nets, model, sizes) for name, nets, model, sizes in devices}


def views(params):
    return parse_tcl(capbank.layout(params)), parse_spice(capbank.spice(params))


def test_library_cases_are_there():
    assert {FRONT_END, BINARY} <= {cell.name for cell in CELLS}
    front_end = cell_named(FRONT_END)
    assert front_end.groups == (("CF0", 4), ("B0", 1), ("B1", 2), ("INJ", 1))
    assert (front_end.unit_w, front_end.unit_l) == (4.3, 4.3)
    assert cell_named(BINARY).groups == (("B0", 1), ("B1", 2), ("B2", 4))


# TCL AGAINST SPICE

@pytest.mark.parametrize("params", ALL_CELLS, ids=cell_ids)
def test_units_match_schematic(params):
    (drawn, placements, _, _), (_, devices) = views(params)

    assert list(drawn) == [params.name + "_unit"]
    device, values = drawn[params.name + "_unit"]
    assert device == "cap_mim_m3_1"
    assert (values["nx"], values["ny"]) == ("1", "1")
    assert float(values["w"]) == pytest.approx(params.unit_w, abs=1e-9)
    assert float(values["l"]) == pytest.approx(params.unit_l, abs=1e-9)

    assert all(parent == params.name and child == params.name + "_unit"
               for parent, child, *_ in placements)
    names = [p[5] for p in placements]
    assert len(set(names)) == len(names)
    assert sorted(names) == sorted(devices)

    total = (params.columns + 2 * params.dummy_rings) * (params.rows + 2 * params.dummy_rings)
    assert len(devices) == total
    per_net = {}
    for name, (nets, model, sizes) in devices.items():
        assert model == "sky130_fd_pr__cap_mim_m3_1", name
        assert sorted(sizes) == ["L", "W"], f"{name}: only W and L, never m or mf: {sizes}"
        assert float(sizes["W"]) == pytest.approx(params.unit_w, abs=1e-9), name
        assert float(sizes["L"]) == pytest.approx(params.unit_l, abs=1e-9), name
        top, bottom = nets
        if bottom == params.dummy_net:
            assert top == params.dummy_net, f"{name} is a dummy with both plates on {params.dummy_net}"
        else:
            assert top == "TOP", f"{name}: the top plate comes first"
        per_net[bottom] = per_net.get(bottom, 0) + 1
    assert per_net == {**dict(params.groups), params.dummy_net: total - params.active_units}


@pytest.mark.parametrize("params", ALL_CELLS, ids=cell_ids)
def test_top_plate_vias_only_on_active_units(params):
    (_, placements, paints, _), (_, devices) = views(params)
    unit = capbank.unit_of(params)
    half = Fraction(unit.plate_half_width, 1000), Fraction(unit.plate_half_height, 1000)
    vias = [box for cell, layer, box in paints if layer == "via4"]
    covered = []
    for _, _, x, y, _, name in placements:
        inside = [box for box in vias
                  if x - half[0] < box[0] and box[2] < x + half[0] and y - half[1] < box[1] and box[3] < y + half[1]]
        covered.append(len(inside))
        assert len(inside) == (0 if devices[name][0][0] == params.dummy_net else 1), name
    assert sum(covered) == len(vias) == params.active_units


# PORTS

@pytest.mark.parametrize("params", ALL_CELLS, ids=cell_ids)
def test_ports_match_labels(params):
    (_, _, _, labels), ((name, ports), _) = views(params)
    assert name == params.name
    names = [label[0] for label in labels]
    assert len(set(names)) == len(names), f"labels given twice: {names}"
    assert all(label[1] in ("m1", "m2", "m3", "m4", "m5") for label in labels), "a port off metal"
    assert sorted(label[2] for label in labels) == list(range(1, len(labels) + 1))
    assert [label[0] for label in sorted(labels, key=lambda label: label[2])] == ports
    expected = ["TOP"] + [net for net, _ in params.groups]
    expected += [] if params.dummy_net == "VSS" else [params.dummy_net]
    assert ports == capbank.ports(params) == expected + ["VSS"]


@pytest.mark.parametrize("params", ALL_CELLS, ids=cell_ids)
def test_symbol_pins_follow_ports(params):
    pins = re.findall(r"B 5 (\S+) (\S+) \S+ \S+ \{name=(\w+) dir=\w+ sim_pinnumber=(\d+)\}", capbank.symbol(params))
    assert [name for _, _, name, _ in sorted(pins, key=lambda pin: int(pin[3]))] == capbank.ports(params)
    assert len({(x, y) for x, y, _, _ in pins}) == len(pins)


# GRID AND DUMMY RING

def placed_grid(params):
    """(column, row) -> device name, from the Tcl, after checking that the units sit on one pitch."""
    _, placements, _, _ = parse_tcl(capbank.layout(params))
    xs = sorted({p[2] for p in placements})
    ys = sorted({p[3] for p in placements})
    steps = {b - a for a, b in zip(xs, xs[1:])} | {b - a for a, b in zip(ys, ys[1:])}
    assert len(steps) == 1, f"the units are not on one pitch in x and y: {sorted(steps)}"
    pitch = steps.pop()
    assert pitch == Fraction(capbank.unit_of(params).pitch(), 1000)
    return {(int((p[2] - xs[0]) / pitch), int((p[3] - ys[0]) / pitch)): p[5] for p in placements}, pitch


@pytest.mark.parametrize("params", ALL_CELLS, ids=cell_ids)
def test_units_fill_grid_with_complete_dummy_ring(params):
    sites, _ = placed_grid(params)
    _, devices = parse_spice(capbank.spice(params))
    rings = params.dummy_rings
    columns, rows = params.columns + 2 * rings, params.rows + 2 * rings
    assert set(sites) == {(c, r) for c in range(columns) for r in range(rows)}

    def is_dummy(site):
        return devices[sites[site]][0] == [params.dummy_net, params.dummy_net]

    ring = [(c, r) for c, r in sites if min(c, r, columns - 1 - c, rows - 1 - r) < rings]
    assert len(ring) == columns * rows - params.columns * params.rows
    assert all(is_dummy(site) for site in ring), "a unit of the dummy ring is active"
    core = [site for site in sites if site not in ring]
    assert sum(not is_dummy(site) for site in core) == params.active_units


# CENTROIDS

def centroid_offsets(params):
    """Distance of each group's centroid from the core centre, in pitches, from the Tcl."""
    sites, _ = placed_grid(params)
    _, devices = parse_spice(capbank.spice(params))
    rings = params.dummy_rings
    centre = (Fraction(params.columns - 1, 2) + rings, Fraction(params.rows - 1, 2) + rings)
    offsets = {}
    for net, units in params.groups:
        spots = [site for site, name in sites.items() if devices[name][0] == ["TOP", net]]
        assert len(spots) == units
        dx = Fraction(sum(c for c, _ in spots), units) - centre[0]
        dy = Fraction(sum(r for _, r in spots), units) - centre[1]
        offsets[net] = math.sqrt(dx * dx + dy * dy)
    return offsets


def test_front_end_centroids():
    offsets = centroid_offsets(cell_named(FRONT_END))
    assert offsets["CF0"] == 0 and offsets["B1"] == 0
    assert offsets["B0"] == pytest.approx(math.sqrt(0.5))
    assert offsets["INJ"] == pytest.approx(math.sqrt(0.5))


def test_binary_centroids_on_centre():
    assert set(centroid_offsets(cell_named(BINARY)).values()) == {0}


def site_distances(columns, rows):
    return sorted(math.hypot(c - (columns - 1) / 2, r - (rows - 1) / 2)
                  for c in range(columns) for r in range(rows))


def check_centroids(params, offsets):
    """Even groups on the centre; the lone unit of each odd group no farther out than it must be."""
    nearest = site_distances(params.columns, params.rows)
    odd = sorted((units, index) for index, (_, units) in enumerate(params.groups) if units % 2)
    for net, units in params.groups:
        if units % 2 == 0:
            assert offsets[net] == pytest.approx(0, abs=1e-12), net
        else:
            rank = odd.index((units, [n for n, _ in params.groups].index(net)))
            assert offsets[net] * units <= nearest[rank] + 1e-9, net


@pytest.mark.parametrize("params", ALL_CELLS, ids=cell_ids)
def test_centroids_as_near_centre_as_counts_allow(params):
    check_centroids(params, centroid_offsets(params))


@pytest.mark.parametrize("columns, groups", [
    (columns, groups) for columns in range(1, COLUMNS_MAX + 1) for groups in (
        {"A": 1}, {"A": 2}, {"A": 1, "B": 1}, {"A": 1, "B": 2, "C": 4}, {"A": 3, "B": 5, "C": 7},
        {"A": 16, "B": 15}, {"A": 2, "B": 4, "C": 6}, {"A": 1, "B": 1, "C": 1, "D": 16})
])
def test_assignment_places_every_unit(columns, groups):
    params = capbank_params({"name": "fc_capbank_test", "unit_w": 10, "unit_l": 10, "groups": groups,
                             "columns": columns, "dummy_net": "DUM", "dummy_rings": 1})
    placed = capbank.assignment(params)
    assert len(placed) == params.columns * params.rows
    for net, units in params.groups:
        assert list(placed.values()).count(net) == units
    offsets = {}
    for net, units in params.groups:
        spots = [site for site, name in placed.items() if name == net]
        dx = sum(c for c, _ in spots) / units - (columns - 1) / 2
        dy = sum(r for _, r in spots) / units - (params.rows - 1) / 2
        offsets[net] = math.hypot(dx, dy)
    check_centroids(params, offsets)


@pytest.mark.parametrize("far", ["A", "B"])
def test_centroid_check_catches_a_lone_unit_placed_too_far(far):
    params = capbank_params({"name": "fc_capbank_test", "unit_w": 10, "unit_l": 10, "groups": {"A": 1, "B": 3},
                             "columns": 3, "dummy_net": "DUM", "dummy_rings": 1})
    offsets = {"A": 0.0, "B": 0.0}
    offsets[far] = 1.5  # no site of the 3 by 2 core is that far out
    with pytest.raises(AssertionError):
        check_centroids(params, offsets)


# PARAMETERS

BASE = {"name": "fc_capbank_test", "unit_w": 4.3, "unit_l": 4.3, "groups": {"CF0": 4, "B0": 1},
        "columns": 3, "dummy_net": "DUM", "dummy_rings": 1}


def with_values(**changes):
    params = dict(BASE)
    params.update(changes)
    return params


@pytest.mark.parametrize("changes", [
    {"unit_w": MIM_MIN}, {"unit_w": MIM_MAX}, {"unit_l": MIM_MIN}, {"unit_l": MIM_MAX}, {"unit_w": 2},
    {"groups": {"B0": 1}}, {"groups": {"B0": GROUP_UNITS_MAX}}, {"columns": 1}, {"columns": COLUMNS_MAX},
    {"dummy_rings": 2}, {"dummy_net": "VSS"}, {"kit": "sky130"},
    {"unit_l": 2.0, "groups": {"A": 1, "B": 2, "C": 4}},
], ids=repr)
def test_accepts_values_inside_limits(changes):
    checked = capbank_params(with_values(**changes))
    for key, value in changes.items():
        expected = tuple(value.items()) if key == "groups" else value
        assert getattr(checked, key) == expected


@pytest.mark.parametrize("changes, fragment", [
    ({"unit_w": 1.99}, "unit_w 1.99 um is outside"),
    ({"unit_w": 30.01}, "unit_w 30.01 um is outside"),
    ({"unit_l": 1.99}, "unit_l 1.99 um is outside"),
    ({"unit_l": 30.01}, "unit_l 30.01 um is outside"),
    ({"unit_w": 4.305}, "multiple of 0.01"),
    ({"unit_w": "4.3"}, "must be a number"),
    ({"groups": {"CF0": 0}}, "1 to 16 units, got 0"),
    ({"groups": {"CF0": 17}}, "1 to 16 units, got 17"),
    ({"groups": {"CF0": 2.0}}, "1 to 16 units"),
    ({"groups": {}}, "groups must be a table"),
    ({"groups": ["CF0", 4]}, "groups must be a table"),
    ({"columns": 0}, "columns 0 is outside 1 to 16"),
    ({"columns": 17}, "columns 17 is outside 1 to 16"),
    ({"dummy_rings": 0}, "no dummy ring"),
    ({"dummy_rings": 3}, "dummy_rings 3 is outside"),
    ({"groups": {"TOP": 1}}, "group net 'TOP'"),
    ({"groups": {"VSS": 1}}, "group net 'VSS'"),
    ({"groups": {"DUM": 1}}, "group net 'DUM'"),
    ({"groups": {"cf0": 1}}, "group net 'cf0'"),
    ({"dummy_net": "TOP"}, "dummy_net 'TOP'"),
    ({"kit": "nokit"}, "kit 'nokit' is not supported"),
    ({"name": "capbank"}, "cell name"),
    ({"unit_l": 2.0, "groups": {"A": 1, "B": 2, "C": 4, "D": 8}}, "need 5 tracks"),
], ids=repr)
def test_rejects_values_past_limits(changes, fragment):
    with pytest.raises(ParameterError, match=re.escape(fragment)):
        capbank_params(with_values(**changes))


@pytest.mark.parametrize("key", ["unit_w", "unit_l", "groups", "columns", "dummy_net", "dummy_rings"])
def test_rejects_missing_key(key):
    params = {name: value for name, value in BASE.items() if name != key}
    with pytest.raises(ParameterError, match=f"{key} missing"):
        capbank_params(params)


@pytest.mark.parametrize("key", ["colums", "unit_width", "Groups", "m"])
def test_rejects_garbled_key(key):
    with pytest.raises(ParameterError, match=f"unknown parameter\\(s\\) {key}"):
        capbank_params(with_values(**{key: 1}))


@pytest.mark.parametrize("text, fragment", [
    ('[[capbank]]\nname = "fc_capbank_test"\nunit_w = 4.3um\n', "not valid TOML"),
    ('[[capbank]]\nname = "fc_capbank_test"\ngroups = { B0 = 1, B0 = 2 }\n', "not valid TOML"),
    ('[capbank]\nname = "fc_capbank_test"\n', "must be an array of tables"),
], ids=["unit suffix", "group twice", "single table"])
def test_rejects_garbled_library_text(tmp_path, text, fragment):
    path = tmp_path / "library.toml"
    path.write_text(text)
    with pytest.raises(ParameterError, match=fragment):
        load_library(path)


def test_track_room_agrees_with_unit_geometry():
    for l in range(2000, 30001, 10):
        assert mim_track_room(l / 1000) == capbank.Unit(4300, l).track_room, l


def test_every_row_fits_its_tracks():
    for params in ALL_CELLS:
        tracks = capbank.row_tracks(params, capbank.grid(params))
        assert max(len(nets) for nets in tracks.values()) <= capbank.unit_of(params).track_room


# UNIT GEOMETRY IN MAGIC

def magicrc():
    assert shutil.which("magic"), "magic is not on PATH"
    path = PDK / "libs.tech/magic/sky130A.magicrc"
    assert path.is_file(), f"{path} is missing"
    return path


UNIT_SIZES = [(2.0, 2.0), (4.3, 4.3), (6.0, 2.5), (2.21, 7.33), (30.0, 30.0)]


@pytest.mark.parametrize("w, l", UNIT_SIZES, ids=lambda value: f"{value:g}")
def test_unit_geometry_matches_kit_generator(tmp_path, w, l):
    unit = capbank.Unit(round(w * 1000), round(l * 1000))
    script = (f"cellname create unit\nload unit\n"
              f"set parameters [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {{{unit.magic_parameters()}}}]\n"
              f"sky130::sky130_fd_pr__cap_mim_m3_1_draw $parameters\nsave unit\nquit -noprompt\n")
    (tmp_path / "unit.tcl").write_text(script)
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), "unit.tcl"], cwd=tmp_path,
                   capture_output=True, timeout=TOOL_TIMEOUT, stdin=subprocess.DEVNULL)
    layers = read_mag(tmp_path / "unit.mag")

    assert bounds(layers["mimcap"] + layers["mimcapcontact"]) == unit.cap
    assert bounds(layers["metal3"] + layers["via3"]) == (-unit.plate_half_width, -unit.plate_half_height,
                                                        unit.plate_half_width, unit.plate_half_height)
    strip = [rect for rect in layers["metal4"] if rect[0] >= unit.cap[2]]
    plate = [rect for rect in layers["metal4"] if rect[2] <= unit.cap[2]]
    assert bounds(strip) == unit.strip
    assert bounds(plate) == unit.top_plate
    assert bounds(layers["mimcapcontact"])[0] <= unit.via4[0] and unit.via4[2] <= bounds(layers["mimcapcontact"])[2]


# BUILD

def toml_entry(params):
    groups = ", ".join(f"{net} = {units}" for net, units in params.groups)
    return (f'[[capbank]]\nname = "{params.name}"\nunit_w = {params.unit_w}\nunit_l = {params.unit_l}\n'
            f'groups = {{ {groups} }}\ncolumns = {params.columns}\ndummy_net = "{params.dummy_net}"\n'
            f'dummy_rings = {params.dummy_rings}\n')


def test_build_writes_gds_lef_with_ports(tmp_path):
    magicrc()
    library = tmp_path / "library.toml"
    library.write_text("\n".join(toml_entry(cell) for cell in CELLS))
    assert [cell.name for cell in load_library(library)] == [cell.name for cell in CELLS]
    result = subprocess.run(
        [sys.executable, "-m", "frontcells.layout.build", "--library", str(library), "--build", str(tmp_path),
         "--jobs", "1"], cwd=ROOT, capture_output=True, text=True, timeout=TOOL_TIMEOUT)
    assert result.returncode == 0, result.stderr
    for params in load_library(library):
        assert (tmp_path / "gds" / f"{params.name}.gds").stat().st_size > 0
        lef = (tmp_path / "lef" / f"{params.name}.lef").read_text()
        assert re.findall(r"^\s*PIN (\w+)", lef, re.M) == capbank.ports(params)
        mag = (tmp_path / "mag" / f"{params.name}.mag").read_text()
        assert len(re.findall(rf"^use {params.name}_unit ", mag, re.M)) == len(capbank.grid(params))


# HAND CALCULATION

def kit_parameter(name):
    match = re.search(rf"\b{name}\s*=\s*([0-9.eE+-]+)", KIT_CAPS.read_text())
    assert match, f"{name} is not in {KIT_CAPS}"
    return float(match.group(1))


def ngspice(deck, folder):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    (folder / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=TOOL_TIMEOUT, env={**os.environ, "OMP_NUM_THREADS": "1"})
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


def test_unit_capacitance_by_hand_and_by_ngspice(tmp_path):
    params = cell_named(FRONT_END)
    area, perimeter = kit_parameter("camimc"), kit_parameter("cpmimc")
    assert (area, perimeter) == (2.0e-15, 0.19e-15)
    by_hand = area * params.unit_w * params.unit_l + perimeter * 2 * (params.unit_w + params.unit_l)
    assert by_hand == pytest.approx(40.2e-15, rel=2e-3)

    (tmp_path / "cell.spice").write_text(capbank.spice(params))
    nodes = {"TOP": "top", "B0": "b0"}
    pins = " ".join(nodes.get(net, "0") for net in capbank.ports(params))
    deck = "\n".join([
        "* one-unit group of the front-end array, schematic",
        f'.lib "{KIT_LIB}" tt',
        ".include cell.spice",
        "VTOP top 0 DC 0 AC 1",
        "VB0 b0 0 0",
        f"X1 {pins} {params.name}",
        ".control",
        "ac lin 1 1meg 1meg",
        "let c = mag(i(vb0)) / (2 * pi * 1e6)",
        'echo "c_unit = $&c"',
        ".endc",
        ".end",
    ]) + "\n"
    simulated = float(re.search(r"c_unit = (\S+)", ngspice(deck, tmp_path)).group(1))
    assert simulated == pytest.approx(by_hand, rel=0.02)


# BENCH

FIGURES = {FRONT_END: {"CF0": "cf0_ff", "B0": "fe_b0_ff", "B1": "fe_b1_ff", "INJ": "inj_ff"},
           BINARY: {"B0": "bin_b0_ff", "B1": "bin_b1_ff", "B2": "bin_b2_ff"}}


def bench_deck(cells_text):
    bench = (ROOT / "benches/cap_ratio.sp").read_text().splitlines()
    assert bench[0].startswith("*"), "the bench starts with a title line"
    assert not [line for line in bench if line.lower().startswith((".include", ".lib"))]
    return "\n".join([bench[0]] + MIM_MODELS + [cells_text] + bench[1:]) + "\n"


def skewed_spice(params, widths):
    """The schematic with the units of some groups drawn wider or narrower."""
    lines = []
    for line in capbank.spice(params).splitlines():
        words = line.split()
        if len(words) > 2 and words[2] in widths and words[1] == "TOP":
            line = line.replace(f"W={params.unit_w:g}", f"W={params.unit_w * widths[words[2]]:g}")
        lines.append(line)
    return "\n".join(lines) + "\n"


def bench_errors(output, params):
    """Error of every group in percent, worked out here from the capacitances that the bench prints."""
    values = dict(re.findall(r"^(\w+) = (\S+)$", output, re.M))
    caps = {net: float(values[FIGURES[params.name][net]]) for net, _ in params.groups}
    unit = sum(caps.values()) / params.active_units
    return {net: abs(caps[net] / (units * unit) - 1) * 100 for net, units in params.groups}


# The widened group ends up worst, the other group second. Each pair of cases swaps the two.
@pytest.mark.parametrize("front_skew, front_worst, binary_skew, binary_worst", [
    ({"B0": 1.03, "INJ": 1.01}, "B0", {"B0": 1.03, "B1": 1.01}, "B0"),
    ({"INJ": 1.03, "B0": 1.01}, "INJ", {"B1": 1.03, "B0": 1.01}, "B1"),
    ({"B0": 0.97, "B1": 0.99}, "B0", {"B0": 0.97, "B1": 0.99}, "B0"),
    ({"B1": 1.03, "CF0": 1.01}, "B1", {"B1": 0.97, "B2": 1.01}, "B1"),
], ids=["B0 over INJ", "INJ over B0", "narrow B0", "B1"])
def test_bench_prints_worst_group_of_each_array(tmp_path, front_skew, front_worst, binary_skew, binary_worst):
    front_end, binary = cell_named(FRONT_END), cell_named(BINARY)
    cells = skewed_spice(front_end, front_skew) + skewed_spice(binary, binary_skew)
    output = ngspice(bench_deck(cells), tmp_path)
    printed = [float(value) for value in re.findall(r"^ratio_err_pct = (\S+)$", output, re.M)]
    assert len(printed) == 2

    for params, worst, value in ((front_end, front_worst, printed[0]), (binary, binary_worst, printed[1])):
        errors = bench_errors(output, params)
        assert max(errors, key=errors.get) == worst, errors
        assert sorted(errors.values())[-2] < 0.8 * errors[worst], "the worst group does not stand out"
        assert value == pytest.approx(errors[worst], rel=1e-4)
        assert value > 1


def test_bench_reads_zero_error_on_schematic(tmp_path):
    cells = capbank.spice(cell_named(FRONT_END)) + capbank.spice(cell_named(BINARY))
    output = ngspice(bench_deck(cells), tmp_path)
    printed = [float(value) for value in re.findall(r"^ratio_err_pct = (\S+)$", output, re.M)]
    assert printed == pytest.approx([0, 0], abs=1e-6)
    assert float(re.search(r"^fe_unit_ff = (\S+)$", output, re.M).group(1)) == pytest.approx(39.8, rel=0.01)
