import math
import os
import stat

import numpy as np
import pytest
from scipy.integrate import solve_ivp

from frontcells.sizing import reset, spice
from frontcells.sizing.reset import ReturnError, least_ir, return_check, return_time_formula, settle_time, slope_at

CF = 220e-15
Q = 50e-15
IB = 5e-9
RESET = {"reset_w": 2.0, "reset_l": 5.0, "well": "vdd"}
SINK = {"mb_w": 0.5, "mb_l": 10.0, "mb_count": 8}
AGREEMENT = 0.25
STEP_AGREEMENT = 0.02


def integrated_return(cf, ir, q, slope):
    start = q / cf

    def band(time, x):
        return x[0] - start * reset.BAND
    band.terminal = True

    solution = solve_ivp(lambda time, x: [-ir * (1 - math.exp(-x[0] / slope)) / cf], (0, 1.0), [start],
                         events=band, rtol=1e-10, atol=start * 1e-12, method="LSODA")
    assert solution.t_events[0].size == 1
    return float(solution.t_events[0][0])


# FORMULA

@pytest.mark.parametrize("ir, slope", [(4.9e-9, 0.031), (4.4e-9, 0.062), (1e-9, 0.2), (5e-9, 0.004), (5e-9, 0.0038)])
def test_formula_matches_a_direct_integration(ir, slope):
    formula = return_time_formula(CF, ir, Q, slope)
    integrated = integrated_return(CF, ir, Q, slope)
    assert formula == pytest.approx(integrated, rel=0.005)


def test_small_step_decays_as_one_time_constant():
    slope = 0.04
    tiny = 1e-4 * CF * slope
    assert return_time_formula(CF, 5e-9, tiny, slope) == pytest.approx(CF * slope / 5e-9 * math.log(100), rel=1e-4)


@pytest.mark.parametrize("slope", [1e-4, 1e-6])
def test_large_step_slews_at_the_reset_current(slope):
    time = return_time_formula(CF, 5e-9, Q, slope)
    assert math.isfinite(time)
    assert time == pytest.approx((1 - reset.BAND) * Q / 5e-9, rel=1e-3)


def test_formula_scales_as_one_over_the_current():
    assert return_time_formula(CF, 2.5e-9, Q, 0.05) == pytest.approx(2 * return_time_formula(CF, 5e-9, Q, 0.05), rel=1e-12)


@pytest.mark.parametrize("slope", [0.031, 0.05, 0.062])
@pytest.mark.parametrize("limit", [20e-6, 5e-6])
def test_least_current_round_trips(slope, limit):
    current = least_ir(CF, Q, slope, limit)
    assert return_time_formula(CF, current, Q, slope) == pytest.approx(limit, rel=1e-12)
    assert return_time_formula(CF, current * 0.999, Q, slope) > limit
    assert return_time_formula(CF, current * 1.001, Q, slope) < limit


@pytest.mark.parametrize("arguments", [
    (0.0, IB, Q, 0.05),
    (CF, 0.0, Q, 0.05),
    (CF, IB, -Q, 0.05),
    (CF, IB, 0.0, 0.05),
    (CF, IB, Q, 0.0),
    (CF, IB, Q, -0.05),
    (float("nan"), IB, Q, 0.05),
    (CF, float("nan"), Q, 0.05),
    (CF, IB, Q, float("nan")),
    (CF, float("inf"), Q, 0.05),
    (CF, IB, float("inf"), 0.05),
    (CF, IB, Q, "0.05"),
    (CF, IB, None, 0.05),
    (5e-324, IB, Q, 0.05),
])
def test_formula_refuses_bounds(arguments):
    with pytest.raises(ValueError):
        return_time_formula(*arguments)


def test_formula_accepts_values_just_past_zero():
    assert math.isfinite(return_time_formula(1e-18, 1e-15, 1e-20, 1e-6))


@pytest.mark.parametrize("limit", [0.0, -20e-6, float("nan"), float("inf")])
def test_least_current_refuses_bounds(limit):
    with pytest.raises(ValueError):
        least_ir(CF, Q, 0.05, limit)


# RETURN FROM A WAVEFORM

def decay(time, start, height, tau):
    return np.where(time < start, 0.0, -height * np.exp(-(time - start) / tau))


def test_return_of_an_exponential_decay():
    time = np.linspace(0, 50e-6, 50001)
    out = 1.0 + decay(time, 1e-6, 0.2, 4e-6)
    returned, reached = settle_time(time, out, 1.0, 0.002, 1e-6)
    assert reached
    assert returned == pytest.approx(4e-6 * math.log(100), rel=1e-4)


@pytest.mark.parametrize("late, early", [(30e-6, 10e-6), (10e-6, 30e-6)])
def test_return_follows_the_last_excursion(late, early):
    time = np.linspace(0, 50e-6, 5001)
    out = np.ones_like(time)
    for at, height in ((late, 0.004), (early, 0.003)):
        out[np.abs(time - at) < 0.5e-6] -= height
    returned, reached = settle_time(time, out, 1.0, 0.002, 1e-6)
    assert reached
    assert returned == pytest.approx(max(late, early) + 0.5e-6 - 1e-6, abs=2e-8)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_band_counts_excursions_either_way(sign):
    time = np.linspace(0, 10e-6, 1001)
    out = np.ones_like(time)
    out[(time > 4e-6) & (time < 5e-6)] += sign * 0.003
    returned, reached = settle_time(time, out, 1.0, 0.002, 1e-6)
    assert reached and returned > 3.9e-6


def test_edge_of_the_band_counts_as_inside():
    time = np.array([0.0, 1e-6, 2e-6, 3e-6, 4e-6])
    inside = np.array([0.0, 0.0, -0.002, -0.002, 0.0])
    past = inside.copy()
    past[3] = -0.002 * (1 + 1e-9)
    assert settle_time(time, inside, 0.0, 0.002, 1e-6) == (0.0, True)
    assert settle_time(time, past, 0.0, 0.002, 1e-6)[0] > 2e-6


def test_band_never_reached_gives_the_end_of_the_window():
    time = np.linspace(0, 10e-6, 101)
    out = 1.0 + decay(time, 1e-6, 0.2, 40e-6)
    returned, reached = settle_time(time, out, 1.0, 0.002, 1e-6)
    assert not reached
    assert returned == pytest.approx(9e-6)


# SLOPE FROM A SWEEP

def sweep(slope, baseline=0.9, target=4.9e-9):
    source = np.arange(0.6, 1.6, 0.001)
    return source, target * np.exp((source - baseline) / slope)


@pytest.mark.parametrize("slope", [0.031, 0.062])
def test_slope_of_an_exponential(slope):
    found, baseline = slope_at(*sweep(slope), 4.9e-9)
    assert found == pytest.approx(slope, rel=1e-6)
    assert baseline == pytest.approx(0.9, abs=1e-6)


@pytest.mark.parametrize("baseline", [0.55, 1.65])
def test_slope_refuses_a_current_outside_the_sweep(baseline):
    with pytest.raises(ReturnError):
        slope_at(*sweep(0.05, baseline), 4.9e-9)


def test_slope_refuses_a_falling_current():
    source, current = sweep(0.05)
    current[295:305] = current[295:305][::-1]
    with pytest.raises(ReturnError):
        slope_at(source, current, 4.9e-9)


# READING NGSPICE OUTPUT

@pytest.mark.parametrize("text", [
    "",
    "time v(out) i(vrd)\n",
    "time v(out)\n0 1\n1e-9 1\n",
    "time v(out) i(vrd)\n0 1 1e-9\n1e-9 garbage 1e-9\n",
    "time v(out) i(vrd)\n0 1 1e-9\n1e-9 1\n",
    "time v(out) i(vrd)\n0 1 1e-9\n1e-9 nan 1e-9\n",
    "time v(out) i(vrd)\n0 1 1e-9\n1e-9 1 1e-9\n2e-9 1 1e-9\n",
])
def test_garbled_table_is_refused(tmp_path, text):
    path = tmp_path / "return.txt"
    path.write_text(text)
    with pytest.raises(ReturnError):
        reset.read_table(path, 3, 2)


def test_missing_table_is_refused(tmp_path):
    with pytest.raises(ReturnError):
        reset.read_table(tmp_path / "return.txt", 3, 2)


def fake_ngspice(folder, script):
    folder.mkdir()
    path = folder / "ngspice"
    path.write_text("#!/bin/sh\n" + script)
    path.chmod(path.stat().st_mode | stat.S_IXUSR)
    return f"{folder}{os.pathsep}{os.environ.get('PATH', '')}"


@pytest.mark.parametrize("script", [
    "exit 0\n",
    "echo 'points = 3'\n",
    "printf 'v-sweep i(vd)\\n0.6 garbage\\n' > slope.txt\necho 'points = 1'\n",
    "printf 'v-sweep i(vd)\\n0.6 1e-12\\n0.7 1e-11\\n' > slope.txt\necho 'points = nan'\n",
    "printf 'v-sweep i(vd)\\n0.6 1e-12\\n0.7 1e-11\\n' > slope.txt\necho 'points = 2'\n",
    "echo 'Error: no such vector'\nexit 1\n",
])
def test_empty_or_garbled_run_raises(tmp_path, monkeypatch, script):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path / "bin", script))
    with pytest.raises(spice.SpiceError):
        return_check("tt_hot", CF, IB, **RESET, **SINK, folder=tmp_path / "run")


def test_unknown_kit_raises(tmp_path):
    with pytest.raises(spice.SpiceError):
        return_check("tt_hot", CF, IB, **RESET, **SINK, folder=tmp_path, kit="nokit")


@pytest.mark.parametrize("changes", [
    {"well": "bulk"},
    {"reset_l": 20.01},
    {"mb_l": 20.01},
    {"mb_count": 0},
    {"mb_count": 2.0},
    {"ib": 100e-12},
    {"cf": 0.0},
    {"window_s": float("nan")},
])
def test_bad_arguments_raise_before_a_run(tmp_path, changes):
    arguments = {"cf": CF, "ib": IB, **RESET, **SINK}
    arguments.update(changes)
    with pytest.raises(ValueError):
        return_check("tt_hot", folder=tmp_path, **arguments)
    assert not any(tmp_path.iterdir())


# NGSPICE RUNS

@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    return return_check("tt_hot", CF, IB, **RESET, **SINK, folder=tmp_path_factory.mktemp("reset_return"))


@pytest.mark.ngspice
def test_return_agrees_with_the_formula(typical):
    print(f"tt_hot, n-well on vdd: run {typical['return_s'] * 1e6:.2f} us, formula {typical['formula_s'] * 1e6:.2f} us "
          f"at slope {typical['slope_v'] * 1e3:.1f} mV, baseline {typical['baseline_v']:.4f} V")
    assert typical["reached"]
    assert typical["ir"] == pytest.approx(IB - 100e-12)
    assert typical["step_v"] == pytest.approx(Q / CF, rel=0.05)
    assert typical["baseline_v"] == pytest.approx(typical["slope_baseline_v"], abs=1e-3)
    assert typical["return_s"] == pytest.approx(typical["formula_s"], rel=AGREEMENT)


@pytest.mark.ngspice
def test_half_step_keeps_the_return(typical, tmp_path):
    half = return_check("tt_hot", CF, IB, **RESET, **SINK, folder=tmp_path, step_s=typical["step_s"] / 2)
    print(f"return {typical['return_s'] * 1e6:.3f} us at {typical['step_s'] * 1e9:g} ns, "
          f"{half['return_s'] * 1e6:.3f} us at {half['step_s'] * 1e9:g} ns")
    assert half["return_s"] == pytest.approx(typical["return_s"], rel=STEP_AGREEMENT)
    assert half["step_v"] == pytest.approx(typical["step_v"], rel=STEP_AGREEMENT)
