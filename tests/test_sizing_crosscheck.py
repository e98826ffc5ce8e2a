import math

import numpy as np
import pytest

from frontcells.sizing import crosscheck, spice

TEST_POINT = {"fingers": 100, "finger_w": 10.0, "l": 0.5, "id": 220e-6,
              "cascode_w": 10.0, "cascode_l": 0.15, "cascode_fingers": 20}
SMALL_POINT = {"fingers": 2, "finger_w": 10.0, "l": 0.5, "id": 220e-6,
               "cascode_w": 10.0, "cascode_l": 0.15, "cascode_fingers": 1}
GM_AGREEMENT = 0.02
FLATNESS = 1.10
WHITE_BAND = (1e7, 1e8)


def density_at(point, frequency):
    return float(np.interp(math.log(frequency), np.log(point["frequency"]), point["sv"]))


@pytest.fixture(scope="module")
def tt_hot(tmp_path_factory):
    folder = tmp_path_factory.mktemp("crosscheck_tt_hot")
    return crosscheck.device_point(spice.corner("tt_hot"), folder=folder, **TEST_POINT)


# TEST POINT

@pytest.mark.ngspice
def test_tt_hot_point(tt_hot):
    point = tt_hot
    print()
    for name in ("vg", "vc", "vds", "id", "gm", "gm_op", "c_in", "cgg_op", "miller"):
        print(f"{name:8s} {point[name]:.5g}")
    for frequency in (10.0, 1e3, 1e5, 1e7, 1e8):
        print(f"sv {frequency:8.0e} Hz  {density_at(point, frequency):.4g} V2/Hz")

    assert abs(point["gm"] - point["gm_op"]) <= GM_AGREEMENT * point["gm_op"]
    assert point["c_in"] > point["cgg_op"]
    assert 0.3 < point["vds"] < 0.7
    assert density_at(point, 10.0) > density_at(point, 1e7)
    assert len(point["frequency"]) >= 81 and len(point["sv"]) == len(point["frequency"])
    assert point["sv_m1"].shape == point["sv"].shape


@pytest.mark.ngspice
@pytest.mark.xfail(strict=False, reason="the model's flicker tail (slope near 0.84) still adds about 11% "
                                        "at 10 MHz, so sv falls by more than 10% up to 100 MHz")
def test_tt_hot_white_floor(tt_hot):
    band = (tt_hot["frequency"] >= WHITE_BAND[0]) & (tt_hot["frequency"] <= WHITE_BAND[1])
    density = tt_hot["sv"][band]
    assert band.sum() >= 11
    assert density.max() / density.min() <= FLATNESS


# ARGUMENTS

@pytest.fixture
def no_run(monkeypatch):
    def refuse(*args, **kwargs):
        raise AssertionError("ngspice was started")
    monkeypatch.setattr(spice, "run", refuse)


@pytest.mark.parametrize("change", [
    {"id": 0.0}, {"id": -1e-6}, {"id": float("nan")},
    {"fingers": 0}, {"fingers": 2.5}, {"fingers": True},
    {"cascode_fingers": 0},
    {"finger_w": 0.41}, {"cascode_w": 0.41},
    {"l": 0.14}, {"cascode_l": 0.14}, {"l": 20.3}, {"cascode_l": 20.3},
])
def test_refused_before_run(no_run, tmp_path, change):
    with pytest.raises(ValueError):
        crosscheck.device_point(spice.corner("tt_hot"), folder=tmp_path, **{**SMALL_POINT, **change})
    assert not any(tmp_path.iterdir())


def test_limits_accepted():
    crosscheck.check_arguments(1, 0.42, 0.15, 1e-12, 0.42, 0.15, 1)
    crosscheck.check_arguments(1, 0.42, 20.2, 1e-12, 0.42, 20.2, 1)


def test_unknown_kit(no_run, tmp_path):
    with pytest.raises(spice.SpiceError, match="nokit"):
        crosscheck.device_point(spice.corner("tt_hot"), folder=tmp_path, kit="nokit", **SMALL_POINT)


def test_deck_instances():
    text = crosscheck.deck(spice.corner("tt_hot"), **TEST_POINT)
    lines = text.splitlines()
    assert sum(line.startswith("XM1_") for line in lines) == 100
    assert sum(line.startswith("XM1C_") for line in lines) == 20
    assert sum(line.startswith("XN_") for line in lines) == 100
    assert "set num_threads=1" in lines
    assert " m=" not in text.lower()


# RESULTS FROM A STAND-IN RUNNER

def spectrum_text(rows=None):
    frequency = 10.0 ** (np.arange(81) / 10.0)
    amplitude = np.sqrt(6.6e-18 + 6e-13 / frequency)
    table = np.column_stack([frequency, amplitude, amplitude * 4e-3])
    if rows is not None:
        table = table[:rows]
    return "frequency inoise_spectrum onoise_spectrum\n" + "\n".join(" ".join(f"{v:.8e}" for v in row)
                                                                     for row in table) + "\n"


def printed(fingers=2, **changes):
    values = {"vg": [0.53], "vc": [1.14], "vds": [0.5], "id_op": [220e-6], "gm_ac": [4.18e-3],
              "c_in": [2.77e-12], "miller": [0.87], "finger_gm": [1.0e-3, 3.2e-3][:fingers],
              "finger_cgg": [0.9e-12, 1.1e-12][:fingers], "done": [1.0]}
    values.update(changes)
    return values


def stand_in(monkeypatch, values, noise=None, noise_m1=None):
    noise = spectrum_text() if noise is None else noise
    noise_m1 = spectrum_text() if noise_m1 is None else noise_m1

    def run(deck, folder, name="run"):
        if noise is not False:
            (folder / crosscheck.NOISE_FILE).write_text(noise)
        if noise_m1 is not False:
            (folder / crosscheck.NOISE_M1_FILE).write_text(noise_m1)
        return values
    monkeypatch.setattr(spice, "run", run)


def small_point(tmp_path):
    return crosscheck.device_point(spice.corner("tt_hot"), folder=tmp_path, **SMALL_POINT)


def test_stand_in_point(monkeypatch, tmp_path):
    stand_in(monkeypatch, printed())
    point = small_point(tmp_path)
    assert point["gm_op"] == pytest.approx(4.2e-3)
    assert point["cgg_op"] == pytest.approx(2.0e-12)
    assert point["sv"][-1] == pytest.approx(6.6e-18 + 6e-21)
    assert len(point["frequency"]) == 81


@pytest.mark.parametrize("ratio, passes", [(1.0049, True), (1.0051, False), (0.9951, True), (0.9949, False)])
def test_current_limit(monkeypatch, tmp_path, ratio, passes):
    stand_in(monkeypatch, printed(id_op=[220e-6 * ratio]))
    if passes:
        small_point(tmp_path)
    else:
        with pytest.raises(crosscheck.CrosscheckError, match="search reached"):
            small_point(tmp_path)


@pytest.mark.parametrize("vds, passes", [(0.509, True), (0.511, False), (0.491, True), (0.489, False)])
def test_drain_limit(monkeypatch, tmp_path, vds, passes):
    stand_in(monkeypatch, printed(vds=[vds]))
    if passes:
        small_point(tmp_path)
    else:
        with pytest.raises(crosscheck.CrosscheckError, match="drain"):
            small_point(tmp_path)


@pytest.mark.parametrize("values, noise, noise_m1", [
    (printed(done=[]), None, None),
    ({key: value for key, value in printed().items() if key != "done"}, None, None),
    (printed(gm_ac=[float("nan")]), None, None),
    (printed(c_in=[float("inf")]), None, None),
    (printed(gm_ac=[-4.18e-3]), None, None),
    (printed(c_in=[2.77e-12, 2.77e-12]), None, None),
    (printed(finger_gm=[1.0e-3]), None, None),
    (printed(finger_cgg=[0.9e-12, float("nan")]), None, None),
    (printed(), "frequency inoise_spectrum onoise_spectrum\n1 2 x\n", None),
    (printed(), None, "garbled\n"),
    (printed(), spectrum_text(rows=70), None),
    (printed(), None, spectrum_text(rows=80)),
    (printed(), False, None),
    (printed(), None, False),
], ids=["done_empty", "done_missing", "gm_nan", "c_in_inf", "gm_negative", "c_in_twice", "finger_short",
        "finger_nan", "noise_garbled", "noise_m1_garbled", "noise_short", "noise_m1_short", "noise_missing",
        "noise_m1_missing"])
def test_garbled_output(monkeypatch, tmp_path, values, noise, noise_m1):
    stand_in(monkeypatch, values, noise, noise_m1)
    with pytest.raises(crosscheck.CrosscheckError):
        small_point(tmp_path)


def test_stale_spectrum_removed(monkeypatch, tmp_path):
    (tmp_path / crosscheck.NOISE_FILE).write_text(spectrum_text())
    stand_in(monkeypatch, printed(), noise=False)
    with pytest.raises(crosscheck.CrosscheckError, match="not written"):
        small_point(tmp_path)


@pytest.mark.ngspice
def test_failing_deck(monkeypatch, tmp_path):
    broken = "* broken bench\nVG g 0 0.5\nXM1 d g 0 0 nokit_nfet W=1 L=1\n.control\nop\necho done = 1\n.endc\n.end\n"
    monkeypatch.setattr(crosscheck, "deck", lambda *args, **kwargs: broken)
    with pytest.raises(spice.SpiceError, match="ngspice failed"):
        small_point(tmp_path)


@pytest.mark.ngspice
def test_current_out_of_reach(tmp_path):
    point = {**SMALL_POINT, "fingers": 1, "finger_w": 0.42, "id": 2e-3}
    with pytest.raises(crosscheck.CrosscheckError, match="did not reach"):
        crosscheck.device_point(spice.corner("tt_hot"), folder=tmp_path, **point)
