import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from frontcells.layout.mos import STRIPE_WIDTH, Finger, nm
from tests.parse import bounds, read_mag


SIZES = [(0.42, 0.15), (2, 1), (5, 0.5), (1, 4), (0.43, 0.17), (1.33, 20), (100, 20.2)]
DEVICES = ("nfet_01v8", "pfet_01v8")
CASES = [(device, nm(w), nm(l)) for device in DEVICES for w, l in SIZES]
DRAWN = "w {w:g} l {l:g} m 1 nf 1 guard 0 topc 1 botc 0 full_metal 1"
MAGIC_TIMEOUT = 30


def cell_name(device, w, l):
    return f"{device}_w{w}_l{l}"


def case_id(case):
    return cell_name(*case)


def magicrc():
    if not shutil.which("magic"):
        return None, "magic is not on PATH, so the MOS generator cannot be compared with Finger"
    root = os.environ.get("PDK_ROOT")
    if not root:
        return None, "PDK_ROOT is not set, so the sky130A Magic start-up file cannot be found"
    path = Path(root) / "sky130A/libs.tech/magic/sky130A.magicrc"
    if not path.is_file():
        return None, f"{path} is missing"
    return path, None


# SHAPES

def touches(a, b):
    return a[0] <= b[2] and b[0] <= a[2] and a[1] <= b[3] and b[1] <= a[3]


def shapes(rects):
    """Bounding boxes of the connected groups of rectangles."""
    groups = []
    for rect in rects:
        joined = [group for group in groups if any(touches(rect, other) for other in group)]
        merged = [rect] + [other for group in joined for other in group]
        groups = [group for group in groups if group not in joined] + [merged]
    return [bounds(group) for group in groups]


# DRAWING

@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    """Draws every case in one Magic run and returns the layers by case, or the reason it failed."""
    rcfile, problem = magicrc()
    if problem:
        return problem
    folder = tmp_path_factory.mktemp("mos")
    lines = []
    for device, w, l in CASES:
        name = cell_name(device, w, l)
        lines += [
            f"cellname create {name}",
            f"load {name}",
            f"set p [dict merge [sky130::sky130_fd_pr__{device}_defaults] {{{DRAWN.format(w=w / 1000, l=l / 1000)}}}]",
            f"sky130::sky130_fd_pr__{device}_draw $p",
            f"save {name}",
        ]
    lines.append("quit -noprompt")
    (folder / "draw.tcl").write_text("\n".join(lines) + "\n")

    try:
        result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), "draw.tcl"],
                                cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL,
                                timeout=MAGIC_TIMEOUT)
    except subprocess.TimeoutExpired:
        return f"magic did not finish within {MAGIC_TIMEOUT} s"
    missing = [case_id(case) for case in CASES if not (folder / f"{case_id(case)}.mag").is_file()]
    if result.returncode or missing:
        log = (result.stdout + result.stderr)[-2000:]
        return f"magic exited {result.returncode}, cells not written: {missing}\n{log}"
    return {case: read_mag(folder / f"{case_id(case)}.mag") for case in CASES}


def layers_of(drawn, case):
    if isinstance(drawn, str):
        pytest.fail(drawn)
    return drawn[case]


def test_magic_and_pdk_are_present():
    _, problem = magicrc()
    if problem:
        pytest.fail(problem)


def test_finger_parameters_match_drawing():
    expected = "w 2 l 1 m 1 nf 1 guard 0 topc 1 botc 0 full_metal 1"
    assert Finger("nfet_01v8", 2000, 1000).magic_parameters() == expected
    for device, w, l in CASES:
        assert Finger(device, w, l).magic_parameters() == DRAWN.format(w=w / 1000, l=l / 1000)


# COMPARISON

@pytest.mark.parametrize("case", CASES, ids=case_id)
def test_diffusion(drawn, case):
    layers = layers_of(drawn, case)
    finger = Finger(*case)
    kind = case[0][0]
    diffusion = layers[f"{kind}diff"] + layers.get(f"{kind}diffc", []) + layers.get(f"{kind}mos", [])
    assert bounds(diffusion) == (-finger.diff_half_width, finger.diff_bottom,
                                 finger.diff_half_width, finger.diff_top)
    assert bounds(layers[f"{kind}diff"])[1::2] == (finger.diff_bottom, finger.diff_top)


@pytest.mark.parametrize("case", CASES, ids=case_id)
def test_metal1(drawn, case):
    layers = layers_of(drawn, case)
    finger = Finger(*case)
    metal = sorted(shapes(layers["metal1"]), key=lambda box: box[3])
    assert len(metal) == 3, f"expected two stripes and the gate contact, found {metal}"
    *stripes, gate = metal

    assert bounds(layers["metal1"])[3] == finger.gate_m1_top
    assert (gate[1], gate[3]) == (finger.gate_m1_bottom, finger.gate_m1_top)

    stripes.sort()
    assert tuple((box[0] + box[2]) // 2 for box in stripes) == finger.stripe_x
    assert [box[2] - box[0] for box in stripes] == [STRIPE_WIDTH, STRIPE_WIDTH]
    assert all(box[3] < gate[1] for box in stripes)


@pytest.mark.parametrize("case", CASES, ids=case_id)
def test_outline(drawn, case):
    layers = layers_of(drawn, case)
    finger = Finger(*case)
    shapes_drawn = [rect for layer, rects in layers.items() if layer != "checkpaint" for rect in rects]
    assert bounds(shapes_drawn) == (-finger.half_width, finger.bottom, finger.half_width, finger.top)


@pytest.mark.parametrize("case", CASES, ids=case_id)
def test_well(drawn, case):
    layers = layers_of(drawn, case)
    finger = Finger(*case)
    if case[0] == "pfet_01v8":
        assert bounds(layers["nwell"]) == (-finger.half_width, finger.bottom, finger.half_width, finger.top)
    else:
        assert "nwell" not in layers
