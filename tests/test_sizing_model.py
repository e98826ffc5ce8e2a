import math
import tomllib
from types import SimpleNamespace

import numpy as np
import pytest
from scipy.special import lambertw

from frontcells.sizing import csa, design, ekv, enc, extract, matching, params, spice, stack
from frontcells.sizing.spice import CHARGE

UT = 0.0267
TPEAK = 1e-6
FRONT = dict(m1_w=3000.0, m1_l=0.15, m1_id=220e-6, m1c_w=110.0, m1c_l=0.15, m2_w=200.0, m2_l=2.0, sink_w=6.0,
             sink_l=2.0, i_out=25e-6, ib=4.8e-9, reset_w=1.0, reset_l=2.5, well="vdd", mb_w=0.5, mb_l=10.0,
             mb_count=14, cf_unit=20e-15, cf0_units=8)
SERIES = tuple(name for name in csa.TERMS if name not in csa.PARALLEL)


@pytest.fixture(scope="module")
def kit():
    return params.load()


@pytest.fixture(scope="module")
def corner():
    return spice.corner("tt_hot")


@pytest.fixture
def front():
    return csa.Front(**FRONT)


@pytest.fixture
def environment(corner):
    return csa.Environment.of(corner)


@pytest.fixture
def measured():
    return csa.Measured.shot(0.05)


def flat(level, points=81):
    frequency = np.logspace(0, 8, points)
    return frequency, np.full(points, level)


# EKV

@pytest.mark.parametrize("arguments", [
    (0.0, 10.0, 0.15, 1e-6),
    (1e-6, 0.0, 0.15, 1e-6),
    (1e-6, 10.0, 0.0, 1e-6),
    (1e-6, 10.0, 0.15, 0.0),
    (-1e-6, 10.0, 0.15, 1e-6),
    (float("nan"), 10.0, 0.15, 1e-6),
    (1e-6, float("nan"), 0.15, 1e-6),
    (1e-6, 10.0, float("nan"), 1e-6),
    (1e-6, 10.0, 0.15, float("inf")),
])
def test_inversion_refuses_bad_arguments(arguments):
    with pytest.raises(ValueError):
        ekv.inversion(*arguments)


def test_inversion_is_l_over_w_current_over_ispec():
    assert ekv.inversion(2e-6, 10.0, 0.5, 1e-7) == pytest.approx(1.0, rel=1e-12)


def test_efficiency_limits():
    assert float(ekv.efficiency(0.0)) == 1.0
    assert float(ekv.efficiency(1e-8)) == pytest.approx(1.0, rel=1e-7)
    assert float(ekv.efficiency(1e4)) * math.sqrt(1e4) == pytest.approx(1.0, rel=0.01)
    assert float(ekv.efficiency(1.0)) == pytest.approx((math.sqrt(5.0) - 1.0) / 2.0, rel=1e-12)


def test_efficiency_is_continuous_across_its_weak_branch():
    below, above = ekv.efficiency(0.999e-6), ekv.efficiency(1.001e-6)
    assert float(below) == pytest.approx(float(above), rel=1e-8)
    assert float(below) > float(above)


def test_gamma_c_limits():
    assert float(ekv.gamma_c(1e8)) == pytest.approx(2.0 / 3.0, rel=1e-3)
    assert float(ekv.gamma_c(1e-8)) == pytest.approx(0.0, abs=1e-7)
    assert float(ekv.gamma_c_slide(1e6)) == pytest.approx(1.5 ** (-2.0 / 3.0), rel=1e-6)
    assert float(ekv.gamma_c_slide(1e6)) == pytest.approx(0.763, abs=5e-4)


def test_thermal_gamma_limits():
    assert float(ekv.thermal_gamma(1e-9)) == pytest.approx(0.5, rel=1e-6)
    assert float(ekv.thermal_gamma(1e9)) == pytest.approx(2.0 / 3.0, rel=1e-4)


def test_drain_white_is_shot_noise_in_weak_inversion(corner):
    excess = 1.7
    current = 1e-9
    value = ekv.drain_white(current, 1e-6, 1.3, corner.ut, corner.kt, excess)
    assert float(value) == pytest.approx(excess * 2.0 * CHARGE * current, rel=1e-3)


@pytest.mark.parametrize("level", [1e-3, 0.1, 1.0, 30.0, 1e3])
def test_level_for_saturation_inverts_saturation_voltage(level):
    assert ekv.level_for_saturation(ekv.saturation_voltage(level, UT), UT) == pytest.approx(level, rel=1e-9)


def test_saturation_below_four_ut_is_refused():
    with pytest.raises(ValueError, match="weak-inversion floor"):
        ekv.level_for_saturation(4.0 * UT * 0.999, UT)
    assert ekv.level_for_saturation(4.0 * UT * 1.001, UT) > 0.0


def test_saturation_nan_is_refused():
    with pytest.raises(ValueError):
        ekv.level_for_saturation(float("nan"), UT)


# SHAPER WEIGHTS

WEIGHT_CASES = []
for alpha in (1.0, 0.84):
    for index, name in enumerate(("parallel", "series", "flicker")):
        WEIGHT_CASES.append(pytest.param(alpha, index, id=f"{name}-{alpha}"))


@pytest.mark.parametrize("alpha, index", WEIGHT_CASES)
def test_weights_match_the_closed_form(alpha, index):
    numeric = enc.Shaper(TPEAK).weights(alpha)[index]
    closed = enc.closed_form_weights(TPEAK, alpha)[index]
    assert numeric == pytest.approx(closed, rel=1e-6)


def test_long_reset_time_constant_gives_the_ideal_weights():
    ideal = enc.Shaper(TPEAK)
    slow = enc.Shaper(TPEAK, 1e3 * TPEAK)
    for alpha in (1.0, 0.84):
        for numeric, reference in zip(slow.weights(alpha), ideal.weights(alpha)):
            assert numeric == pytest.approx(reference, rel=0.005)
    assert slow.peak()[0] == pytest.approx(ideal.peak()[0], rel=0.005)


def test_ideal_peak_is_one_over_e_at_tpeak():
    value, time = enc.Shaper(TPEAK).peak()
    assert value == pytest.approx(1.0 / math.e, rel=1e-9)
    assert time == pytest.approx(TPEAK, rel=1e-6)


def test_equal_poles_match_a_near_neighbour():
    equal = enc.Shaper(TPEAK, TPEAK).peak()
    near = enc.Shaper(TPEAK, TPEAK * (1.0 + 1e-7)).peak()
    assert near[0] == pytest.approx(equal[0], rel=1e-6)
    assert near[1] == pytest.approx(equal[1], rel=1e-4)


def test_equal_pole_peak_in_closed_form():
    # the equal-pole response in closed form, (t - t^2/(2 tau)) exp(-t/tau)/tau, peaks at (2 - sqrt 2) tau
    time = (2.0 - math.sqrt(2.0)) * TPEAK
    expected = (time - 0.5 * time * time / TPEAK) * math.exp(-time / TPEAK) / TPEAK
    value, found = enc.Shaper(TPEAK, TPEAK).peak()
    assert value == pytest.approx(expected, rel=1e-9)
    assert found == pytest.approx(time, rel=1e-5)


def test_peak_is_continuous_just_past_the_equal_pole_branch():
    equal = enc.Shaper(TPEAK, TPEAK).peak()
    past = enc.Shaper(TPEAK, TPEAK * (1.0 + 1.1e-6)).peak()
    assert past[0] == pytest.approx(equal[0], rel=1e-5)
    assert past[1] == pytest.approx(equal[1], rel=1e-4)


@pytest.mark.parametrize("tau_f", [None, 2e-6, 0.3e-6])
def test_flat_spectra_weigh_as_the_weights(tau_f):
    shaper = enc.Shaper(TPEAK, tau_f)
    parallel, series, _ = shaper.weights(1.0)
    assert shaper.weigh(*flat(3.2e-28)) == pytest.approx(3.2e-28 * parallel, rel=1e-9)
    assert shaper.weigh(*flat(1e-17), kind="series") == pytest.approx(1e-17 * series, rel=1e-9)


def test_parallel_enc_of_shot_noise_by_hand():
    current = 1e-9
    by_hand = math.sqrt(math.e ** 2 * TPEAK / 8.0 * 2.0 * CHARGE * current) / CHARGE
    assert by_hand == pytest.approx(107.38, rel=1e-4)
    shaper = enc.Shaper(TPEAK)
    assert enc.electrons(2.0 * CHARGE * current * shaper.weights()[0]) == pytest.approx(by_hand, rel=1e-6)
    assert enc.electrons(shaper.weigh(*flat(2.0 * CHARGE * current))) == pytest.approx(by_hand, rel=1e-6)


def spectrum_cases():
    centre = 1.0 / (2.0 * math.pi * TPEAK)
    frequency = np.logspace(0, 8, 81)
    density = np.full(81, 1e-27)
    cases = {
        "starts short": (np.geomspace(centre / 100.0 * 1.01, 1e8, 81), density),
        "stops short": (np.geomspace(1.0, centre * 100.0 * 0.99, 81), density),
        "zero density": (frequency, np.where(np.arange(81) == 40, 0.0, density)),
        "negative density": (frequency, -density),
        "nan density": (frequency, np.where(np.arange(81) == 10, np.nan, density)),
        "unsorted": (frequency[::-1].copy(), density),
        "repeated frequency": (np.where(np.arange(81) == 41, frequency[40], frequency), density),
        "few points": (np.logspace(0, 8, 9), np.full(9, 1e-27)),
        "unequal lengths": (frequency, density[:-1]),
    }
    return [pytest.param(*value, id=key) for key, value in cases.items()]


@pytest.mark.parametrize("frequency, density", spectrum_cases())
def test_weigh_refuses_bad_spectra(frequency, density):
    with pytest.raises(ValueError):
        enc.Shaper(TPEAK).weigh(frequency, density)


def test_weigh_accepts_exactly_two_decades():
    centre = 1.0 / (2.0 * math.pi * TPEAK)
    frequency = np.geomspace(centre / 100.0 * 0.99, centre * 100.0 * 1.01, 41)
    assert enc.Shaper(TPEAK).weigh(frequency, np.full(41, 1e-27)) > 0.0


def test_weigh_refuses_another_kind():
    with pytest.raises(ValueError, match="other"):
        enc.Shaper(TPEAK).weigh(*flat(1e-27), kind="other")


@pytest.mark.parametrize("tpeak, tau_f", [(0.0, None), (-1e-6, None), (float("nan"), None), (TPEAK, 0.0),
                                          (TPEAK, -1e-6), (TPEAK, float("inf"))])
def test_shaper_refuses_bad_times(tpeak, tau_f):
    with pytest.raises(ValueError):
        enc.Shaper(tpeak, tau_f)


def test_electrons_refuses_a_negative_variance():
    with pytest.raises(ValueError):
        enc.electrons(-1e-40)
    with pytest.raises(ValueError):
        enc.electrons(float("nan"))
    assert enc.electrons(0.0) == 0.0


# CSA

@pytest.mark.parametrize("change", [
    {"m1_id": 0.0}, {"m1_w": 0.41}, {"m1_l": 0.14}, {"reset_l": 20.5}, {"well": "gnd"}, {"mb_count": 0},
    {"cf0_units": 0}, {"ib": float("nan")}, {"cf_unit": -20e-15}, {"sink_w": 0.41},
], ids=lambda change: "-".join(f"{key}={value}" for key, value in change.items()))
def test_front_refuses_bad_sizes(change):
    with pytest.raises(ValueError):
        csa.Front(**{**FRONT, **change})


@pytest.mark.parametrize("change", [{"m1_w": 0.42}, {"m1_l": 0.15}, {"reset_l": 20.0}, {"well": "out"},
                                    {"mb_count": 1}])
def test_front_accepts_the_limits(change):
    csa.Front(**{**FRONT, **change})


@pytest.mark.parametrize("cd", [0.0, -5e-12, float("nan")])
def test_environment_refuses_bad_detector_capacitance(corner, cd):
    with pytest.raises(ValueError, match="detector"):
        csa.Environment.of(corner, cd=cd)


def test_environment_reads_the_corner(corner, environment):
    assert (environment.cd, environment.ileak, environment.tpeak) == (corner.param("cd"), corner.param("ileak"),
                                                                      corner.param("tpeak"))


def test_reset_current_needs_more_than_the_leakage(front, environment):
    for ib in (environment.ileak, 0.5 * environment.ileak):
        with pytest.raises(ValueError, match="leakage"):
            csa.reset_current(csa.Front(**{**FRONT, "ib": ib}), environment)
    above = csa.Front(**{**FRONT, "ib": environment.ileak * 1.001})
    assert csa.reset_current(above, environment) == pytest.approx(environment.ileak * 1e-3, rel=1e-6)
    assert csa.reset_current(front, environment) == pytest.approx(FRONT["ib"] - environment.ileak, rel=1e-12)


def test_feedback_capacitance_per_code(front):
    assert [front.cf(code) / front.cf_unit for code in front.codes] == [8, 9, 10, 11]


@pytest.mark.parametrize("totals, expected", [
    ((10.0, 11.0, 12.0, 13.0), 3),
    ((13.0, 12.0, 11.0, 10.0), 0),
    ((10.0, 14.0, 12.0, 11.0), 1),
    ((10.0, 12.0, 14.0, 11.0), 2),
    ((10.0, 14.0, 14.0, 11.0), 1),
    ((10.0, 14.0, 14.0 * (1 + 1e-9), 11.0), 2),
    ((12.0, 12.0, 12.0, 12.0), 0),
])
def test_worst_code_takes_the_largest_total(monkeypatch, front, corner, kit, environment, measured, totals, expected):
    monkeypatch.setattr(csa, "terms", lambda *arguments: {"total": np.float64(totals[arguments[-1]])})
    code, result = csa.worst_code(front, corner, kit, environment, measured)
    assert code == expected
    assert result["total"] == totals[expected]


def test_terms_hold_every_name_and_their_quadrature_sum(front, corner, kit, environment, measured):
    result = csa.terms(front, corner, kit, environment, measured, 0)
    for name in csa.TERMS:
        assert np.isfinite(result[name]) and result[name] > 0
    total = math.sqrt(sum(float(result[name]) ** 2 for name in csa.TERMS))
    assert float(result["total"]) == pytest.approx(total, rel=1e-12)


def test_shot_terms_follow_the_square_root_of_their_currents(front, corner, kit, environment, measured):
    for ib in (FRONT["ib"], 4.0 * FRONT["ib"]):
        sized = csa.Front(**{**FRONT, "ib": ib})
        result = csa.terms(sized, corner, kit, environment, measured, 1)
        weight = enc.Shaper(environment.tpeak, result["tau_f"]).weights()[0]
        reset_current = ib - environment.ileak
        assert float(result["mb"]) == pytest.approx(math.sqrt(2.0 * CHARGE * ib * weight) / CHARGE, rel=1e-9)
        assert float(result["reset"]) == pytest.approx(math.sqrt(2.0 * CHARGE * reset_current * weight) / CHARGE,
                                                       rel=1e-9)
        assert float(result["reset"] / result["mb"]) == pytest.approx(math.sqrt(reset_current / ib), rel=1e-9)
        assert float(result["share_reset"]) == pytest.approx(1.0, rel=1e-9)


def test_measured_variance_is_in_proportion_to_current(measured):
    shaper = enc.Shaper(TPEAK, 2e-6)
    for which in ("reset", "mb"):
        assert measured.variance(which, shaper, 6e-9) == pytest.approx(3.0 * measured.variance(which, shaper, 2e-9),
                                                                        rel=1e-12)


def test_measured_refuses_a_bad_slope():
    for slope in (0.0, -0.05, float("nan")):
        with pytest.raises(ValueError):
            csa.Measured.shot(slope)


def test_larger_detector_raises_only_the_series_terms(front, corner, kit, environment, measured):
    double = csa.Environment(2.0 * environment.cd, environment.ileak, environment.tpeak)
    before = csa.terms(front, corner, kit, environment, measured, 2)
    after = csa.terms(front, corner, kit, double, measured, 2)
    for name in SERIES:
        assert float(after[name]) > float(before[name])
    for name in csa.PARALLEL:
        assert float(after[name]) == float(before[name])


# CAPACITIVE MATCHING

def test_matching_checks_pass(kit, corner):
    result = matching.checks(kit, corner)
    assert result["passes"]
    assert result["strong"]["ratio"] == pytest.approx(1.0 / 3.0, rel=design.MATCHING_TOLERANCE)


def test_square_law_fails_the_moderate_cases(monkeypatch, kit, corner):
    monkeypatch.setattr(ekv, "transconductance", ekv.strong_transconductance)
    result = matching.checks(kit, corner)
    assert result["passes"] is False
    assert result["strong"]["passes"]
    for row in result["moderate"]:
        assert not row["passes"]
        assert row["ratio"] == pytest.approx(1.0 / 3.0, rel=0.1)


@pytest.mark.parametrize("c_source, current", [(0.0, 220e-6), (5e-12, 0.0), (-5e-12, 220e-6),
                                               (float("nan"), 220e-6)])
def test_optimum_refuses_bad_arguments(kit, corner, c_source, current):
    with pytest.raises(ValueError):
        matching.optimum(kit.device("nfet_01v8", corner.name), corner, c_source, current, 0.15)


# EXTRACTION FITS

def classic_curve(n=1.3, spec=1e-6, threshold=0.5, off=1e-12):
    gate = np.arange(0.0, 1.8 + 1e-9, 0.0005)
    current = spec * np.log1p(np.exp((gate - threshold) / (2.0 * n * UT))) ** 2 + off
    return gate, current


def charge_curve(n=1.3, spec=1e-6, threshold=0.5, off=1e-12):
    # charge form of the same model, (VG - VT0)/(n UT) = 2q + ln q and IC = q^2 + q, solved with Lambert W
    gate = np.arange(0.0, 1.8 + 1e-9, 0.0005)
    charge = np.real(lambertw(2.0 * np.exp((gate - threshold) / (n * UT)))) / 2.0
    return gate, spec * (charge * charge + charge) + off


@pytest.mark.xfail(strict=False, reason="on the ln^2 curve the fit gives n 1.383 (+6.4 %) and Ispec 1.479 uA "
                                        "(+48 %); fit_curve fits the sqrt(1 + 4 IC) form of gm/I_D, which "
                                        "differs from the ln^2 form in moderate inversion")
def test_fit_recovers_a_classic_ekv_curve():
    n, spec, _, _, _ = extract.fit_curve(*classic_curve(), UT)
    assert n == pytest.approx(1.3, rel=0.03)
    assert spec == pytest.approx(1e-6, rel=0.10)


def test_fit_recovers_a_charge_form_curve():
    n, spec, _, weak_n, rms = extract.fit_curve(*charge_curve(), UT)
    assert n == pytest.approx(1.3, rel=0.03)
    assert spec == pytest.approx(1e-6, rel=0.10)
    assert weak_n == pytest.approx(1.3, rel=0.03)
    assert rms < 0.01


def test_fit_threshold_of_a_charge_form_curve():
    _, _, threshold, _, _ = extract.fit_curve(*charge_curve(), UT)
    assert threshold == pytest.approx(0.5, abs=0.002)


def test_fit_refuses_a_curve_without_an_on_region():
    gate = np.arange(0.0, 1.8 + 1e-9, 0.0005)
    with pytest.raises(extract.ExtractionError):
        extract.fit_curve(gate, np.full(len(gate), 1e-12), UT)


def test_ekv_ic_inverts_efficiency():
    levels = np.geomspace(1e-3, 1e3, 61)
    assert np.allclose(extract.ekv_ic(ekv.efficiency(levels)), levels, rtol=1e-6, atol=0)


def test_gamma_thermal_matches_the_model():
    for level in (1e-6, 0.1, 1.0, 10.0, 1e4):
        assert extract.gamma_thermal(level) == pytest.approx(float(ekv.thermal_gamma(level)), rel=1e-12)
    assert extract.gamma_thermal(1e-9) == pytest.approx(0.5, rel=1e-6)
    assert extract.gamma_thermal(1e9) == pytest.approx(2.0 / 3.0, rel=1e-4)


def flicker_spectrum(k, alpha, white):
    frequency = np.logspace(0, 8, 41)
    return frequency, k / frequency ** alpha + white


@pytest.mark.parametrize("alphas", [(0.84, 1.0), (1.0, 0.84)])
def test_flicker_fit_returns_k_and_alpha(alphas):
    for alpha in alphas:
        frequency, density = flicker_spectrum(1e-12, alpha, 1e-17)
        k, found = extract.flicker_fit(frequency, density, 1e-17)
        assert k == pytest.approx(1e-12, rel=1e-6)
        assert found == pytest.approx(alpha, rel=1e-6)


def test_flicker_fit_gives_none_under_the_white_floor():
    frequency, density = flicker_spectrum(1e-18, 1.0, 1e-17)
    assert extract.flicker_fit(frequency, density, 1e-17) is None


def test_flicker_fit_needs_four_points_above_the_floor():
    white = 1e-17
    frequency = np.logspace(0, 8, 41)

    # flicker is 2.5 white at the fourth frequency (3.98 Hz), so four points stand above 3 white
    k = 2.5 * white * frequency[3]
    assert extract.flicker_fit(frequency, k / frequency + white, white) is not None

    # at 1.5 white only three do
    k = 1.5 * white * frequency[3]
    assert extract.flicker_fit(frequency, k / frequency + white, white) is None


# DESIGN

def mim_capacitance(kit, side):
    return kit.mim_area * (side * 1e-6) ** 2 + kit.mim_perimeter * 4.0 * side * 1e-6


def test_mim_unit_is_the_smallest_on_the_grid_that_reaches_the_target(kit):
    side, value = design.mim_unit(kit)
    assert side / design.MIM_GRID == pytest.approx(round(side / design.MIM_GRID), abs=1e-9)
    assert value == pytest.approx(mim_capacitance(kit, side), rel=1e-12)
    assert value >= design.CF_UNIT_TARGET
    assert mim_capacitance(kit, round(side - design.MIM_GRID, 2)) < design.CF_UNIT_TARGET


@pytest.mark.parametrize("target_side, expected", [(3.0, 3.00), (3.0001, 3.01), (3.0099, 3.01)])
def test_mim_unit_rounds_up(target_side, expected):
    kit = SimpleNamespace(mim_area=design.CF_UNIT_TARGET / (target_side * 1e-6) ** 2, mim_perimeter=0.0)
    assert design.mim_unit(kit)[0] == expected


def test_mim_unit_that_no_side_reaches_is_refused():
    with pytest.raises(ValueError):
        design.mim_unit(SimpleNamespace(mim_area=1e-9, mim_perimeter=0.0))


def test_m1_current_budget():
    with open(spice.LIMITS, "rb") as handle:
        rows = {row["name"]: row for row in tomllib.load(handle)["spec"]}
    supply = rows["supply_current"]["max"] * 1e-6
    assert supply == pytest.approx(350e-6, rel=1e-12)
    expected = supply * (1.0 - 0.10) - design.I_OUT - design.BIAS_BRANCHES
    assert design.m1_current_max() == pytest.approx(expected, rel=1e-12)
    assert design.m1_current_max() == pytest.approx(350e-6 * 0.9 - 25e-6 - 70e-6, rel=1e-12)


def test_m1_current_budget_needs_the_supply_row(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "enc"\nmax = 300\n')
    with pytest.raises(spice.SpiceError, match="supply_current"):
        design.m1_current_max(limits)


# STACK ARGUMENTS

class Reached(Exception):
    pass


@pytest.fixture
def no_runs(monkeypatch):
    calls = []

    def run(*arguments, **keywords):
        calls.append(arguments)
        raise Reached

    monkeypatch.setattr(spice, "run", run)
    monkeypatch.setattr(spice, "header", lambda *arguments, **keywords: "")
    return calls


STACK = {"width": 0.5, "length": 10.0, "count": 14, "current": 4.8e-9}
RESET = {"width": 1.0, "length": 2.5, "well": "vdd", "current": 4.7e-9}


@pytest.mark.parametrize("change", [{"current": 0.0}, {"current": float("nan")}, {"width": 0.41},
                                    {"length": 20.5}, {"length": 0.14}, {"count": 0}])
def test_stack_noise_refuses_before_a_run(no_runs, corner, tmp_path, change):
    arguments = {**STACK, **change}
    with pytest.raises(ValueError):
        stack.stack_noise(corner, arguments["width"], arguments["length"], arguments["count"], arguments["current"],
                          tmp_path / "stack")
    assert no_runs == []
    assert not (tmp_path / "stack").exists()


@pytest.mark.parametrize("change", [{"current": 0.0}, {"current": -4.7e-9}, {"width": 0.41}, {"length": 20.5},
                                    {"length": 0.14}, {"well": "gnd"}])
def test_reset_noise_refuses_before_a_run(no_runs, corner, tmp_path, change):
    arguments = {**RESET, **change}
    with pytest.raises(ValueError):
        stack.reset_noise(corner, arguments["width"], arguments["length"], arguments["well"], arguments["current"],
                          tmp_path / "reset")
    assert no_runs == []
    assert not (tmp_path / "reset").exists()


@pytest.mark.parametrize("change", [{}, {"width": 0.42}, {"length": 20.0}, {"length": 0.15}, {"count": 1}])
def test_stack_noise_reaches_the_run_at_the_limits(no_runs, corner, tmp_path, change):
    arguments = {**STACK, **change}
    with pytest.raises(Reached):
        stack.stack_noise(corner, arguments["width"], arguments["length"], arguments["count"], arguments["current"],
                          tmp_path / "stack")
    assert len(no_runs) == 1


@pytest.mark.parametrize("change", [{}, {"width": 0.42}, {"length": 20.0}, {"well": "out"}])
def test_reset_noise_reaches_the_run_at_the_limits(no_runs, corner, tmp_path, change):
    arguments = {**RESET, **change}
    with pytest.raises(Reached):
        stack.reset_noise(corner, arguments["width"], arguments["length"], arguments["well"], arguments["current"],
                          tmp_path / "reset")
    assert len(no_runs) == 1


DEVICE = {"device": "pfet_01v8", "width": 209.0, "length": 2.0, "current": 245e-6, "drain": 0.3}


@pytest.mark.parametrize("change", [{"device": "nokit_fet"}, {"current": 0.0}, {"current": float("nan")},
                                    {"width": 0.41}, {"length": 20.5}, {"length": 0.14}])
def test_device_noise_refuses_before_a_run(no_runs, corner, tmp_path, change):
    arguments = {**DEVICE, **change}
    with pytest.raises(ValueError):
        stack.device_noise(corner, arguments["device"], arguments["width"], arguments["length"],
                           arguments["current"], arguments["drain"], tmp_path / "device")
    assert no_runs == []


@pytest.mark.parametrize("device, sign", [("nfet_01v8", ""), ("pfet_01v8", "-")])
def test_device_deck_turns_the_pfet_round(device, sign):
    text = stack.deck(spice.corner("tt_hot"), 10.0, 2.0, 1, 1e-6, device=device, drain_v=0.3)
    assert f"VD d 0 {sign}0.3" in text
    assert f"[gm])" in text and f"sky130_fd_pr__{device}" in text
    assert f"dc VG {sign}0.2 {sign}1.4" in text
