import math
import os
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import numpy as np

from . import crosscheck, csa, design, ekv, enc, matching, params, reset, spice, stack
from .spice import CHARGE

WORK = spice.ROOT / "build" / "sizing"
JOBS = int(os.environ.get("SIZING_JOBS", "2"))


def _parallel(function, tasks):
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        return list(pool.map(lambda task: function(*task), tasks))


def _typical(corners):
    for item in corners:
        if item.name == design.TYPICAL:
            return item
    raise ValueError(f"no corner named {design.TYPICAL} among {[item.name for item in corners]}")


# SUB-DEVICES

def sub_devices(kit, typical, current):
    """M1c, M2 and the sink sized at the typical hot corner, W in whole fingers where a row draws them."""
    nfet = kit.device("nfet_01v8", typical.name)
    pfet = kit.device("pfet_01v8", typical.name)
    ut = typical.ut
    m2_level = ekv.level_for_saturation(design.fold_vdsat(), ut)
    sink_level = ekv.level_for_saturation(design.SINK_VDSAT, ut)
    return {
        "m1c": {level: design.width_for(current, level, design.M1C_L, nfet.ispec_sq(design.M1C_L), design.FINGER_W)
                for level in design.M1C_LEVELS},
        "m2_w": design.width_for(current + design.I_OUT, m2_level, design.M2_L, pfet.ispec_sq(design.M2_L)),
        "m2_level": m2_level,
        "sink_w": design.width_for(design.I_OUT, sink_level, design.SINK_L, nfet.ispec_sq(design.SINK_L)),
        "sink_level": sink_level,
    }


# RESET

def reset_choice(corners, kit, unit, ir_high, folder):
    """Coupling and inversion level of each reset candidate, and the one picked."""
    typical = _typical(corners)
    cf_low = design.CF0_UNITS * unit
    cf_high = (design.CF0_UNITS + sum(design.BIT_UNITS)) * unit
    rows = []
    runs = _parallel(lambda length: stack.reset_noise(typical, round(design.RESET_RATIO * length, 2), length,
                                                       design.WELL, ir_high, folder / f"reset_{length:g}"),
                     [(length,) for length in design.RESET_LENGTHS])
    for length, run in zip(design.RESET_LENGTHS, runs):
        width = round(design.RESET_RATIO * length, 2)
        coupling = run[3]
        levels = [ekv.inversion(ir_high, width, length, kit.device("pfet_01v8", item.name).ispec_sq(length))
                  for item in corners]
        ratio_error = abs(coupling) * (1.0 / cf_low - 1.0 / cf_high)
        rows.append({"w": width, "l": length, "coupling": coupling, "level_max": max(levels),
                     "ratio_error": ratio_error,
                     "fits": max(levels) <= design.RESET_LEVEL_MAX and ratio_error <= design.TRIM_SHARE})
    fitting = [row for row in rows if row["fits"]]
    chosen = max(fitting, key=lambda row: row["w"] * row["l"]) if fitting else min(rows, key=lambda row: row["w"])
    return rows, chosen


def least_currents(corners, kit, cf_high, reset_w, reset_l, ir_guess, folder):
    """Slope and least Ir of the formula at every corner and n-well, the slope measured at ir_guess."""
    tasks = [(item, well) for item in corners for well in design.WELLS]
    slopes = _parallel(lambda item, well: reset.reset_slope(item, reset_w, reset_l, well, ir_guess + 1e-10,
                                                            folder / f"slope_{item.name}_{well}"), tasks)
    rows = []
    for (item, well), (slope, baseline) in zip(tasks, slopes):
        qfull = item.param("qfull")
        rows.append({"corner": item.name, "well": well, "slope": slope, "baseline": baseline,
                     "ir": reset.least_ir(cf_high, qfull, slope, design.RETURN_LIMIT)})
    return rows


def checked_current(corner, cf_high, ir, reset_w, reset_l, mb, folder, leakage):
    """Ir that the transient run returns within the limit, moved by the ratio of run to limit."""
    history = []
    for round_index in range(design.RETURN_ROUNDS):
        result = reset.return_check(corner, cf_high, ir + leakage, reset_w, reset_l, design.WELL, design.MB_W,
                                    design.MB_L, mb, folder / f"round{round_index}", q=corner.param("qfull"),
                                    is_=leakage, cd=corner.param("cd"))
        history.append(result)
        if result["reached"] and result["return_s"] <= design.RETURN_LIMIT * (1.0 + 1e-3):
            return ir, history
        ir = ir * result["return_s"] / design.RETURN_LIMIT * 1.005
    raise spice.SpiceError(f"{corner.name}: the return check did not settle within {design.RETURN_ROUNDS} runs")


# INPUT SINK

def mb_choice(corners, kit, ib_high, folder):
    typical = _typical(corners)
    rows = []
    candidates = []
    for count in design.MB_COUNTS:
        vdsat = []
        for item in corners:
            level = ekv.inversion(ib_high, design.MB_W, design.MB_L * count,
                                  kit.device("nfet_01v8", item.name).ispec_sq(design.MB_L))
            vdsat.append(ekv.saturation_voltage(level, item.ut))
        candidates.append((count, max(vdsat)))
    runs = _parallel(lambda count: stack.stack_noise(typical, design.MB_W, design.MB_L, count, ib_high,
                                                     folder / f"mb_{count}"),
                     [(count,) for count, _ in candidates])
    shaper = enc.Shaper(typical.param("tpeak"))
    for (count, vdsat), (gate, frequency, density) in zip(candidates, runs):
        variance = shaper.weigh(frequency, density)
        shot = shaper.weigh(frequency, np.full(len(frequency), 2.0 * CHARGE * ib_high))
        rows.append({"count": count, "vdsat_max": vdsat, "enc": math.sqrt(variance) / CHARGE,
                     "share": variance / shot, "fits": vdsat <= design.MB_VDSAT_MAX})
    fitting = [row for row in rows if row["fits"]] or rows
    least = min(row["enc"] for row in fitting)
    chosen = min((row for row in fitting if row["enc"] <= least * (1.0 + design.MB_ENC_SHARE)),
                 key=lambda row: row["count"])
    return rows, chosen["count"]


# M1 SWEEP

def optimum(front, corner, kit, environment, measured, lengths, fingers, currents, current_max):
    """Lowest worst-code ENC over M1's W, L and current at one corner. Ties go to the smaller gate area."""
    widths = np.asarray(fingers, float) * design.FINGER_W
    best = None
    for length in lengths:
        for current in currents:
            if current > current_max * (1 + 1e-9):
                continue
            trial = front.with_input(widths, length, current)
            worst = None
            for code in trial.codes:
                result = csa.terms(trial, corner, kit, environment, measured, code)
                worst = result["total"] if worst is None else np.maximum(worst, result["total"])
            for index in range(len(widths)):
                key = (round(float(worst[index]), 9), widths[index] * length)
                if best is None or key < best[0]:
                    best = (key, widths[index], length, current)
    if best is None:
        raise ValueError(f"no M1 current of {currents} is within the supply's {current_max * 1e6:.1f} uA")
    _, width, length, current = best
    chosen = front.with_input(width, length, current)
    code, result = csa.worst_code(chosen, corner, kit, environment, measured)
    return chosen, code, result


def capacitance_split(front, result, environment, code):
    """C_G and C_S of the slide's ratio: C_S holds everything on IN but M1's own gate capacitance."""
    c_gate = float(result["c_gate"])
    c_source = float(result["c_total"]) - c_gate
    return c_gate, c_source


def chosen_input(front, corners, kit, environments, measured, current_max):
    """M1 W, L and current and M1c's level with the least ENC at the worst corner, for the specified Cd."""
    widths = np.asarray(design.M1_FINGERS, float) * design.FINGER_W
    best = None
    for level_c, width_c in sorted(front["m1c"].items()):
        for length in design.M1_LENGTHS:
            for current in design.M1_CURRENTS:
                if current > current_max * (1 + 1e-9):
                    continue
                trial = replace(front["base"], m1c_w=width_c).with_input(widths, length, current)
                worst = np.zeros(len(widths))
                for item in corners:
                    for code in trial.codes:
                        result = csa.terms(trial, item, kit, environments[item.name], measured[item.name], code)
                        worst = np.maximum(worst, result["total"])
                for index in range(len(widths)):
                    key = (round(float(worst[index]), 9), widths[index] * length, level_c)
                    if best is None or key < best[0]:
                        best = (key, widths[index], length, current, width_c, level_c)
    if best is None:
        raise ValueError(f"no M1 current of {design.M1_CURRENTS} is within the supply's {current_max * 1e6:.1f} uA")
    _, width, length, current, width_c, level_c = best
    return replace(front["base"], m1c_w=width_c).with_input(width, length, current), level_c


def worst_over_corners(front, corners, kit, environments, measured):
    rows = {}
    for item in corners:
        code, result = csa.worst_code(front, item, kit, environments[item.name], measured[item.name])
        rows[item.name] = (code, result)
    worst = max(rows, key=lambda name: (float(rows[name][1]["total"]), name))
    return rows, worst


def spread_that_fits(front, ib_low, corners, kit, environments, measured, limit):
    """Largest s for which Ib_low (1 + s)/(1 - s) keeps every corner's worst code within the limit."""
    def worst(spread):
        trial = replace(front, ib=ib_low * (1.0 + spread) / (1.0 - spread))
        _, name = worst_over_corners(trial, corners, kit, environments, measured)
        return float(worst_over_corners(trial, corners, kit, environments, measured)[0][name][1]["total"])

    if worst(0.0) > limit:
        return 0.0, worst(0.0)
    low, high = 0.0, 0.5
    for _ in range(30):
        middle = (low + high) / 2.0
        if worst(middle) <= limit:
            low = middle
        else:
            high = middle
    return low, worst(low)


def give_up(front, ib_low, spread, corners, kit, environments, measured, limit):
    """What M2, M1c and the sink together must fall to, in quadrature, for a spread to fit at every corner."""
    trial = replace(front, ib=ib_low * (1.0 + spread) / (1.0 - spread))
    rows, name = worst_over_corners(trial, corners, kit, environments, measured)
    result = rows[name][1]
    others = math.sqrt(sum(float(result[key]) ** 2 for key in ("m2", "m1c", "sink")))
    total = float(result["total"])
    needed = total ** 2 - limit ** 2
    if needed <= 0:
        target = others  # fits already, nothing to give up
    else:
        target = math.sqrt(others ** 2 - needed) if needed <= others ** 2 else None
    return {"corner": name, "total": total, "others": others, "target": target}


def rule_50mv(corners, slopes, ir, leakage):
    """R_F I_S against 4kT/2q, with R_F = n UT / Ir of the reset as built."""
    rows = []
    for item in corners:
        resistance = slopes[item.name] / ir
        rows.append({"corner": item.name, "r_f": resistance, "product": resistance * leakage,
                     "needed": 2.0 * item.ut, "r_needed": 2.0 * item.ut / leakage})
    return rows


def run(work=WORK):
    kit = params.load()
    corners = spice.corners()
    names = [item.name for item in corners]
    typical = _typical(corners)
    hot = [item for item in corners if item.name in design.CHECK_CORNERS]
    work = Path(work)
    limit = design.spec_limit("enc")
    leakage = typical.param("ileak")
    environments = {item.name: csa.Environment.of(item) for item in corners}
    side, unit = design.mim_unit(kit)
    cf_high = (design.CF0_UNITS + sum(design.BIT_UNITS)) * unit
    current_max = design.m1_current_max()
    out = {"kit": kit, "corners": names, "unit_side": side, "unit": unit, "cf_high": cf_high,
           "current_max": current_max, "limit": limit, "leakage": leakage}

    # reset, and the least Ir of the formula
    guess = design.IR_GUESS
    out["reset_rows"], chosen = reset_choice(corners, kit, unit, guess, work / "reset")
    reset_w, reset_l = chosen["w"], chosen["l"]
    out["reset"] = chosen
    formula = least_currents(corners, kit, cf_high, reset_w, reset_l, guess, work / "formula")
    out["formula"] = formula
    slopes = {row["corner"]: row["slope"] for row in formula if row["well"] == design.WELL}

    # input sink, picked at the top of the spread that the guessed Ir would need
    guess_high = (guess + leakage) / (1.0 - design.IB_SPREAD) * (1.0 + design.IB_SPREAD)
    out["mb_rows"], mb_count = mb_choice(corners, kit, guess_high, work / "mb")
    out["mb_count"] = mb_count

    # the checked Ir at the hot corners, the n-well as chosen
    starts = {row["corner"]: row["ir"] for row in formula if row["well"] == design.WELL}
    checked = _parallel(lambda item: checked_current(item, cf_high, starts[item.name], reset_w, reset_l, mb_count,
                                                     work / f"return_{item.name}", leakage), [(item,) for item in hot])
    out["checks"] = {item.name: history for item, (_, history) in zip(hot, checked)}
    ir_low = max(ir for ir, _ in checked)
    other = next(row for row in formula if row["well"] != design.WELL and row["corner"] == typical.name)
    out["check_other_well"] = reset.return_check(typical, cf_high, other["ir"] + leakage, reset_w, reset_l,
                                                 other["well"], design.MB_W, design.MB_L, mb_count,
                                                 work / "return_other_well", q=typical.param("qfull"), is_=leakage,
                                                 cd=typical.param("cd"))
    ib_low = ir_low + leakage
    ib_nominal = ib_low / (1.0 - design.IB_SPREAD)
    ib_high = ib_nominal * (1.0 + design.IB_SPREAD)
    out.update(ir_low=ir_low, ib_low=ib_low, ib_nominal=ib_nominal, ib_high=ib_high)

    # measured noise of Mb and the reset at the top of the spread
    reset_runs = _parallel(lambda item: stack.reset_noise(item, reset_w, reset_l, design.WELL, ib_high - leakage,
                                                          work / f"reset_noise_{item.name}"),
                           [(item,) for item in corners])
    mb_runs = _parallel(lambda item: stack.stack_noise(item, design.MB_W, design.MB_L, mb_count, ib_high,
                                                       work / f"mb_noise_{item.name}"), [(item,) for item in corners])
    measured = {}
    for item, reset_run, mb_run in zip(corners, reset_runs, mb_runs):
        measured[item.name] = csa.Measured(slopes[item.name], (reset_run[1], reset_run[2]), ib_high - leakage,
                                           (mb_run[1], mb_run[2]), ib_high)
    shot = {name: csa.Measured.shot(slopes[name]) for name in names}

    # M1 at each Cd and corner, then the chosen sizes for the specified Cd
    current = max(value for value in design.M1_CURRENTS if value <= current_max * (1 + 1e-9))
    devices = sub_devices(kit, typical, current)
    base = csa.Front(m1_w=1000.0, m1_l=0.15, m1_id=current, m1c_w=devices["m1c"][1.0], m1c_l=design.M1C_L,
                     m2_w=devices["m2_w"], m2_l=design.M2_L, sink_w=devices["sink_w"], sink_l=design.SINK_L,
                     i_out=design.I_OUT, ib=ib_high, reset_w=reset_w, reset_l=reset_l, well=design.WELL,
                     mb_w=design.MB_W, mb_l=design.MB_L, mb_count=mb_count, cf_unit=unit,
                     cf0_units=design.CF0_UNITS, bit_units=design.BIT_UNITS, cinj_units=design.CINJ_UNITS,
                     c_wiring=design.C_WIRING)
    sweep = []
    for cd in design.CD_SWEEP:
        for item in corners:
            environment = csa.Environment.of(item, cd)
            front, code, result = optimum(base, item, kit, environment, measured[item.name], design.M1_LENGTHS,
                                          design.M1_FINGERS, design.M1_CURRENTS, current_max)
            c_gate, c_source = capacitance_split(front, result, environment, code)
            sweep.append({"cd": cd, "corner": item.name, "front": front, "code": code, "result": result,
                          "c_gate": c_gate, "c_source": c_source})
    out["sweep"] = sweep
    front, _ = chosen_input({"base": base, "m1c": devices["m1c"]}, corners, kit, environments, measured,
                                  current_max)
    out["front"] = front
    rows, worst = worst_over_corners(front, corners, kit, environments, measured)
    out["budget"] = rows
    out["worst"] = worst
    out["budget_shot"] = worst_over_corners(front, corners, kit, environments, shot)[0]
    out["curves"] = curves(front, typical, kit, measured[typical.name])
    out["kit_table"] = kit_table(kit, typical)

    # the largest Cf against its Ib and ENC
    ratio = ir_low / max(starts[item.name] for item in hot)
    out["cf_rows"] = cf_choice(front, corners, kit, environments, measured, formula, ratio, leakage, limit)

    # spread of Ib
    out["spread"] = spread_that_fits(front, ib_low, corners, kit, environments, measured, limit)
    out["give_up"] = give_up(front, ib_low, design.SPREAD_WANTED, corners, kit, environments, measured, limit)
    out["rule_50mv"] = rule_50mv(corners, slopes, ib_nominal - leakage, leakage)

    # capacitive matching on the slide's problem
    out["matching"] = {item.name: matching.checks(kit, item) for item in corners}

    # second simulations
    out["crosscheck"] = second_simulations(front, typical, kit, environments[typical.name], measured[typical.name],
                                           work / "crosscheck")
    out["sub_checks"] = sub_device_checks(front, typical, kit, environments[typical.name], work / "sub_devices")
    return out


def curves(front, corner, kit, measured):
    """Worst-code ENC against M1's W at the chosen L and current, for the plot."""
    widths = np.geomspace(200.0, 8000.0, 60)
    rows = {}
    for cd in design.PLOT_CD:
        environment = csa.Environment.of(corner, cd)
        trial = front.with_input(widths, front.m1_l, front.m1_id)
        worst = np.zeros(len(widths))
        for code in trial.codes:
            worst = np.maximum(worst, csa.terms(trial, corner, kit, environment, measured, code)["total"])
        rows[cd] = worst
    return {"widths": widths, "enc": rows, "corner": corner.name}


def kit_table(kit, corner):
    rows = []
    for device, lengths in (("nfet_01v8", (0.15, 0.18, 0.5, 10.0)), ("pfet_01v8", (2.0, 2.5, 5.0))):
        figures = kit.device(device, corner.name)
        for length in lengths:
            k, alpha = figures.flicker(length, 0.1)
            rows.append({"device": device, "l": length, "n": figures.n(length), "n_weak": figures.n_weak(length),
                         "ispec_sq": figures.ispec_sq(length), "vt0": figures.vt0(length),
                         "fit_rms": figures.fit_rms(length),
                         "shot_share": float(figures.shot_share(length, 0.01)),
                         "excess": float(figures.noise_excess(length, 0.1)), "k": float(k), "alpha": float(alpha),
                         "cox": figures.cox, "cov": figures.cov})
    return rows


def _model_point(front, corner, kit):
    point = csa.operating(front, corner, kit)
    return {"gm": float(point["gm_eff"]), "gm_intrinsic": float(point["gm1"]), "c_in": float(point["c_gate"] + point["c_miller"]),
            "c_gate": float(point["c_gate"]), "miller": float(point["miller"]), "level": float(point["level1"]),
            "slide": float(ekv.gate_capacitance(front.m1_w, front.m1_l, point["level1"], point["n1"],
                                                kit.device("nfet_01v8", corner.name).cox,
                                                kit.device("nfet_01v8", corner.name).cov, ekv.gamma_c_slide)
                           + point["c_miller"])}


def second_simulations(front, corner, kit, environment, measured, folder):
    """gm, input capacitance and white ENC of the model against ngspice at the plan's point and the chosen one."""
    reference = replace(front, m1_w=design.CHECK_FINGERS * design.FINGER_W, m1_l=design.CHECK_L,
                        m1_id=design.CHECK_CURRENT, m1c_w=design.CHECK_CASCODE_FINGERS * design.FINGER_W,
                        m1c_l=design.M1C_L)
    points = [("plan", reference), ("chosen", front)]
    runs = _parallel(lambda label, item: crosscheck.device_point(
        corner, int(round(item.m1_w / design.FINGER_W)), design.FINGER_W, item.m1_l, item.m1_id,
        design.FINGER_W, item.m1c_l, int(round(item.m1c_w / design.FINGER_W)), folder / label), points)
    rows = []
    shaper = enc.Shaper(environment.tpeak)
    for (label, item), simulated in zip(points, runs):
        model = _model_point(item, corner, kit)
        c_total = environment.cd + item.c_wiring + item.cinj_units * item.cf_unit + item.cf(0)
        nfet = kit.device("nfet_01v8", corner.name)
        white = ekv.drain_white(item.m1_id, model["level"], nfet.n(item.m1_l), corner.ut, corner.kt,
                                float(nfet.noise_excess(item.m1_l, model["level"]))) / model["gm_intrinsic"] ** 2
        model_enc = math.sqrt(white * (c_total + model["c_in"]) ** 2 * shaper.weights()[1]) / CHARGE
        frequency, density = np.asarray(simulated["frequency"]), np.asarray(simulated["sv"])
        floor = float(density[frequency >= design.WHITE_FROM].min())
        simulated_enc = math.sqrt(shaper.weigh(frequency, np.full(len(frequency), floor), "series")
                                  * (c_total + simulated["c_in"]) ** 2) / CHARGE
        k, alpha = nfet.flicker(item.m1_l, model["level"])
        model_flicker = math.sqrt(float(k) / (nfet.cox * item.m1_w * item.m1_l * 1e-12)
                                  * shaper.weights(float(alpha))[2] * (c_total + model["c_in"]) ** 2) / CHARGE
        excess = np.maximum(density - floor, density * 1e-9)
        simulated_flicker = math.sqrt(shaper.weigh(frequency, excess, "series")
                                      * (c_total + simulated["c_in"]) ** 2) / CHARGE
        rows.append({"label": label, "front": item, "model": model, "simulated": simulated,
                     "model_white_enc": model_enc, "simulated_white_enc": simulated_enc,
                     "model_flicker_enc": model_flicker, "simulated_flicker_enc": simulated_flicker,
                     "c_total": c_total})
    return rows


def sub_device_checks(front, corner, kit, environment, folder):
    """gm and ENC term of M2 and the sink, model against a .noise run of each device alone."""
    ut, kt = corner.ut, corner.kt
    shaper = enc.Shaper(environment.tpeak)
    point = csa.operating(front, corner, kit)
    c_total = environment.cd + front.c_wiring + front.cinj_units * front.cf_unit + front.cf(0) \
        + float(point["c_gate"] + point["c_miller"])
    cases = [("M2", "pfet_01v8", front.m2_w, front.m2_l, front.m1_id + front.i_out, design.fold_vdsat()
              + design.HEADROOM_MARGIN, point["level2"], point["n2"]),
             ("output sink", "nfet_01v8", front.sink_w, front.sink_l, front.i_out, design.SINK_VDSAT
              + design.HEADROOM_MARGIN, point["level_s"], point["ns"])]
    runs = _parallel(lambda label, device, width, length, current, drain, level, n: stack.device_noise(
        corner, device, width, length, current, drain, folder / label.replace(" ", "_")), cases)
    rows = []
    gm1 = float(point["gm_eff"])
    for (label, device, width, length, current, drain, level, n), (gm, frequency, density) in zip(cases, runs):
        figures = kit.device(device, corner.name)
        gm_model = float(ekv.transconductance(current, level, n, ut))
        white = float(ekv.drain_white(current, level, n, ut, kt, figures.noise_excess(length, level)))
        k, alpha = figures.flicker(length, level)
        flicker = gm_model ** 2 * float(k) / (figures.cox * width * length * 1e-12)
        model = math.sqrt((white * shaper.weights()[1] + flicker * shaper.weights(float(alpha))[2])
                          * c_total ** 2) / gm1 / CHARGE
        simulated = math.sqrt(shaper.weigh(frequency, density, "series") * c_total ** 2) / gm1 / CHARGE
        rows.append({"label": label, "device": device, "w": width, "l": length, "current": current,
                     "gm_model": gm_model, "gm": gm, "white_model": white, "white": float(density[-1]),
                     "enc_model": model, "enc": simulated})
    return rows


def cf_choice(front, corners, kit, environments, measured, formula, checked_ratio, leakage, limit):
    """The return's least Ib and the ENC at the top of Ib's spread for each count of bank units.

    Ir scales with the formula at the largest Cf, corrected by the ratio of the checked Ir to the
    formula's at the chosen count.
    """
    rows = []
    slopes = {row["corner"]: row["slope"] for row in formula if row["well"] == front.well}
    for extra in design.BANK_CHOICES:
        bits = tuple(extra)
        cf_high = (front.cf0_units + sum(bits)) * front.cf_unit
        ir = max(reset.least_ir(cf_high, item.param("qfull"), slopes[item.name], design.RETURN_LIMIT)
                 for item in corners if item.name in design.CHECK_CORNERS) * checked_ratio
        ib_low = ir + leakage
        ib_high = ib_low / (1.0 - design.IB_SPREAD) * (1.0 + design.IB_SPREAD)
        trial = replace(front, bit_units=bits, ib=ib_high)
        result, worst = worst_over_corners(trial, corners, kit, environments, measured)
        rows.append({"bits": bits, "cf_high": cf_high, "ib_low": ib_low, "ib_high": ib_high, "worst": worst,
                     "enc": float(result[worst][1]["total"]), "fits": float(result[worst][1]["total"]) <= limit
                     and cf_high <= design.CF_MAX * (1 + 1e-9)})
    return rows
