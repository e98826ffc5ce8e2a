import tomllib

import pytest

from frontcells.sizing import design, note, params

POINT = note.POINT


@pytest.fixture(scope="module")
def point():
    return tomllib.loads(POINT.read_text())


def test_point_holds_every_device(point):
    assert set(point) == {"m1", "m1c", "m2", "sink", "mb", "ib", "reset", "cf"}


def test_input_device_is_inside_the_sweep(point):
    fingers = point["m1"]["fingers"]
    assert design.M1_FINGERS[0] <= fingers <= design.M1_FINGERS[-1]
    assert point["m1"]["l"] in design.M1_LENGTHS
    assert point["m1"]["id"] <= design.m1_current_max() * (1 + 1e-9)


def test_long_devices_stay_in_the_simulated_bins(point):
    for name in ("mb", "reset", "m2", "sink"):
        assert 0.15 <= point[name]["l"] <= 20.0
    assert not (point["mb"]["w"] <= 0.42 and point["mb"]["l"] >= 20.0)


def test_reset_is_small_and_near_the_ratio(point):
    assert point["reset"]["w"] / point["reset"]["l"] == pytest.approx(design.RESET_RATIO, rel=1e-9)
    assert point["reset"]["well"] in ("vdd", "out")


def test_spread_of_ib_brackets_its_nominal(point):
    ib = point["ib"]
    assert ib["low"] < ib["nominal"] < ib["high"]
    assert ib["low"] == pytest.approx(ib["nominal"] * (1 - ib["spread"]), rel=1e-3)
    assert ib["high"] == pytest.approx(ib["nominal"] * (1 + ib["spread"]), rel=1e-3)


def test_largest_cf_stays_under_its_bound(point):
    kit = params.load()
    side, unit = design.mim_unit(kit)
    cf = point["cf"]
    assert cf["unit_side"] == side
    assert (cf["cf0_units"] + sum(cf["bit_units"])) * cf["unit"] <= design.CF_MAX
    assert cf["cinj_units"] * cf["unit"] * 1.25 >= 50e-15 * 0.999  # qfull with a step of at most 1.25 V
