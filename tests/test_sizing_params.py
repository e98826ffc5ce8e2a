import copy
import json
import math
from pathlib import Path

import numpy as np
import pytest

from frontcells.sizing import params, spice
from frontcells.sizing.params import ParamsError

CASES = Path(__file__).resolve().parent / "cases" / "sizing"
FIGURES = ("noise_excess", "shot_share", "va", "cgg")


@pytest.fixture(scope="module")
def kit():
    return params.load()


@pytest.fixture(scope="module")
def stored():
    return json.loads(params.DEFAULT.read_text())


def write_copy(folder, data, change):
    data = copy.deepcopy(data)
    change(data)
    path = folder / "kit_params.json"
    path.write_text(json.dumps(data))
    return path


def table(data, device="nfet_01v8", corner="tt_hot"):
    return data["devices"][device][corner]


def per_level(device, key, length, level):
    method = {"noise_excess": device.noise_excess, "shot_share": device.shot_share, "va": device.early_voltage,
              "cgg": device.cgg}[key]
    return float(method(length, level))


# LOADING

def test_committed_file_covers_every_locked_corner(kit):
    assert kit.kit == spice.KIT
    for corner in spice.corners():
        for name in params.DEVICES:
            device = kit.device(name, corner.name)
            assert device.corner == corner.name
            assert device.name == name


def test_unknown_kit_is_refused():
    with pytest.raises(ParamsError, match="nokit"):
        params.load(kit="nokit")


def test_file_made_for_another_kit_is_refused(tmp_path, stored):
    path = write_copy(tmp_path, stored, lambda data: data.update(kit="nokit"))
    with pytest.raises(ParamsError, match="nokit"):
        params.load(path)


def test_missing_file_names_the_make_target(tmp_path):
    with pytest.raises(ParamsError, match="make sizing-params"):
        params.load(tmp_path / "kit_params.json")


@pytest.mark.parametrize("name", ["params_not_json.json", "params_list.json"])
def test_garbled_case_files_are_refused(name):
    with pytest.raises(ParamsError):
        params.load(CASES / name)


def test_truncated_file_is_refused(tmp_path):
    text = params.DEFAULT.read_text()
    path = tmp_path / "kit_params.json"
    path.write_text(text[: len(text) // 2])
    with pytest.raises(ParamsError, match="not readable"):
        params.load(path)


def test_empty_file_is_refused(tmp_path):
    path = tmp_path / "kit_params.json"
    path.write_text("")
    with pytest.raises(ParamsError):
        params.load(path)


@pytest.mark.parametrize("device, corner", [("nfet_01v8", "ss_hot"), ("pfet_01v8", "ff_cold")])
def test_removed_corner_is_named(tmp_path, stored, device, corner):
    path = write_copy(tmp_path, stored, lambda data: data["devices"][device].pop(corner))
    with pytest.raises(ParamsError, match=corner):
        params.load(path)


def test_unknown_corner_lookup_is_refused(kit):
    with pytest.raises(ParamsError, match="nocorner"):
        kit.device("nfet_01v8", "nocorner")


def set_value(key, index, value):
    return lambda data: table(data)[key].__setitem__(index, value)


def drop_from_row(key):
    return lambda data: table(data)[key][3].pop()


def add_to_row(key):
    return lambda data: table(data)[key][3].append(1.0)


def swap_lengths(data):
    lengths = table(data, "pfet_01v8", "sf_cold")["l"]
    lengths[4], lengths[5] = lengths[5], lengths[4]


def swap_levels(data):
    data["levels"][0], data["levels"][1] = data["levels"][1], data["levels"][0]


BAD_COPIES = {
    "nan ispec_sq": set_value("ispec_sq", 2, float("nan")),
    "negative ispec_sq": set_value("ispec_sq", 2, -1e-7),
    "zero ispec_sq": set_value("ispec_sq", 2, 0.0),
    "infinite n": set_value("n", 0, float("inf")),
    "short per-length list": lambda data: table(data)["n"].pop(),
    "short row": drop_from_row("cgg"),
    "long row": add_to_row("noise_excess"),
    "negative in a row": lambda data: table(data)["va"][1].__setitem__(2, -1.0),
    "unsorted lengths": swap_lengths,
    "one length": lambda data: table(data).__setitem__("l", [0.15]),
    "no levels": lambda data: data.pop("levels"),
    "unsorted levels": swap_levels,
    "zero level": lambda data: data["levels"].__setitem__(0, 0.0),
    "no cox": lambda data: table(data).pop("cox"),
    "zero mim area": lambda data: data["mim"].__setitem__("area", 0.0),
    "no mim": lambda data: data.pop("mim"),
}


@pytest.mark.parametrize("change", BAD_COPIES.values(), ids=BAD_COPIES.keys())
def test_bad_copy_is_refused(tmp_path, stored, change):
    path = write_copy(tmp_path, stored, change)
    with pytest.raises(ParamsError):
        params.load(path)


SILENT_COPIES = [
    pytest.param(lambda data: data["levels"].__setitem__(3, float("nan")), id="nan level"),
    pytest.param(lambda data: table(data)["l"].__setitem__(0, 0.0), id="zero length",
                 marks=pytest.mark.filterwarnings("ignore:divide by zero:RuntimeWarning")),
    pytest.param(lambda data: table(data)["l"].__setitem__(1, 0.15), id="repeated length"),
    pytest.param(lambda data: data.__setitem__("devices", []), id="devices list"),
    pytest.param(lambda data: table(data)["l"].__setitem__(1, "0.18"), id="length as text"),
]


@pytest.mark.parametrize("change", SILENT_COPIES)
def test_garbled_copy_is_refused(tmp_path, stored, change):
    path = write_copy(tmp_path, stored, change)
    with pytest.raises(ParamsError):
        params.load(path)


# LENGTH INTERPOLATION

@pytest.mark.parametrize("name, corner", [("nfet_01v8", "tt_hot"), ("pfet_01v8", "ss_cold")])
def test_grid_lengths_give_the_stored_figures(kit, stored, name, corner):
    device = kit.device(name, corner)
    data = table(stored, name, corner)
    for index, length in enumerate(data["l"]):
        assert device.n(length) == data["n"][index]
        assert device.n_weak(length) == data["n_weak"][index]
        assert device.ispec_sq(length) == data["ispec_sq"][index]
        assert device.vt0(length) == data["vt0"][index]
        for column, level in enumerate(stored["levels"]):
            assert per_level(device, "noise_excess", length, level) == data["noise_excess"][index][column]
            assert per_level(device, "cgg", length, level) == data["cgg"][index][column]


@pytest.mark.parametrize("name", params.DEVICES)
def test_between_grid_lengths_the_figures_lie_between(kit, stored, name):
    device = kit.device(name, "tt_hot")
    data = table(stored, name, "tt_hot")
    for index in range(len(data["l"]) - 1):
        length = math.sqrt(data["l"][index] * data["l"][index + 1])
        for key in ("n", "n_weak", "ispec_sq", "vt0"):
            low, high = sorted(data[key][index:index + 2])
            assert low <= getattr(device, key)(length) <= high
        for key in FIGURES:
            for column, level in enumerate(stored["levels"]):
                low, high = sorted((data[key][index][column], data[key][index + 1][column]))
                assert low <= per_level(device, key, length, level) <= high


@pytest.mark.parametrize("length", [0.14, 20.3])
def test_lengths_off_the_grid_are_refused(kit, length):
    device = kit.device("nfet_01v8", "tt_hot")
    with pytest.raises(ParamsError, match="outside"):
        device.n(length)
    with pytest.raises(ParamsError, match="outside"):
        device.noise_excess(length, 1.0)


@pytest.mark.parametrize("length", [0.15, 20.0])
def test_grid_ends_are_accepted(kit, length):
    assert kit.device("nfet_01v8", "tt_hot").n(length) > 1.0


def test_nan_length_is_refused(kit):
    with pytest.raises(ParamsError):
        kit.device("nfet_01v8", "tt_hot").n(float("nan"))


# LEVEL INTERPOLATION

@pytest.mark.parametrize("level", [0.0, -1.0, float("nan")])
def test_bad_levels_are_refused(kit, level):
    with pytest.raises(ParamsError, match="not positive"):
        kit.device("nfet_01v8", "tt_hot").noise_excess(0.5, level)


@pytest.mark.parametrize("key", FIGURES)
def test_levels_past_the_ends_are_held(kit, stored, key):
    device = kit.device("pfet_01v8", "tt_hot")
    levels = stored["levels"]
    for length in (0.15, 0.6, 12.0):
        assert per_level(device, key, length, levels[-1] * 10.0) == per_level(device, key, length, levels[-1])
        assert per_level(device, key, length, levels[0] / 10.0) == per_level(device, key, length, levels[0])


def test_between_levels_the_figures_lie_between(kit, stored):
    device = kit.device("nfet_01v8", "ff_hot")
    data = table(stored, "nfet_01v8", "ff_hot")
    levels = stored["levels"]
    for column in range(len(levels) - 1):
        level = math.sqrt(levels[column] * levels[column + 1])
        low, high = sorted(data["cgg"][2][column:column + 2])
        assert low <= per_level(device, "cgg", data["l"][2], level) <= high


def test_missing_flicker_is_filled_from_the_nearest_known_level(tmp_path, stored):
    def blank(data):
        row = table(data)["flicker_k"][0]
        row[0], row[1], row[4] = None, None, None
        alpha = table(data)["flicker_alpha"][0]
        alpha[0], alpha[1], alpha[4] = None, None, None

    path = write_copy(tmp_path, stored, blank)
    device = params.load(path).device("nfet_01v8", "tt_hot")
    row = table(stored)["flicker_k"][0]
    alphas = table(stored)["flicker_alpha"][0]
    levels = stored["levels"]
    length = table(stored)["l"][0]

    for column, source in ((0, 2), (1, 2), (4, 3)):
        k, alpha = device.flicker(length, levels[column])
        assert float(k) == row[source]
        assert float(alpha) == alphas[source]
    assert np.isfinite(device.flicker(length, 0.02)[0])
