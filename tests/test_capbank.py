import importlib.util
import math
import os
import re
import shutil
import subprocess
import sys
from fractions import Fraction
from pathlib import Path

import klayout.db as db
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
KIT_CAPS = PDK / "libs.tech/combined/continuous/parameters_cap_nom.spice"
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
CSA = "fc_capbank_cf8_b1_b2_inj2"
BENCH_ARRAYS = [FRONT_END, BINARY, CSA]  # in the order of the bench


def cell_named(name):
    return next(cell for cell in CELLS if cell.name == name)


# SPICE PARSER

def parse_spice(text):
    """Subcircuit and devices by name, each as (nets, model, sizes)."""
    subckt, devices = read_spice(text)
    return subckt, {name: (nets, model, sizes) for name, nets, model, sizes in devices}


def views(params):
    return read_tcl(capbank.layout(params)), parse_spice(capbank.spice(params))


def test_library_cases_are_there():
    assert set(BENCH_ARRAYS) <= {cell.name for cell in CELLS}
    front_end = cell_named(FRONT_END)
    assert front_end.groups == (("CF0", 4), ("B0", 1), ("B1", 2), ("INJ", 1))
    assert (front_end.unit_w, front_end.unit_l) == (4.3, 4.3)
    assert cell_named(BINARY).groups == (("B0", 1), ("B1", 2), ("B2", 4))
    csa = cell_named(CSA)
    assert csa.groups == (("CF0", 8), ("B0", 1), ("B1", 2), ("INJ", 2))
    assert (csa.unit_w, csa.unit_l, csa.columns) == (3.02, 3.02, 4)


def test_bench_holds_every_library_array():
    assert sorted(BENCH_ARRAYS) == sorted(cell.name for cell in CELLS)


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
    _, placements, _, _ = read_tcl(capbank.layout(params))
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


# A 4 by 4 core has no centre site, so the lone B0 unit sits half a pitch off in x and y.
def test_csa_centroids():
    offsets = centroid_offsets(cell_named(CSA))
    assert offsets["CF0"] == offsets["B1"] == offsets["INJ"] == 0
    assert offsets["B0"] == pytest.approx(math.sqrt(0.5))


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


# Each bound of the array has a case just inside it here and one just past it below.
@pytest.mark.parametrize("changes", [
    {"unit_w": MIM_MIN}, {"unit_w": MIM_MAX}, {"unit_l": MIM_MIN}, {"unit_l": MIM_MAX}, {"unit_w": 2},
    {"groups": {"B0": 1}}, {"groups": {"B0": GROUP_UNITS_MAX}}, {"columns": 1}, {"columns": COLUMNS_MAX},
    {"dummy_rings": 1}, {"dummy_rings": 2}, {"dummy_net": "VSS"}, {"kit": "sky130"},
    {"groups": {"B0_1": 1}}, {"groups": {"VDDA": 1}},
    {"unit_l": 2.0, "groups": {"A": 1, "B": 2, "C": 4}},
    {"unit_l": 2.4, "groups": {"A": 1, "B": 2, "C": 4, "D": 8}},
], ids=repr)
def test_accepts_values_inside_limits(changes):
    checked = capbank_params(with_values(**changes))
    for key, value in changes.items():
        expected = tuple(value.items()) if key == "groups" else value
        assert getattr(checked, key) == expected


@pytest.mark.parametrize("changes, fragment", [
    ({"unit_w": 1.99}, "unit_w 1.99 um is outside 2.0 to 30.0 um"),
    ({"unit_w": 30.01}, "unit_w 30.01 um is outside 2.0 to 30.0 um"),
    ({"unit_l": 1.99}, "unit_l 1.99 um is outside 2.0 to 30.0 um"),
    ({"unit_l": 30.01}, "unit_l 30.01 um is outside 2.0 to 30.0 um"),
    ({"unit_w": 4.305}, "multiple of 0.01"),
    ({"unit_w": "4.3"}, "must be a number"),
    ({"groups": {"CF0": 0}}, "1 to 16 units, got 0"),
    ({"groups": {"CF0": 17}}, "group CF0 must have 1 to 16 units, got 17"),
    ({"groups": {"CF0": 2.0}}, "1 to 16 units"),
    ({"groups": {}}, "groups must be a table"),
    ({"groups": ["CF0", 4]}, "groups must be a table"),
    ({"columns": 0}, "columns 0 is outside 1 to 16"),
    ({"columns": 17}, "columns 17 is outside 1 to 16"),
    ({"dummy_rings": 0}, "no dummy ring, an array needs at least one ring of dummy units"),
    ({"dummy_rings": 3}, "dummy_rings 3 is outside 1 to 2"),
    ({"dummy_rings": False}, "dummy_rings must be an integer"),
    ({"groups": {"TOP": 1}}, "group net 'TOP'"),
    ({"groups": {"VSS": 1}}, "group net 'VSS'"),
    ({"groups": {"DUM": 1}}, "group net 'DUM'"),
    ({"groups": {"cf0": 1}}, "group net 'cf0'"),
    ({"groups": {"B0-1": 1}}, "group net 'B0-1' must match [A-Z][A-Z0-9_]*"),
    ({"groups": {"VDD": 1}}, "group net 'VDD' must match [A-Z][A-Z0-9_]* and be none of TOP, VSS, VDD"),
    ({"dummy_net": "TOP"}, "dummy_net 'TOP'"),
    ({"kit": "nokit"}, "kit 'nokit' is not supported"),
    ({"name": "capbank"}, "cell name"),
    ({"unit_l": 2.39, "groups": {"A": 1, "B": 2, "C": 4, "D": 8}},
     "4 groups need a track each under a row of units, and unit_l 2.39 um leaves room for 3"),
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


# MAGIC

def magicrc():
    assert shutil.which("magic"), "magic is not on PATH"
    path = PDK / "libs.tech/magic/sky130A.magicrc"
    assert path.is_file(), f"{path} is missing"
    return path


def run_magic(script, folder):
    """Runs a Tcl script in Magic in folder, which must reach its end, and returns what it printed."""
    (folder / "run.tcl").write_text(script + 'puts "SCRIPT DONE"\nquit -noprompt\n')
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), "run.tcl"], cwd=folder,
                            capture_output=True, text=True, timeout=TOOL_TIMEOUT, stdin=subprocess.DEVNULL)
    assert "SCRIPT DONE" in result.stdout.splitlines(), result.stdout[-3000:] + result.stderr[-3000:]
    return result.stdout


def flat_gds(gds, cell, path):
    """The cell flattened into one, as DRC and extraction read it, so a via of the top cell meets the
    contacts of the units."""
    layout = db.Layout()
    layout.read(str(gds))
    layout.cell(cell).flatten(-1, True)
    layout.write(str(path))
    return path.name


def magic_drc(layouts, folder):
    """Magic's full rules on each flattened cell of {cell: GDS}, as {cell: {rule: count}}."""
    script = "drc style drc(full)\n"
    for cell, gds in layouts.items():
        script += (f"gds read {flat_gds(gds, cell, folder / f'{cell}.flat.gds')}\nload {cell}\nselect top cell\n"
                   f"box grow c 10um\ndrc check\ndrc catchup\nputs \"CHECKED {cell}\"\n"
                   f"foreach {{why boxes}} [drc listall why] {{ puts \"VIOLATION {cell} [llength $boxes] $why\" }}\n")
    output = run_magic(script, folder)
    assert re.findall(r"^CHECKED (\w+)$", output, re.M) == list(layouts)
    found = {cell: {} for cell in layouts}
    for cell, count, why in re.findall(r"^VIOLATION (\w+) (\d+) (.*)$", output, re.M):
        found[cell][why] = int(count)
    return found


def magic_extract(gds, cell, folder):
    """The netlist that Magic extracts from the flattened cell, with every coupling capacitance."""
    run_magic(f"gds read {flat_gds(gds, cell, folder / 'flat.gds')}\nload {cell}\nselect top cell\nextract do local\n"
              f"extract no resistance\nextract all\next2spice lvs\next2spice cthresh 0\n"
              f"ext2spice subcircuit top on\next2spice -o {cell}.spice\n", folder)
    return (folder / f"{cell}.spice").read_text()


def toml_entry(params):
    groups = ", ".join(f"{net} = {units}" for net, units in params.groups)
    return (f'[[capbank]]\nname = "{params.name}"\nunit_w = {params.unit_w}\nunit_l = {params.unit_l}\n'
            f'groups = {{ {groups} }}\ncolumns = {params.columns}\ndummy_net = "{params.dummy_net}"\n'
            f'dummy_rings = {params.dummy_rings}\n')


def build(cells, folder):
    magicrc()
    library = folder / "library.toml"
    library.write_text("\n".join(toml_entry(cell) for cell in cells))
    assert [cell.name for cell in load_library(library)] == [cell.name for cell in cells]
    result = subprocess.run(
        [sys.executable, "-m", "frontcells.layout.build", "--library", str(library), "--build", str(folder),
         "--jobs", "1"], cwd=ROOT, capture_output=True, text=True, timeout=TOOL_TIMEOUT)
    assert result.returncode == 0, result.stderr
    return folder


# UNIT GEOMETRY IN MAGIC

UNIT_SIZES = [(2.0, 2.0), (4.3, 4.3), (6.0, 2.5), (2.21, 7.33), (30.0, 30.0), (2.22, 2.31), (2.32, 2.26)]


@pytest.mark.parametrize("w, l", UNIT_SIZES, ids=lambda value: f"{value:g}")
def test_unit_geometry_matches_kit_generator(tmp_path, w, l):
    unit = capbank.Unit(round(w * 1000), round(l * 1000))
    run_magic(f"cellname create unit\nload unit\n"
              f"set parameters [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {{{unit.magic_parameters()}}}]\n"
              f"sky130::sky130_fd_pr__cap_mim_m3_1_draw $parameters\nsave unit\ngds write unit.gds\n", tmp_path)
    layers = read_mag(tmp_path / "unit.mag")

    assert bounds(layers["mimcap"] + layers["mimcapcontact"]) == unit.cap
    assert bounds(layers["metal3"] + layers["via3"]) == (-unit.plate_half_width, -unit.plate_half_height,
                                                        unit.plate_half_width, unit.plate_half_height)
    strip = [rect for rect in layers["metal4"] if rect[0] >= unit.cap[2]]
    plate = [rect for rect in layers["metal4"] if rect[2] <= unit.cap[2]]
    assert bounds(strip) == unit.strip
    assert bounds(plate) == unit.top_plate

    # The contact that DRC reads back is the via3 cut array inside the capacitor, grown by the cut border.
    layout = db.Layout()
    layout.read(str(tmp_path / "unit.gds"))
    top = layout.cell("unit")
    cuts = db.Region(top.begin_shapes_rec(layout.layer(70, 44))) & db.Region(top.begin_shapes_rec(layout.layer(89, 44)))
    box = cuts.bbox()
    border = capbank.VIA3_BORDER
    assert (box.left - border, box.bottom - border, box.right + border, box.top + border) == unit.contact


def leftover(contact, via):
    """Contact left on either side of a via4 along one axis."""
    return via[0] - contact[0], contact[1] - via[1]


def test_via4_leaves_a_legal_contact_at_every_size():
    for size in range(2000, 30001, 10):
        unit = capbank.Unit(size, size)
        for axis in (0, 1):
            contact = unit.contact[axis], unit.contact[axis + 2]
            via = unit.via4[axis], unit.via4[axis + 2]
            assert via[1] - via[0] == capbank.VIA4
            assert unit.top_plate[axis] <= via[0] and via[1] <= unit.top_plate[axis + 2], size
            sides = leftover(contact, via)
            assert all(side <= 0 or side >= capbank.MIMCC_MIN for side in sides), (size, axis, sides)
            assert max(sides) >= capbank.MIMCC_MIN, (size, axis, sides)


def test_contact_band_comes_from_the_cut_array():
    """Units of 2.22 to 2.31 um have a drawn contact with room for a centred via4 and a cut array without."""
    for size in range(2210, 2330, 10):
        unit = capbank.Unit(size, size)
        drawn = unit.cap[0] + capbank.MIMCC_INSIDE_CAP, unit.cap[2] - capbank.MIMCC_INSIDE_CAP
        centred = drawn[1] - drawn[0] - capbank.VIA4 >= 2 * capbank.MIMCC_MIN
        narrow = unit.contact[2] - unit.contact[0] - capbank.VIA4 < 2 * capbank.MIMCC_MIN
        assert (centred and narrow) == (2220 <= size <= 2310), size


BAND_SIZES = [2.21, 2.22, 2.26, 2.31, 2.32]


def band_cell(side, size):
    other = 4.3
    return capbank_params({"name": f"fc_capband_{side}{round(size * 100)}", "unit_w": size if side == "w" else other,
                           "unit_l": size if side == "l" else other, "groups": {"A": 1, "B": 2}, "columns": 2,
                           "dummy_net": "DUM", "dummy_rings": 1})


@pytest.fixture(scope="module")
def band_drc(tmp_path_factory):
    cells = [band_cell(side, size) for side in "wl" for size in BAND_SIZES]
    folder = build(cells, tmp_path_factory.mktemp("band"))
    return magic_drc({cell.name: folder / "gds" / f"{cell.name}.gds" for cell in cells}, folder)


@pytest.mark.parametrize("side", ["w", "l"])
@pytest.mark.parametrize("size", BAND_SIZES)
def test_contact_band_edges_pass_magic_drc(band_drc, side, size):
    assert band_drc[band_cell(side, size).name] == {}


# BUILD

def test_build_writes_gds_lef_with_ports(tmp_path):
    build(CELLS, tmp_path)
    for params in CELLS:
        assert (tmp_path / "gds" / f"{params.name}.gds").stat().st_size > 0
        lef = (tmp_path / "lef" / f"{params.name}.lef").read_text()
        assert re.findall(r"^\s*PIN (\w+)", lef, re.M) == capbank.ports(params)
        mag = (tmp_path / "mag" / f"{params.name}.mag").read_text()
        assert len(re.findall(rf"^use {params.name}_unit ", mag, re.M)) == len(capbank.grid(params))


# HAND CALCULATION

def kit_parameter(name):
    """Nominal value of a capacitor parameter of the combined library, which signoff loads."""
    match = re.search(rf"^\.param {name} = \{{([0-9.eE+-]+)\+corner_factor\*", KIT_CAPS.read_text(), re.M)
    assert match, f"{name} is not in {KIT_CAPS}"
    return float(match.group(1))


def ngspice(deck, folder, check=True):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    (folder / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=TOOL_TIMEOUT, env={**os.environ, "OMP_NUM_THREADS": "1"})
    if check:
        assert result.returncode == 0, result.stdout + result.stderr
    return result


# The combined library models a unit as its area, each side grown by sw_cap_mim_dw, times sw_cap_mim_ca.
@pytest.mark.ngspice
@pytest.mark.parametrize("name, expected", [(FRONT_END, 39.61e-15), (CSA, 20.10e-15)])
def test_unit_capacitance_by_hand_and_by_ngspice(tmp_path, name, expected):
    params = cell_named(name)
    area, growth = kit_parameter("sw_cap_mim_ca"), kit_parameter("sw_cap_mim_dw") * 1e6
    assert (area, growth) == (2e-15, 0.15)
    by_hand = area * (params.unit_w + growth) * (params.unit_l + growth)
    assert by_hand / expected == pytest.approx(1, abs=1e-3)

    (tmp_path / "cell.spice").write_text(capbank.spice(params))
    nodes = {"TOP": "top", "B0": "b0"}
    pins = " ".join(nodes.get(net, "0") for net in capbank.ports(params))
    deck = "\n".join([
        "* one-unit group of an array, schematic",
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
    simulated = float(re.search(r"c_unit = (\S+)", ngspice(deck, tmp_path).stdout).group(1))
    assert simulated / by_hand == pytest.approx(1, abs=1e-3)


# BENCH

POST = ROOT / "benches/cap_ratio.py"
POST_SPEC = importlib.util.spec_from_file_location("cap_ratio", POST)
cap_ratio = importlib.util.module_from_spec(POST_SPEC)
POST_SPEC.loader.exec_module(cap_ratio)


def bench_deck(cells_text):
    bench = (ROOT / "benches/cap_ratio.sp").read_text().splitlines()
    assert bench[0].startswith("*"), "the bench starts with a title line"
    assert not [line for line in bench if line.lower().startswith((".include", ".lib"))]
    return "\n".join([bench[0]] + MIM_MODELS + [cells_text] + bench[1:]) + "\n"


def post(table):
    return subprocess.run([sys.executable, str(POST), str(table)], cwd=ROOT, capture_output=True, text=True,
                          timeout=TOOL_TIMEOUT)


def bench(cells_text, folder):
    """Figures that the post script prints, by name in array order, and the table that the deck wrote."""
    folder.mkdir(exist_ok=True)
    ngspice(bench_deck(cells_text), folder)
    result = post(folder / "cap_table.txt")
    assert result.returncode == 0, result.stderr
    figures = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M):
        figures.setdefault(name, []).append(float(value))
    count = len(BENCH_ARRAYS)
    assert {name: len(values) for name, values in figures.items()} == {"ratio_err_pct": count, "coupling_pct": count,
                                                                      "unit_ff": count}
    return figures, cap_ratio.read_table((folder / "cap_table.txt").read_text())


def top_capacitances(table, cell):
    return next({read: farads for (driven, read), farads in values.items() if driven == "TOP"}
                for name, _, values in table.values() if name == cell)


def skewed_spice(params, widths):
    """The schematic with the units of some groups drawn wider or narrower."""
    lines = []
    for line in capbank.spice(params).splitlines():
        words = line.split()
        if len(words) > 2 and words[2] in widths and words[1] == "TOP":
            line = line.replace(f"W={params.unit_w:g}", f"W={params.unit_w * widths[words[2]]:g}")
        lines.append(line)
    return "\n".join(lines) + "\n"


def schematics():
    return "".join(capbank.spice(cell_named(name)) for name in BENCH_ARRAYS)


@pytest.mark.ngspice
def test_bench_reads_zero_error_on_schematic(tmp_path):
    figures, _ = bench(schematics(), tmp_path)
    assert figures["ratio_err_pct"] == pytest.approx([0, 0, 0], abs=2e-4)
    assert figures["coupling_pct"] == [0, 0, 0]
    assert figures["unit_ff"] == pytest.approx([39.8, 39.8, 20.2], rel=0.01)


# B0 is the smallest group of every array, the first of two in the front-end arrays. The widened
# group ends up worst and the other second, in the first, the last and a middle group. The CSA
# array takes the skews of the other front-end array.
@pytest.mark.ngspice
@pytest.mark.parametrize("front_skew, front_worst, binary_skew, binary_worst", [
    ({"CF0": 1.03, "INJ": 1.01}, "CF0", {"B1": 1.03, "B2": 1.01}, "B1"),
    ({"INJ": 1.03, "CF0": 1.01}, "INJ", {"B2": 1.03, "B1": 1.01}, "B2"),
    ({"B1": 0.97, "CF0": 1.01}, "B1", {"B1": 0.97, "B2": 1.01}, "B1"),
], ids=["first group", "last group", "narrow middle group"])
def test_bench_prints_worst_group_of_each_array(tmp_path, front_skew, front_worst, binary_skew, binary_worst):
    front_end, binary, csa = cell_named(FRONT_END), cell_named(BINARY), cell_named(CSA)
    figures, table = bench(skewed_spice(front_end, front_skew) + skewed_spice(binary, binary_skew)
                           + skewed_spice(csa, front_skew), tmp_path)

    for index, (params, worst) in enumerate(((front_end, front_worst), (binary, binary_worst), (csa, front_worst))):
        caps = top_capacitances(table, params.name)
        unit = caps["B0"]
        errors = {net: abs(caps[net] / (units * unit) - 1) * 100 for net, units in params.groups}
        assert max(errors, key=errors.get) == worst, errors
        assert sorted(errors.values())[-2] < 0.8 * errors[worst], "the worst group does not stand out"
        assert figures["ratio_err_pct"][index] == pytest.approx(errors[worst], abs=1e-4)
        assert figures["ratio_err_pct"][index] > 1


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    """Both library arrays built from source and extracted by Magic, with every coupling capacitance."""
    folder = build(CELLS, tmp_path_factory.mktemp("extracted"))
    netlists = {}
    for params in CELLS:
        work = folder / params.name
        work.mkdir()
        netlists[params.name] = magic_extract(folder / "gds" / f"{params.name}.gds", params.name, work)
    return netlists


def with_capacitor(netlist, name, first, second, farads):
    assert netlist.count(".ends") == 1
    return netlist.replace(".ends", f"{name} {first} {second} {farads!r}\n.ends")


def extracted_arrays(extracted, **changed):
    return "".join(changed.get(name, extracted[name]) for name in BENCH_ARRAYS)


# The extraction adds about 2 fF of wiring between TOP and the bottom plate of a 4.3 um unit and
# about 1.2 fF to a 3.02 um unit.
@pytest.mark.ngspice
def test_bench_on_extracted_arrays(tmp_path, extracted):
    figures, table = bench(extracted_arrays(extracted), tmp_path)
    assert max(figures["ratio_err_pct"]) < 0.1
    assert max(figures["coupling_pct"]) < 1
    units = {FRONT_END: 41.8e-15, BINARY: 41.8e-15, CSA: 21.3e-15}
    for params in CELLS:
        caps = top_capacitances(table, params.name)
        assert caps["B0"] / units[params.name] == pytest.approx(1, abs=0.02)


# 3 fF from TOP to CF0 is 1.79% of four B0 units, which the bench judges CF0 against.
@pytest.mark.ngspice
def test_ratio_catches_3ff_on_the_largest_group(tmp_path, extracted):
    front_end = with_capacitor(extracted[FRONT_END], "Cextra", "TOP", "CF0", 3e-15)
    clean, _ = bench(extracted_arrays(extracted), tmp_path / "clean")
    figures, table = bench(extracted_arrays(extracted, **{FRONT_END: front_end}), tmp_path / "skewed")

    caps = top_capacitances(table, FRONT_END)
    expected = (caps["CF0"] / (4 * caps["B0"]) - 1) * 100
    assert expected == pytest.approx(1.79, abs=0.03)
    assert figures["ratio_err_pct"][0] == pytest.approx(expected, abs=1e-3)
    assert figures["ratio_err_pct"][0] > 1
    assert figures["ratio_err_pct"][1:] == clean["ratio_err_pct"][1:]


def tech_value(rule):
    """A capacitance of the kit's Magic extraction rules, in F per um2 or per um."""
    tech = PDK / "libs.tech/magic/sky130A.tech"
    match = re.search(r"^\s*" + r"\s+".join(map(re.escape, rule.split())) + r"\s+(\S+)\s*$", tech.read_text(), re.M)
    assert match, f"'{rule}' is not in {tech}"
    return float(match.group(1)) * 1e-18


# A metal2 plate under the bottom plate of one kit unit. Its capacitance to the bottom plate is the
# overlap area and the fringe of its edges, from the kit's coefficients; that value placed between two
# groups of the binary array must come back as the bench's coupling figure.
@pytest.mark.ngspice
def test_coupling_by_hand(tmp_path, extracted):
    unit = capbank.Unit(10000, 10000)
    side = 8000
    x0, y0 = (unit.cap[0] + unit.cap[2] - side) // 2, -side // 2
    script = capbank.MagicScript()
    script.draw_device("probe_unit", capbank.MODEL, unit.magic_parameters())
    script.new_cell("probe")
    script.place("probe_unit", 0, 0, "", "XC1")
    script.port("A", "m2", x0, y0, x0 + side, y0 + side, 1)
    script.port("B", "m3", unit.via2_x - 100, -100, unit.via2_x + 100, 100, 2)
    script.emit("save probe\ngds write probe.gds")
    run_magic(script.text(), tmp_path)
    netlist = magic_extract(tmp_path / "probe.gds", "probe", tmp_path)
    found = re.findall(r"^C\d+ (\w+) (\w+) (\S+)$", netlist, re.M)
    coupling = [value for first, second, value in found if {first, second} == {"A", "B"}]
    assert len(coupling) == 1, netlist
    extracted_farads = float(coupling[0].replace("f", "e-15"))

    area = tech_value("defaultoverlap allm3 metal3 allm2 metal2") * (side / 1000) ** 2
    fringe = tech_value("defaultsideoverlap allm2 metal2 allm3 metal3") * 4 * side / 1000
    by_hand = area + fringe
    assert by_hand == pytest.approx(6.94e-15, rel=0.01)
    assert extracted_farads == pytest.approx(by_hand, rel=0.1)

    binary = with_capacitor(extracted[BINARY], "Cprobe", "B1", "B2", by_hand)
    figures, _ = bench(extracted_arrays(extracted, **{BINARY: binary}), tmp_path / "bench")
    assert figures["coupling_pct"][1] == pytest.approx(100 * by_hand / (figures["unit_ff"][1] * 1e-15), abs=1e-3)
    assert figures["coupling_pct"][1] == pytest.approx(16.6, abs=0.5)


@pytest.mark.ngspice
@pytest.mark.parametrize("change", ["missing", "truncated", "garbled", "empty"])
def test_bench_fails_on_a_broken_netlist(tmp_path, change):
    front_end, binary, csa = (capbank.spice(cell_named(name)) for name in BENCH_ARRAYS)
    cells = {"missing": front_end + csa, "truncated": front_end + csa + binary[:len(binary) // 2],
             "garbled": front_end + "X9 this is not spice\n" + binary + csa, "empty": ""}[change]
    result = ngspice(bench_deck(cells), tmp_path, check=False)
    assert result.returncode != 0
    table = tmp_path / "cap_table.txt"
    checked = post(table)
    assert checked.returncode != 0
    assert " = " not in checked.stdout


# POST SCRIPT

def table_text(groups, top, couplings=None, index=1, cell="fc_capbank_test"):
    """A table of one array as the deck writes it: TOP to each group, and group to group in both
    directions, zero where couplings gives none."""
    couplings = couplings or {}
    lines = [f"array {index} {cell} " + " ".join(f"{net} {units}" for net, units in groups)]
    ports = ["TOP"] + [net for net, _ in groups]
    for driven in ports:
        for read in ports:
            if driven == read:
                value = 0.0
            elif "TOP" in (driven, read):
                value = top[read if driven == "TOP" else driven]
            else:
                value = couplings.get((driven, read), 0.0)
            lines.append(f"v{index}_{driven.lower()} v{index}_{read.lower()} {value!r}")
    return "\n".join(lines) + "\n"


def post_figures(tmp_path, text):
    table = tmp_path / "cap_table.txt"
    table.write_text(text)
    result = post(table)
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}


UNIT = 40e-15
GROUPS = [("A", 2), ("B", 1), ("C", 4)]  # B is the smallest, in the middle


@pytest.mark.parametrize("skews, expected", [
    ({"A": 1.02, "C": 1.01}, 2.0), ({"A": 1.01, "C": 1.02}, 2.0), ({"A": 0.98, "C": 1.01}, 2.0),
], ids=["first group worst", "last group worst", "first group low"])
def test_post_judges_each_group_against_the_smallest(tmp_path, skews, expected):
    top = {net: units * UNIT * skews.get(net, 1) for net, units in GROUPS}
    figures = post_figures(tmp_path, table_text(GROUPS, top))
    assert figures["ratio_err_pct"] == pytest.approx(expected, abs=1e-4)
    assert figures["unit_ff"] == pytest.approx(40.0)


@pytest.mark.parametrize("groups, expected", [
    ([("A", 1), ("B", 1), ("C", 2)], 2.5), ([("B", 1), ("A", 1), ("C", 2)], 100 / 41),
], ids=["A first", "B first"])
def test_post_takes_the_first_of_tied_smallest_groups(tmp_path, groups, expected):
    top = {"A": 40e-15, "B": 41e-15, "C": 2 * 40e-15}
    figures = post_figures(tmp_path, table_text(groups, top))
    assert figures["unit_ff"] == pytest.approx(top[groups[0][0]] * 1e15)
    assert figures["ratio_err_pct"] == pytest.approx(expected, abs=1e-3)


@pytest.mark.parametrize("couplings, expected", [
    ({("A", "C"): 0.2e-15, ("C", "A"): 0.1e-15}, 0.5),
    ({("A", "C"): 0.1e-15, ("C", "A"): 0.2e-15}, 0.5),
    ({("A", "B"): 0.12e-15, ("B", "A"): 0.12e-15, ("B", "C"): 0.2e-15, ("C", "B"): 0.2e-15}, 0.5),
    ({("C", "B"): 0.2e-15, ("A", "C"): 0.12e-15}, 0.5),
], ids=["first to last", "last to first", "middle pair", "one direction only"])
def test_post_takes_the_largest_coupling_in_either_direction(tmp_path, couplings, expected):
    top = {net: units * UNIT for net, units in GROUPS}
    figures = post_figures(tmp_path, table_text(GROUPS, top, couplings))
    assert figures["coupling_pct"] == pytest.approx(expected, abs=1e-4)
    assert figures["ratio_err_pct"] == pytest.approx(0, abs=1e-4)


@pytest.mark.parametrize("share", [0.0099, 0.0101], ids=["just inside", "just past"])
def test_post_prints_figures_either_side_of_one_percent(tmp_path, share):
    top = {net: units * UNIT for net, units in GROUPS}
    top["C"] *= 1 + share
    figures = post_figures(tmp_path, table_text(GROUPS, top, {("A", "B"): share * UNIT}))
    assert figures["ratio_err_pct"] == pytest.approx(100 * share, abs=1e-4)
    assert figures["coupling_pct"] == pytest.approx(100 * share, abs=1e-4)


def test_post_prints_each_array_in_order(tmp_path):
    first = table_text(GROUPS, {"A": 2 * UNIT, "B": UNIT, "C": 4.04 * UNIT}, index=1, cell="fc_one")
    second = table_text(GROUPS, {"A": 2 * UNIT, "B": UNIT, "C": 4 * UNIT}, {("A", "B"): 0.3e-15}, index=2,
                        cell="fc_two")
    table = tmp_path / "cap_table.txt"
    table.write_text(first + second)
    result = post(table)
    assert result.returncode == 0, result.stderr
    assert re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M) == [
        ("ratio_err_pct", "1.0000"), ("coupling_pct", "0.0000"), ("unit_ff", "40.000"),
        ("ratio_err_pct", "0.0000"), ("coupling_pct", "0.7500"), ("unit_ff", "40.000")]


GOOD = table_text(GROUPS, {net: units * UNIT for net, units in GROUPS})


@pytest.mark.parametrize("text, fragment", [
    ("", "holds no array"),
    ("\n\n", "holds no array"),
    ("not a table at all\n", "can't be read"),
    (GOOD.replace("v1_top v1_b 4e-14", "v1_top v1_b nan"), "not a finite magnitude"),
    (GOOD.replace("v1_top v1_b 4e-14", "v1_top v1_b -4e-14"), "not a finite magnitude"),
    (GOOD.replace("v1_top v1_b 4e-14", "v1_top v1_b 4e-14f"), "is not a number"),
    (GOOD.replace("v1_top v1_b 4e-14", "v1_top v1_b 0.0"), "no capacitance from TOP to B"),
    (GOOD.replace("v1_top v1_b 4e-14", "v1_top v1_b"), "can't be read"),
    (GOOD.replace("v1_top v1_b 4e-14\n", ""), "no capacitance from TOP to B"),
    (GOOD.replace("v1_c v1_a 0.0\n", ""), "no capacitance from C to A"),
    (GOOD.split("v1_b v1_top")[0], "no capacitance from B to TOP"),
    (GOOD + "v1_top v1_b 4e-14\n", "given twice"),
    (GOOD.replace("v1_top v1_b", "v2_top v2_b"), "not ports of one array"),
    (GOOD.replace("v1_top v1_b", "top b"), "not a source of the bench"),
    (GOOD.replace("array 1 fc_capbank_test A 2 B 1 C 4", "array 1 fc_capbank_test A 2 B"), "array line"),
    (GOOD.replace("A 2 B 1 C 4", "A 2 B 0 C 4"), "whole number of units"),
    (GOOD.replace("A 2 B 1 C 4", "A 2 A 1 C 4"), "named twice"),
    (GOOD + GOOD, "given twice"),
], ids=["empty", "blank lines", "text", "nan", "negative", "unit suffix", "zero", "no value", "TOP entry missing",
        "coupling missing", "cut short", "entry twice", "other array", "bad source", "short array line",
        "zero units", "group twice", "table twice"])
def test_post_fails_on_a_garbled_table(tmp_path, text, fragment):
    table = tmp_path / "cap_table.txt"
    table.write_text(text)
    result = post(table)
    assert result.returncode == 1
    assert fragment in result.stderr
    assert " = " not in result.stdout


def test_post_fails_on_a_missing_table(tmp_path):
    result = post(tmp_path / "cap_table.txt")
    assert result.returncode == 1
    assert "can't be read" in result.stderr and " = " not in result.stdout


def test_post_needs_a_table(tmp_path):
    env = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(POST)], cwd=tmp_path, capture_output=True, text=True, env=env,
                            timeout=TOOL_TIMEOUT)
    assert result.returncode == 2 and " = " not in result.stdout


def test_post_reads_the_table_of_its_run(tmp_path):
    (tmp_path / "cap_table.txt").write_text(GOOD)
    result = subprocess.run([sys.executable, str(POST)], cwd=ROOT, capture_output=True, text=True,
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)}, timeout=TOOL_TIMEOUT)
    assert result.returncode == 0, result.stderr
    assert "coupling_pct = 0.0000" in result.stdout.splitlines()
