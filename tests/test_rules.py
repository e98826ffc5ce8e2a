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
NWELL = (64, 20)
NSDM = (93, 44)
PSDM = (94, 20)
M1 = (68, 20)
VIA1 = (68, 44)
M2 = (69, 20)
VIA2 = (69, 44)
M3 = (70, 20)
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


def stretch(layout, top, cut, shift, vertical=False):
    """Moves what lies past `cut` by `shift` and stretches every shape across it, all in nm.

    Past is right of the cut, or below it when vertical. An instance moves when its
    origin lies past the cut. A ring round the cell stays closed and grows by `shift`.
    """
    big = 10 ** 9
    if vertical:
        past = db.Box(-big, -big, big, cut)
        line = db.Box(-big, cut - 1, big, cut + 1)
        move = db.Trans(0, -shift)
        fill = lambda box: db.Box(box.left, cut - shift, box.right, cut)
    else:
        past = db.Box(cut, -big, big, big)
        line = db.Box(cut - 1, -big, cut + 1, big)
        move = db.Trans(shift, 0)
        fill = lambda box: db.Box(cut, box.bottom, cut + shift, box.top)
    for index in layout.layer_indexes():
        shapes = top.shapes(index)
        region = db.Region(shapes)
        across = [fill(polygon.bbox()) for polygon in (region & db.Region(line)).each()]
        region = (region - db.Region(past)) + (region & db.Region(past)).transformed(move) + db.Region(across)
        shapes.clear()
        shapes.insert(region)
    for instance in list(top.each_inst()):
        if past.contains(instance.trans.disp):
            instance.transform(move)


def paint(layer, box):
    def change(layout, top):
        top.shapes(layout.layer(*layer)).insert(box)
    return change


def both(*changes):
    def change(layout, top):
        for step in changes:
            step(layout, top)
    return change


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


def ring_strip(layout, top, kind, height=1000):
    """Box across the left side of the cell's P-tap or N-tap ring, in nm."""
    x0, x1, y = ring_side(layout, top, kind)
    return db.Box(x0 - 10, y - height // 2, x1 + 10, y + height // 2)


def on_ring(kind, *steps):
    """An edit of a strip across one side of a ring: each step a function of the layout, top and box."""
    def change(layout, top):
        box = ring_strip(layout, top, kind)
        for step in steps:
            step(layout, top, box)
    return change


def cut_under(layer):
    return lambda layout, top, box: cut(layer, box)(layout, top)


def paint_over(layer):
    return lambda layout, top, box: paint(layer, box)(layout, top)


def well_inside_ring(layout, top):
    """The n-well kept only inside the hole of the N-tap ring."""
    cell = rules.Cell(layout, top)
    ring = rules.ring_enclosing(cell.ntap, cell.gates)
    hole = db.Polygon(list(ring.each_point_hole(0)))
    shapes = top.shapes(layout.find_layer(*NWELL))
    region = db.Region(shapes) & db.Region(hole)
    shapes.clear()
    shapes.insert(region)


# The n-well is cut from under one side of the N-tap ring, or from under all of it, so that its
# taps are N+ diffusion in the substrate and no longer tie the well.
@pytest.mark.parametrize("name", [PFET_PAIR, "fc_mirror_cc_pfet_w2_l2_1to10"])
@pytest.mark.parametrize("change, fragment", [
    (on_ring("N-tap", cut_under(NWELL)), "no closed N-tap ring (1 open N-tap shapes)"),
    (well_inside_ring, "no closed N-tap ring (0 open N-tap shapes)"),
], ids=["one side", "whole ring"])
def test_ntap_ring_outside_the_well_fails(built, tmp_path, name, change, fragment):
    found = messages(name, edited(built / f"{name}.gds", tmp_path / "well.gds", change))
    assert fragment in found, found
    assert not [message for message in found if "P-tap" in message], found


@pytest.mark.parametrize("name, kind, change", [
    (NFET_PAIR, "P-tap", on_ring("P-tap", paint_over(NWELL))),
    (PFET_PAIR, "P-tap", on_ring("P-tap", paint_over(NWELL))),
    (NFET_PAIR, "P-tap", on_ring("P-tap", cut_under(PSDM), paint_over(NSDM))),
    (PFET_PAIR, "N-tap", on_ring("N-tap", cut_under(NSDM), paint_over(PSDM))),
], ids=["P-tap in the well of an nfet cell", "P-tap in the well of a pfet cell", "N+ implant on the P-tap ring",
        "P+ implant on the N-tap ring"])
def test_ring_side_of_the_wrong_tap_kind_fails(built, tmp_path, name, kind, change):
    found = messages(name, edited(built / f"{name}.gds", tmp_path / "kind.gds", change))
    assert any(message.startswith(f"no closed {kind} ring") for message in found), found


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


def lengthen(row, extra):
    """Moves the end finger of a row one pitch out, with the ring and tracks stretched behind it, and with `extra`
    puts a copy of it in the room, so both ends keep their dummies."""
    def change(layout, top):
        before, last = finger_instances(top)[row][-2:]
        copy = last.cell_inst.dup()
        pitch = last.trans.disp.x - before.trans.disp.x
        stretch(layout, top, (last.trans.disp.x + before.trans.disp.x) // 2 + 1, pitch)
        if extra:
            top.insert(copy)
    return change


ROWS = [(NFET_PAIR, 0), (PFET_PAIR, 0), (PFET_PAIR, 1), (MIRROR, 0)]


@pytest.mark.parametrize("name, row", ROWS)
def test_lengthened_row_passes(built, tmp_path, name, row):
    assert messages(name, edited(built / f"{name}.gds", tmp_path / "long.gds", lengthen(row, False))) == []


@pytest.mark.parametrize("name, row", ROWS)
def test_row_with_one_finger_too_many_fails(built, tmp_path, name, row):
    found = messages(name, edited(built / f"{name}.gds", tmp_path / "extra.gds", lengthen(row, True)))
    count = rules.expected_rows(CELLS[name])[row]
    assert found == [f"row {row} has {count + 1} fingers, the parameters give {count} with a dummy at each end"]


def test_extra_row_of_fingers_fails(built, tmp_path):
    """A copy of the whole row below it, inside the stretched ring."""
    def change(layout, top):
        cell = rules.Cell(layout, top)
        ring = rules.ring_enclosing(cell.ptap, cell.devices)
        hole = db.Polygon(list(ring.each_point_hole(0))).bbox()
        row = finger_instances(top)[0]
        height = hole.height()
        stretch(layout, top, hole.bottom + 1, height, vertical=True)
        for instance in row:
            top.insert(instance.cell_inst.transformed(db.Trans(0, -height)))
    found = messages(NFET_PAIR, edited(built / f"{NFET_PAIR}.gds", tmp_path / "rows.gds", change))
    assert found == ["2 rows of fingers, the parameters give 1"]


def test_missing_row_of_fingers_fails(built, tmp_path):
    def change(layout, top):
        for instance in finger_instances(top)[1]:
            instance.delete()
    found = messages(PFET_PAIR, edited(built / f"{PFET_PAIR}.gds", tmp_path / "row.gds", change))
    assert found == ["1 rows of fingers, the parameters give 2"]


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


def stub(layout, top, gate, terminal):
    """Top-level metal1 stub from the source (left) or drain (right) of the finger with this gate box."""
    cell = rules.Cell(layout, top)
    diffusion = next(polygon.bbox() for polygon in cell.regions["diff"].each() if polygon.bbox().contains(gate.center()))
    x0, x1 = (diffusion.left, gate.left) if terminal == "source" else (gate.right, diffusion.right)
    shapes = top.shapes(layout.find_layer(*M1)).each_overlapping(diffusion)
    found = [shape.bbox() for shape in shapes if x0 <= shape.bbox().left and shape.bbox().right <= x1]
    assert len(found) == 1, f"{len(found)} metal1 stubs on the {terminal} of the finger at {gate}"
    return found[0]


def vias_on(layout, top, box, layer=VIA1):
    return [shape for shape in top.shapes(layout.find_layer(*layer)).each_overlapping(box)]


def move_to_neighbour(row, end, terminal, signal):
    """Moves the via of an end finger's source or drain stub from the body track to the track of the neighbour's
    `signal` terminal."""
    def change(layout, top):
        fingers = rules.rows_of(rules.Cell(layout, top).gates)[row]
        finger, neighbour = (fingers[0], fingers[1]) if end == "left" else (fingers[-1], fingers[-2])
        own = stub(layout, top, finger, terminal)
        other = stub(layout, top, neighbour, signal)
        [target] = [shape.bbox() for shape in vias_on(layout, top, other)]
        m2 = layout.find_layer(*M2)
        track = db.Box()
        for shape in top.shapes(m2).each_overlapping(target):
            track += shape.bbox()
        vias = vias_on(layout, top, own)
        assert len(vias) == 1, f"{len(vias)} vias on the stub {own}"
        via = vias[0].bbox()
        top.shapes(layout.find_layer(*VIA1)).erase(vias[0])
        top.shapes(layout.find_layer(*VIA1)).insert(via.moved(0, target.center().y - via.center().y))
        top.shapes(m2).insert(db.Box(min(own.left, track.left), track.bottom, max(own.right, track.right), track.top))
    return change


# A dummy with one terminal on a signal net of its neighbour and the other still on the ring. The mirror's
# unit sources are on the rail, so its unit row takes the neighbour's drain.
@pytest.mark.parametrize("name, row, signal", [(NFET_PAIR, 0, "source"), (PFET_PAIR, 1, "source"),
                                               (MIRROR, 0, "drain"), (MIRROR, 1, "source")])
@pytest.mark.parametrize("end", ["left", "right"])
@pytest.mark.parametrize("terminal", ["drain", "source"])
def test_dummy_with_a_terminal_on_a_signal_net_fails(built, tmp_path, name, row, signal, end, terminal):
    source = built / f"{name}.gds"
    layout = db.Layout()
    layout.read(str(source))
    fingers = rules.rows_of(rules.Cell(layout, layout.top_cell()).gates)[row]
    x = (fingers[0] if end == "left" else fingers[-1]).center().x * 0.001
    path = edited(source, tmp_path / "signal.gds", move_to_neighbour(row, end, terminal, signal))
    assert messages(name, path) == [f"row {row}: the {end} end finger at x {x:.3f} um is not a dummy (gate, source "
                                    f"and drain are not all on the ring's net)"]


def test_dummy_moved_to_the_rail_track_passes(built, tmp_path):
    """The mirror's unit sources are on the rail, which is the ring's net."""
    path = edited(built / f"{MIRROR}.gds", tmp_path / "rail.gds", move_to_neighbour(0, "left", "drain", "source"))
    assert messages(MIRROR, path) == []


def tie_over_metal3(strap):
    """Cuts the diffusion body track of the nfet pair from the ring; with `strap`, joins it to the gate body track
    in metal3 above the left dummy."""
    def change(layout, top):
        cell = rules.Cell(layout, top)
        ring = rules.ring_enclosing(cell.ptap, cell.devices)
        hole = db.Polygon(list(ring.each_point_hole(0))).bbox()
        dummy = rules.rows_of(cell.gates)[0][0]
        [diff_via] = vias_on(layout, top, stub(layout, top, dummy, "source"))
        [gate_via] = vias_on(layout, top, db.Box(dummy.left, dummy.top, dummy.right, hole.top))
        low, high = diff_via.bbox().center().y, gate_via.bbox().center().y
        via1 = top.shapes(layout.find_layer(*VIA1))
        ends = [shape for shape in via1.each() if shape.bbox().center().y == low
                and not hole.contains(shape.bbox().center())]
        assert len(ends) == 2, f"{len(ends)} vias join the body track to the ring"
        for shape in ends:
            via1.erase(shape)
        if strap:
            x = dummy.center().x
            for y in (low, high):
                top.shapes(layout.layer(*VIA2)).insert(db.Box(x - 140, y - 140, x + 140, y + 140))
            top.shapes(layout.layer(*M3)).insert(db.Box(x - 170, low - 170, x + 170, high + 170))
    return change


@pytest.mark.parametrize("strap", [True, False], ids=["strap", "no strap"])
def test_dummies_tied_to_the_ring_over_metal3(built, tmp_path, strap):
    found = messages(NFET_PAIR, edited(built / f"{NFET_PAIR}.gds", tmp_path / "m3.gds", tie_over_metal3(strap)))
    if strap:
        assert found == []
    else:
        assert len(found) == 2, found
        assert found[0].startswith("row 0: the left end finger") and found[1].startswith("row 0: the right end finger")


# DATABASE UNIT

def finer_grid(layout, top):
    layout.dbu = layout.dbu / 2
    layout.transform(db.ICplxTrans(2.0))


# A layout written on a 0.5 nm grid must be judged as the same layout on Magic's 1 nm grid.
@pytest.mark.parametrize("name", [NFET_PAIR, PFET_PAIR, MIRROR, ARRAY])
def test_layout_on_a_finer_grid_passes(built, tmp_path, name):
    assert messages(name, edited(built / f"{name}.gds", tmp_path / "fine.gds", finer_grid)) == []


def test_dummy_on_a_signal_net_on_a_finer_grid_fails(built, tmp_path):
    change = both(move_to_neighbour(0, "right", "drain", "source"), finer_grid)
    found = messages(NFET_PAIR, edited(built / f"{NFET_PAIR}.gds", tmp_path / "fine.gds", change))
    assert found == ["row 0: the right end finger at x 17.280 um is not a dummy (gate, source and drain are not all "
                     "on the ring's net)"]


# MIM ARRAYS

def test_array_with_a_dummy_unit_missing_fails(built, tmp_path):
    def change(layout, top):
        corner = min(top.each_inst(), key=lambda inst: (inst.trans.disp.x, inst.trans.disp.y))
        corner.delete()
    found = messages(ARRAY, edited(built / f"{ARRAY}.gds", tmp_path / "array.gds", change))
    assert found == ["23 MiM units, the parameters give 24 (6 by 4 with 1 ring(s) of dummy units)"]


# A copy of the corner unit one pitch right of the array, with the ring and tracks stretched past it.
@pytest.mark.parametrize("name", [ARRAY, "fc_capbank_b1_b2_b4"])
def test_array_with_one_unit_too_many_fails(built, tmp_path, name):
    def change(layout, top):
        units = list(top.each_inst())
        corner = max(units, key=lambda inst: (inst.trans.disp.x, -inst.trans.disp.y))
        pitch = corner.trans.disp.x - max(inst.trans.disp.x for inst in units if inst.trans.disp.x < corner.trans.disp.x)
        stretch(layout, top, max(inst.bbox().right for inst in units) + 1, pitch)
        top.insert(corner.cell_inst.transformed(db.Trans(pitch, 0)))
    found = messages(name, edited(built / f"{name}.gds", tmp_path / "array.gds", change))
    params = CELLS[name]
    rows, columns = params.rows + 2 * params.dummy_rings, params.columns + 2 * params.dummy_rings
    assert found == [f"{rows * columns + 1} MiM units, the parameters give {rows * columns} ({columns} by {rows} "
                     f"with 1 ring(s) of dummy units)"]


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


def with_second_top(source, target, own_first):
    """Copy of a built layout with a second top cell, its own top read back first or last."""
    for stray_created_first in (False, True):
        layout = db.Layout()
        if stray_created_first:
            stray = layout.create_cell("fc_stray")
        layout.read(str(source))
        if not stray_created_first:
            stray = layout.create_cell("fc_stray")
        stray.shapes(layout.layer(*M1)).insert(db.Box(0, 0, 1000, 1000))
        layout.write(str(target))
        check = db.Layout()
        check.read(str(target))
        tops = [cell.name for cell in check.top_cells()]
        if (tops.index("fc_stray") == 1) == own_first:
            return target
    raise AssertionError(f"no cell order of {target} reads back with its own top {'first' if own_first else 'last'}")


@pytest.mark.parametrize("own_first", [True, False], ids=["own top first", "own top last"])
def test_layout_with_a_second_top_cell_is_an_error(built, tmp_path, own_first):
    path = with_second_top(built / f"{NFET_PAIR}.gds", tmp_path / f"{NFET_PAIR}.gds", own_first)
    with pytest.raises(rules.RuleError, match="has 2 top cells, expected one"):
        rules.check_cell(CELLS[NFET_PAIR], path)


def test_layout_with_no_cell_is_an_error(tmp_path):
    db.Layout().write(str(tmp_path / "nothing.gds"))
    with pytest.raises(rules.RuleError, match="has 0 top cells, expected one"):
        rules.check_cell(CELLS[NFET_PAIR], tmp_path / "nothing.gds")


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


@pytest.mark.parametrize("own_first", [True, False], ids=["own top first", "own top last"])
def test_second_top_cell_stops_the_run(built, tmp_path, own_first):
    with_second_top(built / f"{NFET_PAIR}.gds", tmp_path / f"{NFET_PAIR}.gds", own_first)
    result = run(["--gds", str(tmp_path / "{cell}.gds"), NFET_PAIR])
    assert result.returncode == 2, result.stdout
    assert f"ERROR {NFET_PAIR}: layout" in result.stdout and "has 2 top cells" in result.stdout


# A cell that can't be checked outweighs a cell that fails, whichever comes first.
@pytest.mark.parametrize("order", [[NFET_PAIR, MIRROR], [MIRROR, NFET_PAIR]], ids=["failing first", "failing last"])
def test_unreadable_and_failing_cells_stop_the_run(mixed, tmp_path, order):
    shutil.copy(mixed / f"{NFET_PAIR}.gds", tmp_path / f"{NFET_PAIR}.gds")
    result = run(["--gds", str(tmp_path / "{cell}.gds")] + order)
    assert result.returncode == 2, result.stdout
    assert f"FAIL  {NFET_PAIR}: no closed P-tap ring" in result.stdout
    assert f"ERROR {MIRROR}: layout" in result.stdout
    assert result.stdout.rstrip().endswith("RULES ERROR: 1 of 2 cells could not be checked, 1 failed")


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
