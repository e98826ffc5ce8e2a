import os
import re
import shutil
import subprocess
from fractions import Fraction
from pathlib import Path

import pytest

from frontcells.layout import mirror
from frontcells.layout.params import (
    L_MIN, UNITS_MAX, W_MIN, MirrorParams, ParameterError, load_library, mirror_params)
from tests.parse import parse_spice, parse_tcl

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
NGSPICE_TIMEOUT = 120

BASE = {"name": "fc_mirror_test", "style": "common_centroid", "device": "nfet_01v8", "w": 2.0, "l": 2.0,
        "cascode_w": 2.0, "cascode_l": 0.5, "ratio": "1:4"}


def make(**changes):
    return mirror_params({**BASE, **changes})


LIBRARY = [cell for cell in load_library(ROOT / "frontcells/layout/library.toml") if isinstance(cell, MirrorParams)]
SWEEP = load_library(CASES / "mirror_sweep.toml")
CELLS = LIBRARY + SWEEP


def ratio_cases():
    cases = []
    for n in range(1, UNITS_MAX + 1):
        for ratio in {f"1:{n}", f"{n}:1"}:
            for style in ("interdigitated", "common_centroid"):
                inputs, outputs = map(int, ratio.split(":"))
                if style == "common_centroid" and inputs % 2 and outputs % 2 and n > 1:
                    continue
                if style == "common_centroid" and n == 1:
                    continue
                cases.append(pytest.param(make(style=style, ratio=ratio), id=f"{style}_{ratio}"))
    return cases


# PARAMETERS

@pytest.mark.parametrize("changes, fragment", [
    ({"ratio": "0:1"}, "1:N or N:1"),
    ({"ratio": "1:0"}, "1:N or N:1"),
    ({"ratio": f"1:{UNITS_MAX + 1}"}, "1:N or N:1"),
    ({"ratio": f"{UNITS_MAX + 1}:1"}, "1:N or N:1"),
    ({"ratio": "2:3"}, "1:N or N:1"),
    ({"ratio": "1:1", "style": "common_centroid"}, "even unit count"),
    ({"ratio": "1:3", "style": "common_centroid"}, "even unit count"),
    ({"w": round(W_MIN - 0.01, 2)}, "w 0.41 um is outside"),
    ({"cascode_w": round(W_MIN - 0.01, 2)}, "cascode_w 0.41 um is outside"),
    ({"l": round(L_MIN - 0.01, 2)}, "l 0.14 um is outside"),
    ({"cascode_l": round(L_MIN - 0.01, 2)}, "cascode_l 0.14 um is outside"),
    ({"l": 20.21}, "l 20.21 um is outside"),
    ({"cascode_l": 20.21}, "cascode_l 20.21 um is outside"),
    ({"w": 2.005}, "multiple of"),
    ({"kit": "nokit"}, "kit 'nokit' is not supported"),
    ({"device": "nfet_g5v0d10v5"}, "device .* is not one of"),
    ({"style": "diagonal"}, "style .* is not one of"),
], ids=lambda value: str(value) if isinstance(value, dict) else "")
def test_rejects_just_past_limits(changes, fragment):
    with pytest.raises(ParameterError, match=fragment):
        make(**changes)


@pytest.mark.parametrize("changes", [
    {"ratio": f"1:{UNITS_MAX}"}, {"ratio": f"{UNITS_MAX}:1"}, {"ratio": "1:1", "style": "interdigitated"},
    {"ratio": "1:2"}, {"ratio": "2:1"}, {"w": W_MIN, "l": L_MIN, "cascode_w": W_MIN, "cascode_l": L_MIN},
    {"l": 20.2, "cascode_l": 20.2},
], ids=str)
def test_accepts_limits(changes):
    assert make(**changes).name == "fc_mirror_test"


# The interdigitated style has no even-count rule, so 17 units are refused by the unit bound alone.
@pytest.mark.parametrize("ratio, accepted", [
    (f"1:{UNITS_MAX}", True), (f"{UNITS_MAX}:1", True), (f"1:{UNITS_MAX + 1}", False), (f"{UNITS_MAX + 1}:1", False),
])
def test_unit_bound_of_interdigitated_mirror(ratio, accepted):
    if accepted:
        assert max(make(style="interdigitated", ratio=ratio).units) == UNITS_MAX
        return
    with pytest.raises(ParameterError) as error:
        make(style="interdigitated", ratio=ratio)
    assert str(error.value) == f"fc_mirror_test: ratio {ratio} must be 1:N or N:1 with N from 1 to 16"


def test_unit_bound():
    assert UNITS_MAX == 16


@pytest.mark.parametrize("key", sorted(set(BASE)))
def test_rejects_missing_key(key):
    params = {k: v for k, v in BASE.items() if k != key}
    with pytest.raises(ParameterError, match=f"{key}.* missing|cell name"):
        mirror_params(params)


@pytest.mark.parametrize("changes, fragment", [
    ({"ratio": 4}, "1:N or N:1"),
    ({"ratio": "1:x"}, "1:N or N:1"),
    ({"ratio": " 1:4"}, "1:N or N:1"),
    ({"ratio": "1:4\n"}, "1:N or N:1"),
    ({"w": "2u"}, "must be a number"),
    ({"cascode_l": True}, "must be a number"),
    ({"cascode_l": float("nan")}, "not finite"),
    ({"gain": 4}, "unknown parameter"),
    ({"name": "fc_mirror test"}, "cell name"),
], ids=str)
def test_rejects_garbled_values(changes, fragment):
    with pytest.raises(ParameterError, match=fragment):
        make(**changes)


def test_rejects_a_unit_cell_name_of_another_cell(tmp_path):
    text = (CASES / "mirror_sweep.toml").read_text()
    first = re.search(r'name = "(\w+)"', text).group(1)
    clash = text.replace('name = "fc_sweep_mirror_id_pfet_w10_l4_3to1"', f'name = "{first}_cascode"')
    assert clash != text
    path = tmp_path / "library.toml"
    path.write_text(clash)
    with pytest.raises(ParameterError, match="unit cell of another cell"):
        load_library(path)


# PATTERNS

@pytest.mark.parametrize("params", ratio_cases())
def test_pattern_counts_and_end_dummies(params):
    roles = mirror.pattern(params)
    inputs, outputs = params.units
    assert roles[0] == roles[-1] == "D"
    assert "D" not in roles[1:-1]
    assert roles.count("R") == inputs and roles.count("O") == outputs


@pytest.mark.parametrize("params", [case for case in ratio_cases()
                                    if case.values[0].style == "common_centroid"])
def test_common_centroid_sides_share_a_centre(params):
    roles = mirror.pattern(params)
    centres = {role: Fraction(sum(i for i, r in enumerate(roles) if r == role), roles.count(role))
               for role in "RO"}
    assert centres["R"] == centres["O"] == Fraction(len(roles) - 1, 2)


@pytest.mark.parametrize("ratio, expected", [
    ("1:4", "DOOROOD"), ("4:1", "DRRORRD"), ("1:1", "DORD"), ("2:2", None),
])
def test_interdigitated_spreads_the_smaller_side(ratio, expected):
    if expected is None:
        with pytest.raises(ParameterError):
            make(style="interdigitated", ratio=ratio)
        return
    assert "".join(mirror.pattern(make(style="interdigitated", ratio=ratio))) == expected


def test_common_centroid_examples():
    assert "".join(mirror.pattern(make(ratio="1:10"))) == "DOOOOOROOOOOD"
    assert "".join(mirror.pattern(make(ratio="4:1"))) == "DRRORRD"
    assert "".join(mirror.pattern(make(ratio="1:2"))) == "DOROD"


# TCL AGAINST SPICE

@pytest.mark.parametrize("params", CELLS, ids=lambda cell: cell.name)
def test_tcl_and_spice_agree(params):
    drawn, placements, labels = parse_tcl(mirror.layout(params))
    (name, ports), devices = parse_spice(mirror.spice(params))
    assert name == params.name and ports == mirror.ports(params)

    unit, cascode = params.name + "_unit", params.name + "_cascode"
    assert set(drawn) == {unit, cascode}
    for cell, (w, l) in ((unit, (params.w, params.l)), (cascode, (params.cascode_w, params.cascode_l))):
        device, values = drawn[cell]
        assert device == params.device
        assert (float(values["w"]), float(values["l"])) == (w, l)
        assert values["nf"] == "1" and values["m"] == "1"
        placed = [p for p in placements if p[1] == cell]
        assert all(p[0] == params.name for p in placed)
        sized = [d for d in devices if (float(d[3]["W"]), float(d[3]["L"])) == (w, l)]
        if (params.w, params.l) != (params.cascode_w, params.cascode_l):
            assert len(placed) == len(sized) == len(mirror.pattern(params)), cell
    assert len(placements) == len(devices) == 2 * len(mirror.pattern(params))
    assert all(d[2] == f"sky130_fd_pr__{params.device}" for d in devices)
    assert all(set(d[3]) == {"W", "L", "NF"} for d in devices), "no m or mf on a device"

    ordered = [label[0] for label in sorted(labels, key=lambda label: label[2])]
    assert ordered == mirror.ports(params)


@pytest.mark.parametrize("params", CELLS, ids=lambda cell: cell.name)
def test_spice_nets(params):
    _, devices = parse_spice(mirror.spice(params))
    body = "VDD" if params.device == "pfet_01v8" else "VSS"
    inputs, outputs = params.units
    seen = {}
    for name, (drain, gate, source, bulk), _, _ in devices:
        assert bulk == body, name
        key = (drain, gate, source)
        seen[key] = seen.get(key, 0) + 1
    assert seen == {
        ("XR", "G", body): inputs, ("XO", "G", body): outputs,
        ("IN", "VC", "XR"): inputs, ("OUT", "VC", "XO"): outputs,
        (body, body, body): 4,
    }


# HAND CALCULATION AGAINST A SECOND SIMULATION

def ngspice_ratio(params, folder, unit_current):
    """Output over input current of the schematic at tt, 27 C, OUT at half the supply."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
    assert library.is_file(), f"{library} is missing"
    (folder / "cell.spice").write_text(mirror.spice(params))
    pfet = params.device == "pfet_01v8"
    inputs, _ = params.units
    supplies = "VDD vdd 0 1.8\nVSS vss 0 0\n"
    if pfet:
        drive = f"IREF in vss {unit_current * inputs}\nVC in vc 0.3\nVOUT out 0 0.9\nX1 in out in vc vdd vss {params.name}\n"
        sign = ""
    else:
        drive = f"IREF vdd in {unit_current * inputs}\nVC vc in 0.3\nVOUT out 0 0.9\nX1 in out in vc vss {params.name}\n"
        sign = "-"
    deck = (f"* mirror ratio check\n.lib {library} tt\n.include cell.spice\n{supplies}{drive}"
            f".control\nop\nlet ratio = {sign}i(vout) / {unit_current * inputs}\necho \"ratio = $&ratio\"\n"
            f".endc\n.end\n")
    (folder / "deck.sp").write_text(deck)
    result = subprocess.run([ngspice, "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=NGSPICE_TIMEOUT, env={**os.environ, "OMP_NUM_THREADS": "1"})
    match = re.search(r"^ratio = (\S+)$", result.stdout, re.MULTILINE)
    assert result.returncode == 0 and match, f"ngspice failed: {result.stdout[-2000:]}{result.stderr[-2000:]}"
    return float(match.group(1))


def drawn_ratio(params):
    """Output over input W/L summed from the schematic."""
    _, devices = parse_spice(mirror.spice(params))
    strength = {"XR": 0.0, "XO": 0.0}
    for _, (drain, gate, _, _), _, sizes in devices:
        if gate == "G":
            strength[drain] += float(sizes["W"]) / float(sizes["L"])
    return strength["XO"] / strength["XR"]


# The bias mirrors of the CSA run at their unit currents there. The N:1 mirrors must come out at 1/N.
@pytest.mark.ngspice
@pytest.mark.parametrize("name, current", [
    ("fc_mirror_cc_nfet_w2_l2_1to4", 5e-6), ("fc_mirror_cc_pfet_w2_l2_1to10", 2e-6),
    ("fc_mirror_id_nfet_w3p15_l2_1to5", 5e-6), ("fc_mirror_cc_pfet_w10p45_l2_2to1", 12.5e-6),
    ("fc_mirror_cc_pfet_w2_l2_6to1", 5e-6 / 6),
])
def test_simulated_ratio_matches_drawn(tmp_path, name, current):
    params = next(cell for cell in LIBRARY if cell.name == name)
    assert drawn_ratio(params) == pytest.approx(params.gain, rel=1e-9)
    assert ngspice_ratio(params, tmp_path, current) / drawn_ratio(params) == pytest.approx(1, abs=0.02)


def test_drawn_ratio_of_inverse_mirror():
    assert drawn_ratio(make(style="interdigitated", ratio="16:1")) == pytest.approx(1 / 16)
