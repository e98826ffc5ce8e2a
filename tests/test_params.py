import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from frontcells.layout.params import (
    FINGERS_MAX, L_MAX, L_MIN, W_MAX, W_MIN, ParameterError, load_library, pair_params)

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
KIT_COMBINED = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
TOOL_TIMEOUT = 120


W_PAST = round(W_MAX + 0.01, 2)
L_PAST = round(L_MAX + 0.01, 2)

BASE = {
    "name": "fc_pair_test",
    "style": "interdigitated",
    "device": "nfet_01v8",
    "w": 2.0,
    "l": 1.0,
    "fingers": 4,
}


def with_values(**changes):
    params = dict(BASE)
    params.update(changes)
    return params


def without(key):
    return {name: value for name, value in BASE.items() if name != key}


# LIMITS, JUST INSIDE

@pytest.mark.parametrize("changes", [
    {"w": 0.42},
    {"w": W_MAX},
    {"w": int(W_MAX)},
    {"l": 0.15},
    {"l": 20.0},
    {"l": 20.2},
    {"l": L_MAX},
    {"w": 4.35, "l": 0.33},
    {"fingers": 1},
    {"fingers": FINGERS_MAX},
    {"fingers": 3},
    {"style": "common_centroid", "fingers": 2},
    {"style": "common_centroid", "fingers": FINGERS_MAX},
    {"device": "pfet_01v8"},
    {"kit": "sky130"},
    {"name": "fc_0_pair_9"},
], ids=repr)
def test_accepts_values_inside_limits(changes):
    checked = pair_params(with_values(**changes))
    for key, value in changes.items():
        assert getattr(checked, key) == value


def test_returns_rounded_floats_and_default_kit():
    checked = pair_params(with_values(w=2, l=0.5))
    assert isinstance(checked.w, float) and checked.w == 2.0
    assert checked.l == 0.5
    assert checked.kit == "sky130"
    assert checked.well == "psub"
    assert pair_params(with_values(device="pfet_01v8")).well == "nwell"


# LIMITS, JUST PAST

@pytest.mark.parametrize("changes, fragment", [
    ({"w": 0.41}, "w 0.41 um is outside"),
    ({"w": W_PAST}, f"w {W_PAST} um is outside"),
    ({"w": 0.0}, "is outside"),
    ({"w": -2.0}, "is outside"),
    ({"l": 0.14}, "l 0.14 um is outside"),
    ({"l": L_PAST}, f"l {L_PAST} um is outside"),
    ({"w": 0.425}, "multiple of 0.01"),
    ({"w": 2.005}, "multiple of 0.01"),
    ({"l": 0.155}, "multiple of 0.01"),
    ({"l": 1.001}, "multiple of 0.01"),
    ({"fingers": 0}, "fingers 0 is outside"),
    ({"fingers": -1}, "fingers -1 is outside"),
    ({"fingers": FINGERS_MAX + 1}, f"fingers {FINGERS_MAX + 1} is outside"),
    ({"style": "common_centroid", "fingers": 3}, "even finger count"),
    ({"style": "common_centroid", "fingers": 1}, "even finger count"),
], ids=repr)
def test_rejects_values_past_limits(changes, fragment):
    with pytest.raises(ParameterError, match=fragment) as error:
        pair_params(with_values(**changes))
    assert "fc_pair_test" in str(error.value)


def test_limits():
    assert (W_MIN, W_MAX, L_MIN, L_MAX, FINGERS_MAX) == (0.42, 100.0, 0.15, 20.2, 16)


@pytest.mark.parametrize("key, inside, past", [("w", 100.0, 100.01), ("l", 20.2, 20.21)])
def test_largest_size(key, inside, past):
    assert getattr(pair_params(with_values(**{key: inside})), key) == inside
    with pytest.raises(ParameterError, match=f"{key} {past} um is outside"):
        pair_params(with_values(**{key: past}))


def combined_bins(device):
    """(lmin, lmax, wmin, wmax) of every bin of a device in the combined library, in um."""
    text = (KIT_COMBINED / "continuous/models_fet.spice").read_text().replace("\n+", " ")
    start = text.index(f".subckt  sky130_fd_pr__{device}  ")
    body = text[start:text.index(".ends", start)]
    number = r"([-+\d.eE]+)"
    lengths = re.findall(rf"lmin\s*=\s*{number}\s+lmax\s*=\s*{number}", body)
    widths = re.findall(rf"wmin\s*=\s*{number}\s+wmax\s*=\s*{number}", body)
    assert lengths and len(lengths) == len(widths), f"no bins read for {device}"
    return [tuple(1e6 * float(value) for value in (*l, *w)) for l, w in zip(lengths, widths)]


@pytest.mark.parametrize("device", ["nfet_01v8", "pfet_01v8"])
def test_limits_are_bins_of_the_simulated_models(device):
    bins = combined_bins(device)
    assert min(b[0] for b in bins) == pytest.approx(L_MIN)
    assert max(b[1] for b in bins) == pytest.approx(L_MAX)
    assert min(b[2] for b in bins) == pytest.approx(W_MIN)
    assert max(b[3] for b in bins) >= W_MAX


@pytest.mark.parametrize("length, found", [(L_MAX, True), (round(L_MAX + 0.01, 2), False)])
def test_ngspice_finds_a_model_up_to_the_bound(tmp_path, length, found):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    deck = "\n".join([
        "* model bound", f'.lib "{KIT_COMBINED / "sky130.lib.spice"}" tt',
        f"X1 d g 0 0 sky130_fd_pr__nfet_01v8 L={length} W=2 nf=1",
        f"X2 0 g d d sky130_fd_pr__pfet_01v8 L={length} W=2 nf=1",
        "VD d 0 1.8", "VG g 0 0.9", ".control", "op", "print i(vd)", ".endc", ".end", ""])
    (tmp_path / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=TOOL_TIMEOUT)
    output = result.stdout + result.stderr
    assert ("could not find a valid modelname" in output) != found, output[-2000:]
    assert ("i(vd) = " in output) == found, output[-2000:]


# NAMES AND CHOICES

@pytest.mark.parametrize("device", ["nfet_05v0_nvt", "nfet_lvt", "sky130_fd_pr__nfet_01v8", "NFET_01V8", ""])
def test_rejects_unknown_device(device):
    with pytest.raises(ParameterError, match="device .* is not one of"):
        pair_params(with_values(device=device))


@pytest.mark.parametrize("style", ["centroid", "Interdigitated", "common-centroid", ""])
def test_rejects_unknown_style(style):
    with pytest.raises(ParameterError, match="style .* is not one of"):
        pair_params(with_values(style=style))


def test_rejects_other_kit():
    with pytest.raises(ParameterError, match="kit 'nokit' is not supported"):
        pair_params(with_values(kit="nokit"))


@pytest.mark.parametrize("name", ["pair_a", "FC_PAIR", "fc_Pair", "fc_pair-a", "fc_pair a", "fc_", "", 7])
def test_rejects_bad_cell_name(name):
    with pytest.raises(ParameterError, match="cell name"):
        pair_params(with_values(name=name))


# A name with a line break would split the Tcl command that creates the cell.
def test_rejects_cell_name_with_trailing_newline():
    with pytest.raises(ParameterError, match="cell name"):
        pair_params(with_values(name="fc_pair_test\n"))


@pytest.mark.parametrize("key", ["width", "W", "nf", "kit_name"])
def test_rejects_unknown_key(key):
    params = with_values()
    params[key] = 1
    with pytest.raises(ParameterError, match=f"unknown parameter.*{key}"):
        pair_params(params)


# MISSING PARAMETERS

@pytest.mark.parametrize("key", sorted(BASE))
def test_missing_parameter_is_named(key):
    with pytest.raises(ParameterError, match=key):
        pair_params(without(key))


@pytest.mark.parametrize("key", ["w", "l", "name", "style", "device", "fingers"])
def test_missing_parameter_is_reported_missing(key):
    with pytest.raises(ParameterError, match="missing"):
        pair_params(without(key))


# GARBLED VALUES

@pytest.mark.parametrize("changes, fragment", [
    ({"w": "2u"}, "'w' must be a number"),
    ({"l": "1"}, "'l' must be a number"),
    ({"w": True}, "'w' must be a number"),
    ({"w": None}, "'w' must be a number"),
    ({"l": [1.0]}, "'l' must be a number"),
    ({"w": math.nan}, "'w' is not finite"),
    ({"l": math.nan}, "'l' is not finite"),
    ({"w": math.inf}, "'w' is not finite"),
    ({"l": -math.inf}, "'l' is not finite"),
    ({"fingers": True}, "fingers must be an integer"),
    ({"fingers": False}, "fingers must be an integer"),
    ({"fingers": 4.0}, "fingers must be an integer"),
    ({"fingers": "4"}, "fingers must be an integer"),
], ids=repr)
def test_rejects_garbled_value(changes, fragment):
    with pytest.raises(ParameterError, match=fragment) as error:
        pair_params(with_values(**changes))
    assert "fc_pair_test" in str(error.value)


@pytest.mark.parametrize("params", [[("name", "fc_pair_test")], "fc_pair_test", None, 4])
def test_rejects_parameter_set_that_is_not_a_table(params):
    with pytest.raises(ParameterError, match="must be a table"):
        pair_params(params)


def test_parameter_error_is_value_error():
    assert issubclass(ParameterError, ValueError)


# LIBRARY FILE

def test_loads_shipped_library():
    cells = load_library(ROOT / "frontcells/layout/library.toml")
    assert len(cells) >= 1
    assert len({cell.name for cell in cells}) == len(cells)


def test_loads_extra_cases():
    cells = load_library(CASES / "pairs_extra.toml")
    assert [cell.fingers for cell in cells] == [2, 1, 16, 6]


@pytest.mark.parametrize("file, fragment", [
    ("library_garbled.toml", "not valid TOML"),
    ("library_no_pair.toml", "unknown table\\(s\\) cell"),
    ("library_duplicate.toml", "names a cell twice"),
    ("library_bad_entry.toml", "even finger count"),
])
def test_rejects_bad_library_case(file, fragment):
    with pytest.raises(ParameterError, match=fragment):
        load_library(CASES / file)


def test_rejects_missing_library(tmp_path):
    with pytest.raises(ParameterError, match="is missing"):
        load_library(tmp_path / "absent.toml")


@pytest.mark.parametrize("text, fragment", [
    ("", "holds no cell"),
    ("pair = []\n", "holds no cell"),
    ("pair = \"fc_pair_test\"\n", "must be an array of tables"),
    ("[pair]\nname = \"fc_pair_test\"\n", "must be an array of tables"),
    ("pair = [1, 2]\n", "must be a table"),
    ("[[pair]]\nname = \"fc_pair_test\"\nw = 2.0\nw = 3.0\n", "not valid TOML"),
    ("[[pair]]\nname = \"fc_pair_test\"\nw = 2u\n", "not valid TOML"),
    ("[[pair]]\nname = \"fc_pair_test\"\nstyle = \"interdigitated\"\ndevice = \"nfet_01v8\"\n"
     "w = nan\nl = 1.0\nfingers = 4\n", "not finite"),
], ids=["empty", "empty array", "string", "single table", "array of numbers", "repeated key",
        "unit suffix", "nan"])
def test_rejects_garbled_library_text(tmp_path, text, fragment):
    path = tmp_path / "library.toml"
    path.write_text(text)
    with pytest.raises(ParameterError, match=fragment):
        load_library(path)


def test_rejects_library_that_is_not_utf8(tmp_path):
    path = tmp_path / "library.toml"
    path.write_bytes(b"\xff\xfe[[pair]]\nname = \"fc_pair_test\"\n")
    with pytest.raises(ParameterError):
        load_library(path)


def test_rejects_library_path_that_is_a_folder(tmp_path):
    with pytest.raises(ParameterError):
        load_library(tmp_path)


# Every pair draws a finger cell NAME_finger, and the build writes all cells into one mag folder.
def test_rejects_name_of_another_cell_finger():
    with pytest.raises(ParameterError, match="fc_pair_a_finger is the unit cell of another cell"):
        load_library(CASES / "library_finger_clash.toml")


@pytest.mark.parametrize("file", ["library_mim_unit_clash.toml", "library_mim_unit_clash_reversed.toml"],
                         ids=["array first", "unit name first"])
def test_rejects_name_of_another_array_unit(tmp_path, file):
    text = (CASES / file).read_text()
    with pytest.raises(ParameterError, match="fc_a_unit is the unit cell of another cell"):
        load_library(CASES / file)
    for index, entry in enumerate(text.split("\n\n")):
        alone = tmp_path / f"alone{index}.toml"
        alone.write_text(entry)
        assert len(load_library(alone)) == 1
