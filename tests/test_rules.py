import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from frontcells import rules
from frontcells.layout.params import load_library

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "frontcells/layout/library.toml"
CELLS = {cell.name: cell for cell in load_library(LIBRARY)}
BUILD_TIMEOUT = 300

NFET_PAIR = "fc_pair_id_nfet_w2_l1_f4"
PFET_PAIR = "fc_pair_cc_pfet_w2_l1_f4"
MIRROR = "fc_mirror_cc_nfet_w2_l2_1to4"
ARRAY = "fc_capbank_cf4_b1_b2_inj1"
TAP = (65, 44)
GRID = 5  # nm, Magic's grid
TAP_SPACING = 270  # nm, the smallest legal gap between two taps


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """Every library cell, built from source into a folder of this test run."""
    assert shutil.which("magic"), "magic is not on PATH"
    build = tmp_path_factory.mktemp("build")
    result = subprocess.run([sys.executable, "-m", "frontcells.layout.build", "--build", str(build)],
                            cwd=ROOT, capture_output=True, text=True, timeout=BUILD_TIMEOUT)
    assert result.returncode == 0, result.stdout + result.stderr
    return build / "gds"


def edited(source, target, change):
    """Copy of a built layout with `change(layout, top)` applied."""
    layout = db.Layout()
    layout.read(str(source))
    change(layout, layout.top_cell())
    layout.write(str(target))
    return target


def messages(name, path):
    return [finding.message for finding in rules.check_cell(CELLS[name], path)]


# CLEAN CELLS

@pytest.mark.parametrize("name", list(CELLS))
def test_built_cell_passes(built, name):
    assert messages(name, built / f"{name}.gds") == []


# GUARD RINGS

def cut(layer, box):
    def change(layout, top):
        index = layout.find_layer(*layer)
        shapes = top.shapes(index)
        region = db.Region(shapes) - db.Region(box)
        shapes.clear()
        shapes.insert(region)
    return change


def ring_side(layout, top, kind):
    """Box of the left side of the cell's P-tap or N-tap ring, in dbu."""
    cell = rules.Cell(layout, top)
    ring = rules.ring_enclosing(cell.ptap if kind == "P-tap" else cell.ntap,
                                cell.devices if kind == "P-tap" else cell.gates)
    assert ring is not None, f"the clean cell has no {kind} ring"
    outer = ring.bbox()
    inner = db.Polygon(list(ring.each_point_hole(0))).bbox()
    return outer.left, inner.left, outer.center().y


@pytest.mark.parametrize("gap", [GRID, TAP_SPACING], ids=["one grid step", "tap spacing"])
@pytest.mark.parametrize("name, kind", [(NFET_PAIR, "P-tap"), (PFET_PAIR, "N-tap"), (PFET_PAIR, "P-tap"),
                                        (ARRAY, "P-tap"), (MIRROR, "P-tap")])
def test_ring_with_one_gap_fails(built, tmp_path, name, kind, gap):
    source = built / f"{name}.gds"
    layout = db.Layout()
    layout.read(str(source))
    x0, x1, y = ring_side(layout, layout.top_cell(), kind)
    box = db.Box(x0 - 10, y - gap // 2, x1 + 10, y - gap // 2 + gap)
    found = messages(name, edited(source, tmp_path / "cut.gds", cut(TAP, box)))
    assert any(f"no closed {kind} ring" in message for message in found), found


def test_ring_of_full_width_but_no_gap_passes(built, tmp_path):
    """A notch that leaves the tap closed is no gap."""
    source = built / f"{NFET_PAIR}.gds"
    layout = db.Layout()
    layout.read(str(source))
    x0, x1, y = ring_side(layout, layout.top_cell(), "P-tap")
    notch = db.Box(x0 - 10, y, x1 - GRID, y + TAP_SPACING)
    assert messages(NFET_PAIR, edited(source, tmp_path / "notch.gds", cut(TAP, notch))) == []


def test_deleted_ring_fails(built, tmp_path):
    def change(layout, top):
        top.shapes(layout.find_layer(*TAP)).clear()
    found = messages(NFET_PAIR, edited(built / f"{NFET_PAIR}.gds", tmp_path / "bare.gds", change))
    assert any("no closed P-tap ring" in message for message in found), found


def per_device_rings(folder):
    """Two fingers, each in the tap ring that Magic's generator draws with guard 1, and no cell ring."""
    rc = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"
    assert rc.is_file(), f"{rc} is missing"
    script = "\n".join([
        "cellname create fc_rules_device", "load fc_rules_device",
        "set parameters [dict merge [sky130::sky130_fd_pr__nfet_01v8_defaults] {w 2 l 1 nf 1 guard 1}]",
        "sky130::sky130_fd_pr__nfet_01v8_draw $parameters", "save fc_rules_device",
        "cellname create fc_rules_top", "load fc_rules_top",
        "box values 0um 0um 0um 0um", "getcell fc_rules_device child 0 0",
        "box values 10um 0um 10um 0um", "getcell fc_rules_device child 0 0",
        "save fc_rules_top", "gds write fc_rules_top.gds", "quit -noprompt", ""])
    (folder / "devices.tcl").write_text(script)
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), "devices.tcl"], cwd=folder,
                   capture_output=True, timeout=BUILD_TIMEOUT, stdin=subprocess.DEVNULL)
    path = folder / "fc_rules_top.gds"
    assert path.is_file(), "Magic wrote no layout"
    return path


def test_per_device_tap_rings_are_no_cell_ring(tmp_path):
    path = per_device_rings(tmp_path)
    layout = db.Layout()
    layout.read(str(path))
    cell = rules.Cell(layout, layout.top_cell())
    assert len(list(rules.closed_rings(cell.ptap))) == 2, "the generator drew a closed ring round each device"
    ring, message = rules.check_ring(cell, "P-tap", cell.devices, "devices")
    assert ring is None
    assert message == "no closed P-tap ring encloses all 2 devices; the best encloses 1"


def synthetic_cell(path, enclosed):
    """Gates in a row, each listed group of them inside a P-tap ring of its own, and no cell ring."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(NFET_PAIR)
    layer = {name: layout.layer(*rules.LAYERS[name]) for name in ("diff", "poly", "tap", "psdm")}
    x = 0
    for group in enclosed:
        left = x
        for _ in range(group):
            top.shapes(layer["diff"]).insert(db.Box(x, 0, x + 1000, 2000))
            top.shapes(layer["poly"]).insert(db.Box(x + 400, -200, x + 600, 2200))
            x += 2000
        ring = db.Region(db.Box(left - 1500, -1500, x + 500, 3500)) - db.Region(db.Box(left - 1000, -1000, x, 3000))
        top.shapes(layer["tap"]).insert(ring)
        top.shapes(layer["psdm"]).insert(ring)
        x += 3000
    layout.write(str(path))
    return path


@pytest.mark.parametrize("enclosed", [(2, 1), (1, 2)], ids=["larger ring first", "larger ring last"])
def test_best_partial_ring_is_reported_in_either_order(tmp_path, enclosed):
    layout = db.Layout()
    layout.read(str(synthetic_cell(tmp_path / "rings.gds", enclosed)))
    cell = rules.Cell(layout, layout.top_cell())
    assert cell.gates.count() == 3
    ring, message = rules.check_ring(cell, "P-tap", cell.devices, "devices")
    assert ring is None
    assert message == "no closed P-tap ring encloses all 3 devices; the best encloses 2"


# DUMMIES

def finger_instances(top):
    """Finger instances by row, top row first, each from left to right."""
    rows = {}
    for instance in top.each_inst():
        rows.setdefault(instance.trans.disp.y, []).append(instance)
    return [sorted(rows[y], key=lambda inst: inst.trans.disp.x) for y in sorted(rows, reverse=True)]


def delete_finger(row, end):
    def change(layout, top):
        instances = finger_instances(top)[row]
        (instances[0] if end == "left" else instances[-1]).delete()
    return change


@pytest.mark.parametrize("name, row", [(NFET_PAIR, 0), (PFET_PAIR, 0), (PFET_PAIR, 1), (MIRROR, 0), (MIRROR, 1)])
@pytest.mark.parametrize("end", ["left", "right"])
def test_one_dummy_missing_at_one_end_fails(built, tmp_path, name, row, end):
    path = edited(built / f"{name}.gds", tmp_path / "missing.gds", delete_finger(row, end))
    found = messages(name, path)
    count = rules.expected_rows(CELLS[name])[row]
    assert f"row {row} has {count - 1} fingers, the parameters give {count} with a dummy at each end" in found
    assert any(f"row {row}: the {end} end finger" in message for message in found), found
    assert not [message for message in found if not message.startswith(f"row {row}")], found


def test_dummies_of_both_rows_missing_fail_in_both(built, tmp_path):
    def change(layout, top):
        for row in finger_instances(top):
            row[0].delete()
            row[-1].delete()
    found = messages(PFET_PAIR, edited(built / f"{PFET_PAIR}.gds", tmp_path / "none.gds", change))
    assert sum("fingers, the parameters give" in message for message in found) == 2
    assert sum("is not a dummy" in message for message in found) == 4


@pytest.mark.parametrize("end", ["left", "right"])
def test_dummy_with_a_floating_gate_fails(built, tmp_path, end):
    """The right count of fingers, but one end finger's gate stub is cut off the body track."""
    def change(layout, top):
        cell = rules.Cell(layout, top)
        box = rules.rows_of(cell.gates)[0][0 if end == "left" else -1]
        index = layout.find_layer(68, 20)
        above = db.Box(box.left, box.top, box.right, box.top + 20000)
        for shape in list(top.shapes(index).each_overlapping(above)):
            if shape.bbox().bottom >= box.top:
                top.shapes(index).erase(shape)
    found = messages(NFET_PAIR, edited(built / f"{NFET_PAIR}.gds", tmp_path / "float.gds", change))
    assert found == [f"row 0: the {end} end finger at x "
                     f"{0.0 if end == 'left' else 17.28:.3f} um is not a dummy (gate, source and drain "
                     f"are not all on the ring's net)"]


# MIM ARRAYS

def test_array_with_a_dummy_unit_missing_fails(built, tmp_path):
    def change(layout, top):
        corner = min(top.each_inst(), key=lambda inst: (inst.trans.disp.x, inst.trans.disp.y))
        corner.delete()
    found = messages(ARRAY, edited(built / f"{ARRAY}.gds", tmp_path / "array.gds", change))
    assert found == ["23 MiM units, the parameters give 24 (6 by 4 with 1 ring(s) of dummy units)"]


# UNREADABLE LAYOUTS

def test_missing_layout_is_an_error(tmp_path):
    with pytest.raises(rules.RuleError, match="is missing"):
        rules.check_cell(CELLS[NFET_PAIR], tmp_path / "absent.gds")


@pytest.mark.parametrize("content", [b"", b"not a layout\n", b"\x00\x06\x00\x02\x02\x58\x00\x1c\x01\x02"],
                         ids=["empty file", "text", "truncated GDS"])
def test_garbled_layout_is_an_error(tmp_path, content):
    path = tmp_path / "garbled.gds"
    path.write_bytes(content)
    with pytest.raises(rules.RuleError):
        rules.check_cell(CELLS[NFET_PAIR], path)


def test_layout_of_another_cell_is_an_error(built):
    with pytest.raises(rules.RuleError, match="top cell"):
        rules.check_cell(CELLS[NFET_PAIR], built / f"{MIRROR}.gds")


def test_layout_with_no_shapes_is_an_error(tmp_path):
    layout = db.Layout()
    layout.create_cell(NFET_PAIR)
    layout.write(str(tmp_path / "empty.gds"))
    with pytest.raises(rules.RuleError, match="empty"):
        rules.check_cell(CELLS[NFET_PAIR], tmp_path / "empty.gds")


# COMMAND LINE

def run(arguments, cwd=ROOT):
    return subprocess.run([sys.executable, "-m", "frontcells.rules"] + arguments, cwd=cwd,
                          capture_output=True, text=True, timeout=BUILD_TIMEOUT)


@pytest.fixture(scope="module")
def mixed(built, tmp_path_factory):
    """The built layouts with the ring of the nfet pair deleted."""
    folder = tmp_path_factory.mktemp("mixed")
    for path in built.glob("*.gds"):
        shutil.copy(path, folder / path.name)
    edited(built / f"{NFET_PAIR}.gds", folder / f"{NFET_PAIR}.gds",
           lambda layout, top: top.shapes(layout.find_layer(*TAP)).clear())
    return folder


@pytest.mark.parametrize("order", [[NFET_PAIR, MIRROR], [MIRROR, NFET_PAIR]], ids=["failing first", "failing last"])
def test_one_failing_cell_fails_the_run_in_either_order(mixed, order):
    result = run(["--gds", str(mixed / "{cell}.gds")] + order)
    assert result.returncode == 1, result.stdout
    assert f"PASS  {MIRROR}" in result.stdout
    assert f"FAIL  {NFET_PAIR}: no closed P-tap ring" in result.stdout
    assert result.stdout.rstrip().endswith("RULES FAIL: 1 of 2 cells")


def test_whole_library_passes(built):
    result = run(["--gds", str(built / "{cell}.gds")])
    assert result.returncode == 0, result.stdout
    assert result.stdout.rstrip().endswith(f"RULES PASS: {len(CELLS)} cells")


@pytest.mark.parametrize("names", [[NFET_PAIR], []], ids=["one cell", "whole library"])
def test_missing_layout_fails_the_run(tmp_path, names):
    result = run(["--gds", str(tmp_path / "{cell}.gds")] + names)
    assert result.returncode == 2
    assert "could not be checked" in result.stdout


@pytest.mark.parametrize("arguments, fragment", [
    (["fc_no_such_cell"], "not in"),
    (["--library", "tests/cases/library_garbled.toml"], "not valid TOML"),
    (["--library", "tests/cases/absent.toml"], "is missing"),
], ids=["unknown cell", "garbled library", "missing library"])
def test_bad_arguments_fail(arguments, fragment):
    result = run(arguments)
    assert result.returncode == 2
    assert fragment in result.stdout
