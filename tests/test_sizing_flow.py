import math
from dataclasses import replace

import numpy as np
import pytest

from frontcells.sizing import crosscheck, csa, design, ekv, flow, params, reset, spice, stack
from frontcells.sizing.spice import CHARGE

FREQUENCY = np.logspace(0, 8, 81)
SLOPE = 0.05
FEW = ("tt_hot", "ss_hot")
CHECKED_RATIO = 0.9
LENGTHS = (0.15, 0.25, 0.5)
FINGERS = (40, 100, 186, 249, 274, 400)
NUDGE = 1e-6


@pytest.fixture(autouse=True)
def no_ngspice(monkeypatch):
    def refuse(*args, **kwargs):
        raise AssertionError("ngspice was started by a flow test")
    for module, name in ((stack, "stack_noise"), (stack, "reset_noise"), (reset, "reset_slope"),
                         (reset, "return_check"), (crosscheck, "device_point"), (spice, "run")):
        monkeypatch.setattr(module, name, refuse)


@pytest.fixture(scope="module")
def kit():
    return params.load()


@pytest.fixture(scope="module")
def corners():
    return spice.corners()


@pytest.fixture(scope="module")
def typical():
    return spice.corner("tt_hot")


@pytest.fixture(scope="module")
def few():
    return [spice.corner(name) for name in FEW]


@pytest.fixture(scope="module")
def unit(kit):
    return design.mim_unit(kit)[1]


@pytest.fixture(scope="module")
def leakage(typical):
    return typical.param("ileak")


@pytest.fixture(scope="module")
def ib_high(leakage):
    return (design.IR_GUESS + leakage) / (1.0 - design.IB_SPREAD) * (1.0 + design.IB_SPREAD)


@pytest.fixture(scope="module")
def environments(corners):
    return {item.name: csa.Environment.of(item) for item in corners}


@pytest.fixture(scope="module")
def measured(corners):
    return {item.name: csa.Measured.shot(SLOPE) for item in corners}


@pytest.fixture(scope="module")
def devices(kit, typical):
    current = max(value for value in design.M1_CURRENTS if value <= design.m1_current_max() * (1 + 1e-9))
    return current, flow.sub_devices(kit, typical, current)


@pytest.fixture(scope="module")
def base(devices, unit, ib_high):
    current, sizes = devices
    return csa.Front(m1_w=1000.0, m1_l=0.15, m1_id=current, m1c_w=sizes["m1c"][1.0], m1c_l=design.M1C_L,
                     m2_w=sizes["m2_w"], m2_l=design.M2_L, sink_w=sizes["sink_w"], sink_l=design.SINK_L,
                     i_out=design.I_OUT, ib=ib_high, reset_w=4.0, reset_l=10.0, well=design.WELL,
                     mb_w=design.MB_W, mb_l=design.MB_L, mb_count=14, cf_unit=unit,
                     cf0_units=design.CF0_UNITS, bit_units=design.BIT_UNITS, cinj_units=design.CINJ_UNITS,
                     c_wiring=design.C_WIRING)


@pytest.fixture(scope="module")
def front(base):
    return base.with_input(2000.0, 0.15, 220e-6)


def worst_total(front, corners, kit, environments, measured):
    rows, name = flow.worst_over_corners(front, corners, kit, environments, measured)
    return float(rows[name][1]["total"])


# RESET CANDIDATES

@pytest.fixture(scope="module")
def edge_coupling(unit):
    cf_low = design.CF0_UNITS * unit
    cf_high = (design.CF0_UNITS + sum(design.BIT_UNITS)) * unit
    return design.TRIM_SHARE / (1.0 / cf_low - 1.0 / cf_high)


def reset_stand_in(monkeypatch, couplings):
    def run(corner, width, length, well, current, folder, *args, **kwargs):
        return 0.9, FREQUENCY, np.full(len(FREQUENCY), 2.0 * CHARGE * current), couplings[length]
    monkeypatch.setattr(stack, "reset_noise", run)


def pick_reset(monkeypatch, corners, kit, unit, tmp_path, couplings, ir=design.IR_GUESS):
    reset_stand_in(monkeypatch, couplings)
    rows, chosen = flow.reset_choice(corners, kit, unit, ir, tmp_path)
    return {row["l"]: row for row in rows}, chosen


def test_reset_takes_the_largest_area_that_fits(monkeypatch, corners, kit, unit, tmp_path, edge_coupling):
    couplings = {2.5: -0.2 * edge_coupling, 5.0: -0.4 * edge_coupling, 10.0: -0.8 * edge_coupling}
    rows, chosen = pick_reset(monkeypatch, corners, kit, unit, tmp_path, couplings)
    assert all(row["fits"] for row in rows.values())
    assert (chosen["w"], chosen["l"]) == (4.0, 10.0)
    assert rows[10.0]["ratio_error"] == pytest.approx(0.8 * design.TRIM_SHARE, rel=1e-9)


@pytest.mark.parametrize("sign", [-1.0, 1.0])
@pytest.mark.parametrize("scale, length", [(1 - NUDGE, 10.0), (1 + NUDGE, 5.0)])
def test_reset_coupling_at_the_trim_share(monkeypatch, corners, kit, unit, tmp_path, edge_coupling, sign, scale,
                                          length):
    couplings = {2.5: -0.2 * edge_coupling, 5.0: -0.4 * edge_coupling, 10.0: sign * scale * edge_coupling}
    rows, chosen = pick_reset(monkeypatch, corners, kit, unit, tmp_path, couplings)
    assert rows[10.0]["fits"] == (scale < 1)
    assert chosen["l"] == length


@pytest.mark.parametrize("order", [1, -1])
def test_reset_pick_ignores_candidate_order(monkeypatch, corners, kit, unit, tmp_path, edge_coupling, order):
    monkeypatch.setattr(design, "RESET_LENGTHS", design.RESET_LENGTHS[::order])
    couplings = {2.5: -0.3 * edge_coupling, 5.0: -0.6 * edge_coupling, 10.0: -1.2 * edge_coupling}
    _, chosen = pick_reset(monkeypatch, corners, kit, unit, tmp_path, couplings)
    assert (chosen["w"], chosen["l"]) == (2.0, 5.0)


@pytest.mark.parametrize("scale, fits", [(1 - NUDGE, True), (1 + NUDGE, False)])
def test_reset_inversion_limit(monkeypatch, corners, kit, unit, tmp_path, edge_coupling, scale, fits):
    per_ampere = max(ekv.inversion(1.0, 2.0, 5.0, kit.device("pfet_01v8", item.name).ispec_sq(5.0))
                     for item in corners)
    ir = design.RESET_LEVEL_MAX / per_ampere * scale
    couplings = {2.5: -0.1 * edge_coupling, 5.0: -0.2 * edge_coupling, 10.0: -2.0 * edge_coupling}
    rows, chosen = pick_reset(monkeypatch, corners, kit, unit, tmp_path, couplings, ir)
    assert rows[5.0]["level_max"] == pytest.approx(design.RESET_LEVEL_MAX * scale, rel=1e-9)
    assert rows[5.0]["fits"] == fits
    assert chosen["l"] == (5.0 if fits else 2.5)
    assert chosen["fits"] == fits


@pytest.mark.parametrize("order", [1, -1])
def test_reset_falls_back_to_the_narrowest(monkeypatch, corners, kit, unit, tmp_path, edge_coupling, order):
    monkeypatch.setattr(design, "RESET_LENGTHS", design.RESET_LENGTHS[::order])
    couplings = {2.5: -1.1 * edge_coupling, 5.0: -2.2 * edge_coupling, 10.0: -4.4 * edge_coupling}
    rows, chosen = pick_reset(monkeypatch, corners, kit, unit, tmp_path, couplings)
    assert not any(row["fits"] for row in rows.values())
    assert (chosen["w"], chosen["l"]) == (1.0, 2.5)
    assert not chosen["fits"]


def test_reset_nan_coupling_does_not_fit(monkeypatch, corners, kit, unit, tmp_path, edge_coupling):
    couplings = {2.5: -0.2 * edge_coupling, 5.0: -0.4 * edge_coupling, 10.0: float("nan")}
    rows, chosen = pick_reset(monkeypatch, corners, kit, unit, tmp_path, couplings)
    assert not rows[10.0]["fits"]
    assert chosen["l"] == 5.0


def test_reset_needs_the_typical_corner(monkeypatch, corners, kit, unit, tmp_path, edge_coupling):
    reset_stand_in(monkeypatch, dict.fromkeys(design.RESET_LENGTHS, -0.1 * edge_coupling))
    with pytest.raises(ValueError):
        flow.reset_choice([item for item in corners if item.name != "tt_hot"], kit, unit, design.IR_GUESS, tmp_path)


# INPUT SINK

def stack_stand_in(monkeypatch, factors):
    def run(corner, width, length, count, current, folder, *args, **kwargs):
        return 0.4, FREQUENCY, np.full(len(FREQUENCY), factors[count] * 2.0 * CHARGE * current)
    monkeypatch.setattr(stack, "stack_noise", run)


def pick_mb(monkeypatch, corners, kit, tmp_path, factors, ib):
    stack_stand_in(monkeypatch, factors)
    rows, count = flow.mb_choice(corners, kit, ib, tmp_path)
    return {row["count"]: row for row in rows}, count


def saturation_edge(kit, corners, count):
    return min(ekv.level_for_saturation(design.MB_VDSAT_MAX, item.ut) * design.MB_W
               * kit.device("nfet_01v8", item.name).ispec_sq(design.MB_L) / (design.MB_L * count) for item in corners)


@pytest.mark.parametrize("scale, count", [(1 - NUDGE, 14), (1 + NUDGE, 20)])
def test_mb_fewest_within_the_share(monkeypatch, corners, kit, tmp_path, ib_high, scale, count):
    share = 1.0 + design.MB_ENC_SHARE
    factors = {6: 3.0, 10: 2.0, 14: (share * scale) ** 2, 20: share ** 2 * 0.99, 30: 1.0}
    rows, chosen = pick_mb(monkeypatch, corners, kit, tmp_path, factors, ib_high)
    assert chosen == count
    assert rows[14]["enc"] / rows[30]["enc"] == pytest.approx(share * scale, rel=1e-9)
    for number, row in rows.items():
        assert row["share"] == pytest.approx(factors[number], rel=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_mb_pick_ignores_count_order(monkeypatch, corners, kit, tmp_path, ib_high, order):
    monkeypatch.setattr(design, "MB_COUNTS", design.MB_COUNTS[::order])
    factors = {6: 1.5, 10: 1.3, 14: 1.1, 20: 1.01, 30: 1.0}
    _, chosen = pick_mb(monkeypatch, corners, kit, tmp_path, factors, ib_high)
    assert chosen == 20


@pytest.mark.parametrize("scale, count", [(1 - NUDGE, 30), (1 + NUDGE, 6)])
def test_mb_saturation_limit(monkeypatch, corners, kit, tmp_path, scale, count):
    edge = saturation_edge(kit, corners, 30)
    factors = {6: 1.5, 10: 1.5, 14: 1.5, 20: 1.5, 30: 1.0}
    rows, chosen = pick_mb(monkeypatch, corners, kit, tmp_path, factors, edge * scale)
    assert rows[30]["vdsat_max"] == pytest.approx(design.MB_VDSAT_MAX, rel=1e-4)
    assert rows[30]["fits"] == (scale < 1)
    assert chosen == count


def test_mb_falls_back_to_every_count(monkeypatch, corners, kit, tmp_path):
    edge = saturation_edge(kit, corners, 6)
    factors = {6: 1.5, 10: 1.5, 14: 1.01, 20: 1.0, 30: 1.2}
    rows, chosen = pick_mb(monkeypatch, corners, kit, tmp_path, factors, edge * (1 + NUDGE))
    assert not any(row["fits"] for row in rows.values())
    assert chosen == 14


@pytest.mark.parametrize("points, level", [(81, float("nan")), (81, -1.0), (5, 1.0)])
def test_mb_garbled_spectrum(monkeypatch, corners, kit, tmp_path, ib_high, points, level):
    def run(corner, width, length, count, current, folder, *args, **kwargs):
        density = np.full(points, 2.0 * CHARGE * current)
        if count == 14:
            density[points // 2] *= level
        return 0.4, FREQUENCY[:points], density
    monkeypatch.setattr(stack, "stack_noise", run)
    with pytest.raises(ValueError):
        flow.mb_choice(corners, kit, ib_high, tmp_path)


# RETURN CHECK

def return_stand_in(monkeypatch, figure, reached=True):
    calls = []

    def run(corner, cf, ib, reset_w, reset_l, well, mb_w, mb_l, mb_count, folder, q=None, is_=None, cd=None):
        calls.append(ib - is_)
        return {"return_s": figure(ib - is_), "reached": reached}
    monkeypatch.setattr(reset, "return_check", run)
    return calls


def check(typical, tmp_path, leakage, ir):
    return flow.checked_current(typical, 220e-15, ir, 4.0, 10.0, 14, tmp_path, leakage)


def test_return_raises_ir_by_the_run_ratio(monkeypatch, typical, tmp_path, leakage):
    calls = return_stand_in(monkeypatch, lambda ir: 21e-6 * 4.2e-9 / ir)
    ir, history = check(typical, tmp_path, leakage, 4.2e-9)
    assert len(history) == len(calls) == 2
    assert calls[0] == pytest.approx(4.2e-9, rel=1e-9)
    assert ir == pytest.approx(4.2e-9 * 21.0 / 20.0 * 1.005, rel=1e-9)
    assert calls[1] == pytest.approx(ir, rel=1e-9)
    assert history[-1]["return_s"] <= design.RETURN_LIMIT


@pytest.mark.parametrize("scale, runs", [(1 - NUDGE, 1), (1 + NUDGE, 2)])
def test_return_tolerance(monkeypatch, typical, tmp_path, leakage, scale, runs):
    first = design.RETURN_LIMIT * (1 + 1e-3) * scale
    return_stand_in(monkeypatch, lambda ir: first * 4.2e-9 / ir)
    ir, history = check(typical, tmp_path, leakage, 4.2e-9)
    assert len(history) == runs
    assert (ir == 4.2e-9) == (runs == 1)


def test_return_already_within(monkeypatch, typical, tmp_path, leakage):
    calls = return_stand_in(monkeypatch, lambda ir: 21e-6 * 4.2e-9 / ir)
    ir, _ = check(typical, tmp_path, leakage, 6e-9)
    assert ir == 6e-9
    assert len(calls) == 1


@pytest.mark.parametrize("figure, reached", [(60e-6, False), (10e-6, False), (float("nan"), True)])
def test_return_that_never_settles(monkeypatch, typical, tmp_path, leakage, figure, reached):
    calls = return_stand_in(monkeypatch, lambda ir: figure, reached)
    with pytest.raises(spice.SpiceError, match="did not settle"):
        check(typical, tmp_path, leakage, 4.2e-9)
    assert len(calls) == design.RETURN_ROUNDS


# M1 SWEEP

def brute_force(front, corners, kit, environments, measured, lengths, fingers, currents, current_max):
    best = None
    for length in lengths:
        for current in currents:
            if current > current_max * (1 + 1e-9):
                continue
            for count in fingers:
                width = count * design.FINGER_W
                trial = front.with_input(width, length, current)
                total = max(float(csa.worst_code(trial, item, kit, environments[item.name], measured[item.name])
                                  [1]["total"]) for item in corners)
                key = (round(total, 9), width * length)
                if best is None or key < best[0]:
                    best = (key, width, length, current)
    return best


@pytest.mark.parametrize("cd", [None, 10e-12])
def test_optimum_matches_brute_force(base, typical, kit, measured, cd):
    environment = csa.Environment.of(typical, cd)
    chosen, code, result = flow.optimum(base, typical, kit, environment, measured[typical.name], LENGTHS, FINGERS,
                                        design.M1_CURRENTS, design.m1_current_max())
    key, width, length, current = brute_force(base, [typical], kit, {typical.name: environment}, measured, LENGTHS,
                                              FINGERS, design.M1_CURRENTS, design.m1_current_max())
    assert (chosen.m1_w, chosen.m1_l, chosen.m1_id) == (width, length, current)
    assert float(result["total"]) == pytest.approx(key[0], abs=1e-6)
    assert code == csa.worst_code(chosen, typical, kit, environment, measured[typical.name])[0]


def test_optimum_ignores_grid_order(base, typical, kit, environments, measured):
    picks = [flow.optimum(base, typical, kit, environments[typical.name], measured[typical.name], LENGTHS[::order],
                          FINGERS[::order], design.M1_CURRENTS[::order], design.m1_current_max())[0]
             for order in (1, -1)]
    assert picks[0] == picks[1]


@pytest.mark.parametrize("current_max, current", [(220e-6 * (1 - NUDGE), 185e-6), (design.m1_current_max(), 220e-6)])
def test_optimum_current_limit(base, typical, kit, environments, measured, current_max, current):
    chosen, _, _ = flow.optimum(base, typical, kit, environments[typical.name], measured[typical.name], LENGTHS,
                                FINGERS, design.M1_CURRENTS, current_max)
    assert chosen.m1_id == current


def test_optimum_without_a_current(base, typical, kit, environments, measured):
    with pytest.raises(ValueError):
        flow.optimum(base, typical, kit, environments[typical.name], measured[typical.name], LENGTHS, FINGERS,
                     design.M1_CURRENTS, 149e-6)


@pytest.fixture
def small_grid(monkeypatch):
    monkeypatch.setattr(design, "M1_LENGTHS", (0.15, 0.25))
    monkeypatch.setattr(design, "M1_FINGERS", (100, 186, 274, 400))


@pytest.fixture(scope="module")
def uneven(corners):
    # A larger Cd at ss_hot moves its best W away from tt_hot's, so the pick shows which corner it served
    return {item.name: csa.Environment.of(item, 10e-12 if item.name == "ss_hot" else None) for item in corners}


@pytest.mark.parametrize("order", [1, -1])
def test_chosen_input_matches_brute_force(small_grid, base, devices, few, kit, uneven, measured, order):
    _, sizes = devices
    chosen, level = flow.chosen_input({"base": base, "m1c": sizes["m1c"]}, few[::order], kit, uneven, measured,
                                      design.m1_current_max())
    best = None
    for level_c, width_c in sorted(sizes["m1c"].items()):
        key, width, length, current = brute_force(replace(base, m1c_w=width_c), few, kit, uneven, measured,
                                                  design.M1_LENGTHS, design.M1_FINGERS, design.M1_CURRENTS,
                                                  design.m1_current_max())
        if best is None or key + (level_c,) < best[0]:
            best = (key + (level_c,), width, length, current, width_c)
    assert (chosen.m1_w, chosen.m1_l, chosen.m1_id, chosen.m1c_w) == best[1:]
    assert level == best[0][-1]
    assert chosen.m1_w == 2740.0


def test_chosen_input_current_limit(small_grid, base, devices, few, kit, uneven, measured):
    _, sizes = devices
    chosen, _ = flow.chosen_input({"base": base, "m1c": sizes["m1c"]}, few, kit, uneven, measured,
                                  220e-6 * (1 - NUDGE))
    assert chosen.m1_id == 185e-6


def test_chosen_input_without_a_current(small_grid, base, devices, few, kit, uneven, measured):
    _, sizes = devices
    with pytest.raises(ValueError):
        flow.chosen_input({"base": base, "m1c": sizes["m1c"]}, few, kit, uneven, measured, 149e-6)


# SPREAD OF IB

@pytest.fixture(scope="module")
def ib_low(leakage):
    return design.IR_GUESS + leakage


@pytest.fixture(scope="module")
def zero_spread(front, ib_low, few, kit, environments, measured):
    return worst_total(replace(front, ib=ib_low), few, kit, environments, measured)


@pytest.fixture(scope="module")
def small_spread(front, ib_low, few, kit, environments, measured, zero_spread):
    limit = zero_spread * (1 + 1e-3)
    spread, total = flow.spread_that_fits(front, ib_low, few, kit, environments, measured, limit)
    return limit, spread, total


def at_spread(front, ib_low, spread, few, kit, environments, measured):
    return worst_total(replace(front, ib=ib_low * (1 + spread) / (1 - spread)), few, kit, environments, measured)


def test_spread_small_and_positive(small_spread):
    limit, spread, total = small_spread
    assert 0.0 < spread < 0.01
    assert total <= limit


def test_spread_is_the_largest_that_fits(small_spread, front, ib_low, few, kit, environments, measured):
    limit, spread, total = small_spread
    assert at_spread(front, ib_low, spread, few, kit, environments, measured) == pytest.approx(total, rel=1e-12)
    assert at_spread(front, ib_low, spread * 1.01, few, kit, environments, measured) > limit


def test_spread_below_the_zero_spread_enc(front, ib_low, few, kit, environments, measured, zero_spread):
    spread, total = flow.spread_that_fits(front, ib_low, few, kit, environments, measured, zero_spread * (1 - NUDGE))
    assert spread == 0.0
    assert total == pytest.approx(zero_spread, rel=1e-12)


# GIVE UP

def give_up(front, ib_low, corners, kit, environments, measured, limit):
    return flow.give_up(front, ib_low, design.SPREAD_WANTED, corners, kit, environments, measured, limit)


@pytest.fixture(scope="module")
def wanted(front, ib_low, few, kit, environments, measured):
    return give_up(front, ib_low, few, kit, environments, measured, 350.0)


def test_give_up_takes_the_worst_corner(front, ib_low, few, kit, environments, measured, wanted):
    trial = replace(front, ib=ib_low * (1 + design.SPREAD_WANTED) / (1 - design.SPREAD_WANTED))
    totals = {item.name: float(csa.worst_code(trial, item, kit, environments[item.name], measured[item.name])
                               [1]["total"]) for item in few}
    assert len(set(totals.values())) == len(totals)
    assert wanted["corner"] == max(totals, key=totals.get)
    assert wanted["total"] == pytest.approx(max(totals.values()), rel=1e-12)
    reversed_order = give_up(front, ib_low, few[::-1], kit, environments, measured, 350.0)
    assert reversed_order["corner"] == wanted["corner"]


@pytest.mark.parametrize("scale, reachable", [(1 - NUDGE, False), (1 + NUDGE, True)])
def test_give_up_least_reachable_limit(front, ib_low, few, kit, environments, measured, wanted, scale, reachable):
    floor = math.sqrt(wanted["total"] ** 2 - wanted["others"] ** 2)
    row = give_up(front, ib_low, few, kit, environments, measured, floor * scale)
    assert (row["target"] is not None) == reachable
    if reachable:
        assert 0.0 <= row["target"] < 0.01 * wanted["others"]


def test_give_up_asks_no_cut_when_the_total_fits(front, ib_low, few, kit, environments, measured, wanted):
    row = give_up(front, ib_low, few, kit, environments, measured, wanted["total"] * 1.05)
    assert isinstance(row["target"], float)
    assert row["target"] >= row["others"]


def test_give_up_cut_never_grows_with_the_limit(front, ib_low, few, kit, environments, measured, wanted):
    floor = math.sqrt(wanted["total"] ** 2 - wanted["others"] ** 2)
    limits = (floor * (1 + NUDGE), (floor + wanted["total"]) / 2, wanted["total"], wanted["total"] * 1.05)
    cuts = [row["others"] - row["target"]
            for row in (give_up(front, ib_low, few, kit, environments, measured, limit) for limit in limits)]
    assert cuts[0] > cuts[1] > cuts[2] >= cuts[3]
    assert cuts[2] == pytest.approx(0.0, abs=1e-6)


# RULE OF 50 MV

def test_rule_50mv(corners):
    slopes = {item.name: 0.04 + 0.001 * index for index, item in enumerate(corners)}
    rows = flow.rule_50mv(corners, slopes, 4.5e-9, 1e-10)
    doubled = flow.rule_50mv(corners, {name: 2.0 * value for name, value in slopes.items()}, 4.5e-9, 1e-10)
    for item, row, twice in zip(corners, rows, doubled):
        assert row["corner"] == item.name
        assert row["r_f"] == pytest.approx(slopes[item.name] / 4.5e-9, rel=1e-12)
        assert row["product"] == pytest.approx(row["r_f"] * 1e-10, rel=1e-12)
        assert row["needed"] == pytest.approx(2.0 * item.ut, rel=1e-12)
        assert twice["product"] == pytest.approx(2.0 * row["product"], rel=1e-12)


def test_rule_50mv_needs_every_slope(corners):
    slopes = {item.name: 0.05 for item in corners[1:]}
    with pytest.raises(KeyError):
        flow.rule_50mv(corners, slopes, 4.5e-9, 1e-10)


# LARGEST CF

@pytest.fixture(scope="module")
def formula(few):
    return [{"corner": item.name, "well": well, "slope": SLOPE if well == design.WELL else 2 * SLOPE}
            for item in few for well in design.WELLS]


def bank_rows(front, few, kit, environments, measured, formula, leakage, limit=1e4):
    return flow.cf_choice(front, few, kit, environments, measured, formula, CHECKED_RATIO, leakage, limit)


@pytest.fixture(scope="module")
def banks(front, few, kit, environments, measured, formula, leakage):
    return bank_rows(front, few, kit, environments, measured, formula, leakage)


def test_more_units_cost_current_and_noise(banks, front, few, leakage):
    assert [row["bits"] for row in banks] == list(design.BANK_CHOICES)
    for row in banks:
        assert row["cf_high"] == pytest.approx((front.cf0_units + sum(row["bits"])) * front.cf_unit, rel=1e-12)
        ir = max(reset.least_ir(row["cf_high"], item.param("qfull"), SLOPE, design.RETURN_LIMIT) for item in few)
        assert row["ib_low"] == pytest.approx(ir * CHECKED_RATIO + leakage, rel=1e-12)
    for key in ("cf_high", "ib_low", "enc"):
        values = [row[key] for row in banks]
        assert all(later > earlier for earlier, later in zip(values, values[1:])), key


def test_bank_past_the_largest_cf(banks):
    for row in banks:
        assert row["fits"] == (row["cf_high"] <= design.CF_MAX)
    assert not all(row["fits"] for row in banks)


@pytest.mark.parametrize("scale, fits", [(1 + NUDGE, True), (1 - NUDGE, False)])
def test_bank_at_the_largest_cf(monkeypatch, banks, front, few, kit, environments, measured, formula, leakage,
                                scale, fits):
    largest = banks[1]["cf_high"]
    monkeypatch.setattr(design, "CF_MAX", largest * scale)
    rows = bank_rows(front, few, kit, environments, measured, formula, leakage)
    assert rows[1]["fits"] == fits
    assert rows[0]["fits"]


@pytest.mark.parametrize("scale, fits", [(1 + NUDGE, True), (1 - NUDGE, False)])
def test_bank_at_the_enc_limit(banks, front, few, kit, environments, measured, formula, leakage, scale, fits):
    rows = bank_rows(front, few, kit, environments, measured, formula, leakage, banks[0]["enc"] * scale)
    assert rows[0]["fits"] == fits
    assert not rows[1]["fits"]
