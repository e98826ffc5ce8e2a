import os
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from frontcells import rules
from frontcells.layout import build, mirror, pair, rows
from frontcells.layout.mos import Finger, nm
from frontcells.layout.params import W_MAX, W_MIN, mirror_params, pair_params

MAGIC_TIMEOUT = 120
TAP = (65, 44)

CASES = {
    "id_nfet": (pair_params, {"name": "fc_tap_id_nfet", "style": "interdigitated", "device": "nfet_01v8",
                              "w": 2.0, "l": 0.15, "fingers": 16}),
    "cc_pfet": (pair_params, {"name": "fc_tap_cc_pfet", "style": "common_centroid", "device": "pfet_01v8",
                              "w": 2.0, "l": 1.0, "fingers": 16}),
    "mirror_nfet": (mirror_params, {"name": "fc_tap_mirror_nfet", "style": "interdigitated",
                                    "device": "nfet_01v8", "w": 2.0, "l": 2.0, "cascode_w": 2.0,
                                    "cascode_l": 0.5, "ratio": "1:16"}),
}


def make(case, w):
    check, base = CASES[case]
    return check(dict(base, w=w))


def generator(params):
    return pair if hasattr(params, "fingers") else mirror


def plans_of(params):
    return generator(params).row_plans(params)


def layout_text(params):
    return generator(params).layout(params)


def threshold(case):
    """Smallest finger width (um, on the 0.01 um grid) that the generator draws with tap columns."""
    low, high = nm(W_MIN) // 10, nm(W_MAX) // 10
    assert "TAP COLUMNS" not in layout_text(make(case, low / 100))
    assert "TAP COLUMNS" in layout_text(make(case, high / 100))
    while high - low > 1:
        middle = (low + high) // 2
        if "TAP COLUMNS" in layout_text(make(case, middle / 100)):
            high = middle
        else:
            low = middle
    return high / 100


THRESHOLDS = {case: threshold(case) for case in CASES}


# DECISION

@pytest.mark.parametrize("case", CASES)
def test_tap_columns_start_where_a_diffusion_leaves_the_reach(case):
    width = THRESHOLDS[case]
    below = plans_of(make(case, round(width - 0.01, 2)))
    above = plans_of(make(case, width))
    assert rows.reach(rows.arrange(below, tapped=False)) <= rows.TAP_REACH
    assert rows.reach(rows.arrange(above, tapped=False)) > rows.TAP_REACH
    assert rows.reach(rows.arrange(above, tapped=True)) <= rows.TAP_REACH


def test_reach_of_one_row_by_hand():
    """A W 20 um finger of the long interdigitated pair: the farthest point lies midway between the ring's sides."""
    params = make("id_nfet", 20.0)
    placed = rows.arrange(plans_of(params), tapped=False)
    finger = Finger("nfet_01v8", nm(20.0), nm(0.15))
    top_track = finger.top + rows.TRACK_CLEARANCE + rows.TRACK // 2 + 2 * rows.TRACK_PITCH
    bottom_track = finger.bottom - rows.TRACK_CLEARANCE - rows.TRACK // 2 - 3 * rows.TRACK_PITCH
    ring_top = top_track + rows.TRACK // 2 + 785 - rows.RING_CONTACT_HALF
    ring_bottom = bottom_track - rows.TRACK // 2 - 785 + rows.RING_CONTACT_HALF
    assert finger.diff_bottom < (ring_top + ring_bottom) / 2 < finger.diff_top
    assert placed.right - placed.left > ring_top - ring_bottom
    assert rows.reach(placed) == (ring_top - ring_bottom) // 2 == 13245


@pytest.mark.parametrize("case", CASES)
def test_tap_columns_are_symmetric_and_in_every_gap(case):
    placed = rows.arrange(plans_of(make(case, 40.0)), tapped=True)
    for row in placed.rows:
        columns = rows.tap_columns(row)
        boxes = rows.diffusions(row)
        assert len(columns) == len(boxes) - 1
        for x, left, right in zip(columns, boxes, boxes[1:]):
            assert x - left[2] == right[0] - x == rows.TAP_TO_DIFF
        centre = boxes[0][0] + boxes[-1][2]
        assert sorted(centre - x for x in columns) == columns


# DRAWN AND CHECKED BY MAGIC

def magicrc():
    assert shutil.which("magic"), "magic is not on PATH"
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"
    assert path.is_file(), f"{path} is missing"
    return path


def drawn(params, folder):
    build.write_sources([params], folder)
    failure = build.run_magic(params.name, folder, magicrc())
    assert failure is None, failure
    return folder / "gds" / f"{params.name}.gds"


def magic_drc(name, folder):
    """Magic's full rule check of a built cell, as a list of the rules it breaks."""
    script = folder / "mag" / "drc.tcl"
    script.write_text("\n".join([
        f"load {name}", "select top cell", "drc style drc(full)", "drc check", "drc catchup",
        'puts "DRC_RESULT [join [lmap {why boxes} [drc listall why] {set why}] |]"',
        "quit -noprompt", ""]))
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), "drc.tcl"],
                            cwd=folder / "mag", capture_output=True, text=True, timeout=MAGIC_TIMEOUT,
                            stdin=subprocess.DEVNULL)
    lines = [line for line in result.stdout.splitlines() if line.startswith("DRC_RESULT")]
    assert len(lines) == 1, result.stdout[-2000:] + result.stderr[-2000:]
    found = lines[0].removeprefix("DRC_RESULT").strip()
    return [why for why in found.split("|") if why]


@pytest.mark.parametrize("case", CASES)
@pytest.mark.parametrize("side", ["just below", "at"])
def test_widths_beside_the_threshold_are_clean(tmp_path, case, side):
    width = THRESHOLDS[case] if side == "at" else round(THRESHOLDS[case] - 0.01, 2)
    params = make(case, width)
    assert ("TAP COLUMNS" in layout_text(params)) == (side == "at")
    drawn(params, tmp_path)
    assert magic_drc(params.name, tmp_path) == []


@pytest.mark.parametrize("case", CASES)
def test_untapped_row_past_the_threshold_breaks_latch_up(tmp_path, monkeypatch, case):
    """Without the columns, 1.2 um past the threshold Magic's latch-up rule fails, so the margin is real."""
    params = make(case, round(THRESHOLDS[case] + 1.2, 2))
    monkeypatch.setattr(rows, "TAP_REACH", 10 ** 9)
    assert "TAP COLUMNS" not in layout_text(params)
    drawn(params, tmp_path)
    rule = "LU.3" if params.device == "pfet_01v8" else "LU.2"
    found = magic_drc(params.name, tmp_path)
    assert any(f"({rule})" in why for why in found), found


# LAYOUT RULE CHECK

@pytest.fixture(scope="module")
def tapped_cells(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tapped")
    cells = {case: make(case, 40.0) for case in CASES}
    return {case: (params, drawn(params, folder)) for case, params in cells.items()}


@pytest.mark.parametrize("case", CASES)
def test_tapped_cell_passes_the_rule_check(tapped_cells, case):
    params, path = tapped_cells[case]
    assert "TAP COLUMNS" in layout_text(params)
    assert rules.check_cell(params, path) == []


@pytest.mark.parametrize("case, kind", [("id_nfet", "P-tap"), ("cc_pfet", "N-tap"),
                                        ("mirror_nfet", "P-tap")])
def test_tap_columns_are_no_cell_ring(tapped_cells, tmp_path, case, kind):
    """A gap in the cell ring fails the check although every tap column is still there."""
    params, path = tapped_cells[case]
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    cell = rules.Cell(layout, top)
    taps = cell.ptap if kind == "P-tap" else cell.ntap
    ring = rules.ring_enclosing(taps, cell.devices if kind == "P-tap" else cell.gates)
    assert ring is not None
    columns = taps.count() - 1
    assert columns > 0, "no tap column to tell from the ring"
    outer = ring.bbox()
    inner = db.Polygon(list(ring.each_point_hole(0))).bbox()
    gap = db.Box(outer.left - 10, outer.center().y - 300, inner.left + 10, outer.center().y + 300)
    index = layout.find_layer(*TAP)
    region = db.Region(top.shapes(index)) - db.Region(gap)
    top.shapes(index).clear()
    top.shapes(index).insert(region)
    cut = tmp_path / "cut.gds"
    layout.write(str(cut))
    found = [finding.message for finding in rules.check_cell(params, cut)]
    assert any(f"no closed {kind} ring" in message for message in found), found
