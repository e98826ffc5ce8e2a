import subprocess
import sys
import tomllib
from fractions import Fraction
from pathlib import Path

import pytest

from frontcells.layout import pair
from frontcells.layout.mos import Finger, nm
from frontcells.layout.params import FINGERS_MAX, PairParams, load_library, pair_params
from tests.parse import parse_spice, parse_tcl, read_tcl

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
LIBRARY = ROOT / "frontcells/layout/library.toml"


def library_cells(path):
    with open(path, "rb") as handle:
        return [pair_params(entry) for entry in tomllib.load(handle)["pair"]]


CELLS = library_cells(LIBRARY)
EXTRA_CELLS = library_cells(CASES / "pairs_extra.toml")
ALL_CELLS = CELLS + EXTRA_CELLS
cell_ids = [cell.name for cell in ALL_CELLS]


def views(params):
    return parse_tcl(pair.layout(params)), parse_spice(pair.spice(params))


def test_library_is_not_empty():
    assert CELLS
    pairs = [cell for cell in load_library(LIBRARY) if isinstance(cell, PairParams)]
    assert [cell.name for cell in pairs] == [cell.name for cell in CELLS]


# DEVICES

@pytest.mark.parametrize("params", ALL_CELLS, ids=cell_ids)
def test_device_count_type_and_size(params):
    (drawn, placements, _), (_, devices) = views(params)

    assert len(drawn) == 1, f"one finger cell is drawn, found {sorted(drawn)}"
    finger, (device, values) = next(iter(drawn.items()))
    assert finger != params.name
    assert device == params.device
    assert values["nf"] == "1" and values["m"] == "1"

    placed = [p for p in placements if p[0] == params.name]
    assert placed and all(p[1] == finger for p in placed)
    assert not [p for p in placements if p[0] != params.name]
    assert len(placed) == len(devices)

    for name, nets, model, sizes in devices:
        assert model == f"sky130_fd_pr__{device}", name
        assert len(nets) == 4, name
        assert float(sizes["W"]) == pytest.approx(float(values["w"]), abs=1e-9), name
        assert float(sizes["L"]) == pytest.approx(float(values["l"]), abs=1e-9), name
        assert float(sizes["W"]) == pytest.approx(params.w, abs=1e-9), name
        assert float(sizes["L"]) == pytest.approx(params.l, abs=1e-9), name
        assert sizes.get("NF", "1") == "1", name


@pytest.mark.parametrize("params", ALL_CELLS, ids=cell_ids)
def test_device_nets(params):
    _, devices = parse_spice(pair.spice(params))
    body = "VDD" if params.device == "pfet_01v8" else "VSS"
    gates = {}
    for name, (drain, gate, source, bulk), _, _ in devices:
        assert bulk == body, name
        gates[gate] = gates.get(gate, 0) + 1
        if gate == body:
            assert drain == source == body, f"{name} is a dummy with every terminal on {body}"
        else:
            assert (drain, gate, source) in (("DA", "GA", "S"), ("DB", "GB", "S")), name
    rows = len(pair.patterns(params))
    assert gates == {"GA": params.fingers, "GB": params.fingers, body: 2 * rows}


# PORTS

@pytest.mark.parametrize("params", ALL_CELLS, ids=cell_ids)
def test_ports_match_labels(params):
    (_, _, labels), ((name, ports), _) = views(params)
    assert name == params.name
    names = [label[0] for label in labels]
    assert len(set(names)) == len(names), f"labels given twice: {names}"
    assert all(label[2] is not None for label in labels), "a label without a port index"
    assert sorted(label[2] for label in labels) == list(range(1, len(labels) + 1))
    assert [label[0] for label in sorted(labels, key=lambda label: label[2])] == ports
    assert ports == pair.ports(params)


# ROWS AND PATTERNS

@pytest.mark.parametrize("params", ALL_CELLS, ids=cell_ids)
def test_placements_follow_patterns(params):
    text = pair.layout(params)
    _, placements, _ = parse_tcl(text)
    tapped = any(cell == params.name and layer in ("psc", "nsc") for cell, layer, _ in read_tcl(text)[2])
    rows = {}
    for _, _, x, y, flipped in placements:
        rows.setdefault(y, []).append((x, flipped))
    patterns = pair.patterns(params)
    assert len(rows) == len(patterns)
    finger = Finger(params.device, nm(params.w), nm(params.l))
    # diffusion width plus 0.34 um, or plus 0.85 um where tap columns stand between the fingers
    pitch = Fraction(2 * finger.diff_half_width + (850 if tapped else 340), 1000)

    columns = None
    for index, y in enumerate(sorted(rows, reverse=True)):
        row = sorted(rows[y])
        assert len(row) == len(patterns[index])
        assert {flipped for _, flipped in row} == {index % 2 == 1}
        xs = [x for x, _ in row]
        steps = {b - a for a, b in zip(xs, xs[1:])}
        assert steps == {pitch}, f"pitch in row {index}: {sorted(steps)}"
        columns = columns or xs
        assert xs == columns, "rows are not aligned in columns"


def pattern_cases():
    cases = [pytest.param(params, id=params.name) for params in ALL_CELLS]
    for fingers in range(1, FINGERS_MAX + 1):
        for style in ("interdigitated", "common_centroid"):
            if style == "common_centroid" and fingers % 2:
                continue
            params = pair_params({"name": "fc_pair_test", "style": style, "device": "nfet_01v8",
                                  "w": 1.0, "l": 0.5, "fingers": fingers})
            cases.append(pytest.param(params, id=f"{style}_f{fingers}"))
    return cases


@pytest.mark.parametrize("params", pattern_cases())
def test_patterns_have_end_dummies_and_equal_sides(params):
    patterns = pair.patterns(params)
    assert len(patterns) == (1 if params.style == "interdigitated" else 2)
    for row in patterns:
        assert row[0] == "D" and row[-1] == "D"
        assert "D" not in row[1:-1]
        assert set(row[1:-1]) <= {"A", "B"}
    roles = [role for row in patterns for role in row]
    assert roles.count("A") == roles.count("B") == params.fingers
    assert len({len(row) for row in patterns}) == 1


@pytest.mark.parametrize("params", [case for case in pattern_cases()
                                    if case.values[0].style == "common_centroid"])
def test_common_centroid_centres_coincide(params):
    centres = {}
    for role in "AB":
        spots = [(column, row) for row, pattern in enumerate(pair.patterns(params))
                 for column, name in enumerate(pattern) if name == role]
        centres[role] = (Fraction(sum(c for c, _ in spots), len(spots)),
                         Fraction(sum(r for _, r in spots), len(spots)))
    assert centres["A"] == centres["B"]


def test_interdigitated_alternates():
    params = pair_params({"name": "fc_pair_test", "style": "interdigitated", "device": "pfet_01v8",
                          "w": 1.0, "l": 0.5, "fingers": 3})
    assert pair.patterns(params) == [["D", "A", "B", "A", "B", "A", "B", "D"]]


# BUILD ON A BAD LIBRARY

@pytest.mark.parametrize("library", [
    CASES / "library_garbled.toml",
    CASES / "library_bad_entry.toml",
    CASES / "library_no_pair.toml",
    CASES / "library_duplicate.toml",
    CASES / "absent.toml",
], ids=lambda path: path.stem)
def test_build_stops_on_bad_library(tmp_path, library):
    build = tmp_path / "build"
    result = subprocess.run(
        [sys.executable, "-m", "frontcells.layout.build", "--library", str(library), "--build", str(build)],
        cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "error" in result.stderr
    assert not (build / "tcl").exists(), "sources were written for a bad library"
