import math
import re
import tomllib
from pathlib import Path

import numpy as np
import pytest

from frontcells.measure import region
from frontcells.sizing import spice

CASES = Path(__file__).parent / "cases"
DECK = Path(__file__).parents[1] / "benches" / "csa_region.sp"

UNIT = 20e-15
OMEGA = 2 * math.pi * 1e6
QFULL = 50e-15
RESET_CONDUCTANCE = 1e-7
BASELINE = 1.0


# SYNTHETIC RUN

def device(vds, vdsat, vgs=0.8, gds=1e-6, vth=0.5):
    return {"vds": vds, "vdsat": vdsat, "vgs": vgs, "vth": vth, "id": 1e-6, "gds": gds}


def operating_point():
    return {
        "xm1": device(0.55, 0.05), "xm1c": device(0.74, 0.06), "xm2": device(0.40, 0.25),
        "xm3": device(0.40, 0.12), "xm4": device(0.50, 0.15), "xm5": device(0.35, 0.20),
        "xmb1": device(0.30, 0.06, vgs=0.45), "xmb2": device(0.004, 0.10, vgs=0.50),
        "xmb3": device(0.004, 0.16, vgs=0.55),
        "xmf": device(0.45, 0.05, vgs=0.95),
        "xmsn0": device(0.0, 0.05), "xmsp0": device(0.0, 0.05),
        "xmsn1": device(0.0, 0.05), "xmsp1": device(0.0, 0.05),
        "xmg5p1": device(0.001, 0.20), "xbn.xmud1": device(0.0, 0.30), "xbn.xmuo1": device(0.40, 0.29),
    }


def show_text(devices):
    lines = []
    for name, values in devices.items():
        kind = "pfet" if name in ("xm2", "xm3", "xmf") or "xmsp" in name else "nfet"
        lines.append(f"m.xdut.{name}.msky130_fd_pr__{kind}_01v8:")
        lines.append(f"    model              = xdut.{name}:{kind[0]}short_model.1")
        lines += [f"{key:>11} {value:>21.6g}" for key, value in values.items()]
    return "\n".join(lines) + "\n"


def nodes_text(nodes=None):
    nodes = nodes or {"in": 0.5, "out": BASELINE, "xdut.fold": 1.4, "xdut.n4": 0.35, "vdd": 1.8}
    return "".join(f"{name} = {value:.10e}\n" for name, value in nodes.items())


def units_of(code):
    return 8 + (code & 1) + 2 * (code >> 1)


def transfer_text(factors=None):
    factors = factors or {}
    lines = []
    for code in region.CODES:
        cf = units_of(code) * UNIT * factors.get(code, 1.0)
        transfer = -1 / complex(RESET_CONDUCTANCE, OMEGA * cf)
        lines.append(f"code {code} {OMEGA:.6g} {transfer.real:.9g} {transfer.imag:.9g}")
        lines.append(f"mim {code} {OMEGA:.6g} 0 {-OMEGA * UNIT:.9g}")
    return "\n".join(lines) + "\n"


def sweep_points(resistance=None, codes=(1, 2, 3), factors=None):
    """Points of each code from the baseline down past its step; resistance(code, bit, OUT) sets both switches."""
    resistance = resistance or (lambda code, bit, out: 5000.0)
    factors = factors or {}
    points = []
    for code in codes:
        span = 1.05 * QFULL / (units_of(code) * UNIT * min(1.0, factors.get(code, 1.0)))
        for step in range(17):
            out = BASELINE - span * step / 16
            devices = {}
            for bit, (nfet, pfet) in region.SWITCHES.items():
                conductance = 1 / resistance(code, bit, out)
                devices[nfet] = {"gds": conductance / 2}
                devices[pfet] = {"gds": conductance / 2}
            points.append((code, step, out, devices))
    return points


def sweep_text(points):
    lines = []
    for code, step, out, devices in points:
        lines.append(f"point {code} {step}")
        lines.append(f"v(out) = {out:.10e}")
        lines.append(show_text(devices).rstrip("\n"))
    return "\n".join(lines) + "\n"


def write_run(folder, devices=None, nodes=None, transfer=None, sweep=None):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / region.NODES).write_text(nodes if nodes is not None else nodes_text())
    (folder / region.DEVICES).write_text(devices if devices is not None else show_text(operating_point()))
    (folder / region.TRANSFER).write_text(transfer if transfer is not None else transfer_text())
    (folder / region.SWEEP).write_text(sweep if sweep is not None else sweep_text(sweep_points()))
    return folder


@pytest.fixture
def qfull(monkeypatch):
    monkeypatch.setenv("SIGNOFF_QFULL", str(QFULL))


def run_post(folder, capsys):
    status = region.main([str(folder)])
    captured = capsys.readouterr()
    values = {}
    for line in captured.out.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return status, values, captured


# SATURATION

def test_least_picks_the_smaller_in_both_orders():
    assert region.least({"xm2": 0.20, "xm5": 0.10}) == ("xm5", 0.10)
    assert region.least({"xm5": 0.10, "xm2": 0.20}) == ("xm5", 0.10)


@pytest.mark.parametrize("low, high", [("xm5", "xbn.xmuo1"), ("xbn.xmuo1", "xm5")])
@pytest.mark.parametrize("reverse", [False, True])
def test_least_margin_of_a_run(tmp_path, capsys, qfull, low, high, reverse):
    devices = operating_point()
    devices[low] = device(0.32, 0.30)
    devices[high] = device(0.33, 0.30)
    if reverse:
        devices = dict(reversed(devices.items()))
    status, values, captured = run_post(write_run(tmp_path, devices=show_text(devices)), capsys)
    assert status == 0
    assert values["sat_margin_v"] == pytest.approx(0.02, abs=1e-9)
    assert f"least margin in {low}" in captured.out


def test_devices_left_out_by_name_are_not_judged(tmp_path, capsys, qfull):
    devices = operating_point()
    devices["xmg5p1"] = device(0.001, 0.40)
    devices["xmb2"] = device(0.004, 0.30, vgs=0.50)
    devices["xmsn1"] = device(0.0, 0.50)
    status, values, captured = run_post(write_run(tmp_path, devices=show_text(devices)), capsys)
    judged = re.findall(r"^saturation (\S+)", captured.out, re.M)
    assert status == 0
    assert "xmb1" in judged and "xm1" in judged and "xbn.xmuo1" in judged
    assert not {"xmg5p1", "xmb2", "xmb3", "xmsn1", "xmf", "xbn.xmud1"} & set(judged)
    assert values["sat_margin_v"] == pytest.approx(0.11, abs=1e-9)  # xbn.xmuo1


def test_mb_top_is_found_by_its_gate_voltage(tmp_path, capsys, qfull):
    devices = operating_point()
    devices["xmb3"], devices["xmb1"] = devices["xmb1"], devices["xmb3"]
    status, values, captured = run_post(write_run(tmp_path, devices=show_text(devices)), capsys)
    assert status == 0
    assert re.search(r"^saturation xmb3 ", captured.out, re.M)
    assert values["mb_vdsat_v"] == pytest.approx(0.16, abs=1e-9)
    assert values["mb_top_vdsat_v"] == pytest.approx(0.06, abs=1e-9)


def test_margin_just_below_its_bound_is_printed_below(tmp_path, capsys, qfull):
    devices = operating_point()
    devices["xm5"] = device(0.30, 0.25001)
    status, values, _ = run_post(write_run(tmp_path, devices=show_text(devices)), capsys)
    assert status == 0
    assert values["sat_margin_v"] < 0.05
    assert values["sat_margin_v"] == pytest.approx(0.04999, abs=1e-9)


# FOLD NODE AND OUTPUT RANGE

def test_margins_and_room_against_a_hand_calculation(tmp_path, capsys, qfull):
    status, values, _ = run_post(write_run(tmp_path), capsys)
    assert status == 0
    assert values["fold_v"] == pytest.approx(1.4, abs=1e-9)
    assert values["m3_margin_1v2_v"] == pytest.approx(1.4 - 1.2 - 0.12, abs=1e-6)
    assert values["m2_margin_v"] == pytest.approx(0.40 - 0.25, abs=1e-9)
    assert values["baseline_v"] == pytest.approx(BASELINE, abs=1e-9)
    assert values["reset_vsg_v"] == pytest.approx(0.95, abs=1e-9)
    # 50 fC on 8 units of 20 fF is 0.3125 V, the floor is 0.35 V plus M4's 0.15 V
    assert values["out_room_v"] == pytest.approx(BASELINE - 0.3125 - 0.50, abs=1e-6)


def test_room_uses_the_smaller_feedback_capacitance(tmp_path, capsys, qfull):
    status, values, _ = run_post(write_run(tmp_path, transfer=transfer_text({0: 0.8})), capsys)
    assert status == 0
    assert values["out_room_v"] == pytest.approx(BASELINE - 0.3125 / 0.8 - 0.50, abs=1e-6)


# BANK SWITCHES

def peaked(peak_code, peak_out, peak_ohm):
    def resistance(code, bit, out):
        if code == peak_code and bit == 0:
            return 5000 + (peak_ohm - 5000) * max(0.0, 1 - abs(out - peak_out) / 0.05)
        return 5000.0
    return resistance


@pytest.mark.parametrize("peak_code, other_code", [(1, 3), (3, 1)])
@pytest.mark.parametrize("reverse", [False, True])
def test_largest_switch_resistance(tmp_path, capsys, qfull, peak_code, other_code, reverse):
    first, second = peaked(peak_code, 0.9, 20000), peaked(other_code, 0.85, 12000)
    points = sweep_points(lambda code, bit, out: max(first(code, bit, out), second(code, bit, out)))
    if reverse:
        points.reverse()
    status, values, captured = run_post(write_run(tmp_path, sweep=sweep_text(points)), capsys)
    assert status == 0
    assert f"at code {peak_code}, bit 0" in captured.out
    # the peak falls between two samples, so it reads low by at most one step of the sweep
    assert 15000 < values["switch_r_ohm"] <= 20000


def test_switch_outside_its_range_or_off_is_not_judged(tmp_path, capsys, qfull):
    def resistance(code, bit, out):
        if code == 1 and bit == 1:
            return 1e9  # bit 1 is off at code 1
        if out < 0.6:
            return 1e8  # far past the bottom of the step
        return 4000.0
    points = sweep_points(resistance) + [(1, 17, 0.5, sweep_points(resistance, codes=(1,))[0][3]),
                                         (3, 17, 0.5, {name: {"gds": 1e-8} for pair in region.SWITCHES.values()
                                                       for name in pair})]
    status, values, _ = run_post(write_run(tmp_path, sweep=sweep_text(points)), capsys)
    assert status == 0
    assert values["switch_r_ohm"] == pytest.approx(4000, rel=1e-4)


def test_switch_resistance_is_both_devices_in_parallel():
    devices = {"xmsn0": {"gds": 1e-4}, "xmsp0": {"gds": 3e-4}}
    assert region.switch_resistance(devices, 0) == pytest.approx(2500, rel=1e-12)


# FEEDBACK CAPACITANCE

def test_capacitance_ignores_a_parallel_conductance():
    transfer = -1 / complex(1e-6, OMEGA * 200e-15)
    assert region.capacitance(OMEGA, transfer) / 200e-15 == pytest.approx(1, rel=1e-12)
    assert 1 / (abs(transfer) * OMEGA) / 200e-15 > 1.2


def test_error_sign_and_factor_two():
    assert region.error_pct(2.2e-13, 2.0e-13) > 0
    assert region.error_pct(1.8e-13, 2.0e-13) < 0
    assert region.error_pct(4.0e-13, 2.0e-13) == pytest.approx(100, abs=1e-9)
    assert region.error_pct(1.0e-13, 2.0e-13) == pytest.approx(-50, abs=1e-9)


@pytest.mark.parametrize("factors, largest, code", [({2: 2.0}, 100.0, 2), ({0: 0.5, 3: 1.2}, 50.0, 0),
                                                    ({0: 1.2, 3: 0.5}, 50.0, 3)])
def test_cf_errors_of_a_run(tmp_path, capsys, qfull, factors, largest, code):
    folder = write_run(tmp_path, transfer=transfer_text(factors), sweep=sweep_text(sweep_points(factors=factors)))
    status, values, captured = run_post(folder, capsys)
    assert status == 0
    assert values["cf_unit_ff"] == pytest.approx(20.0, abs=1e-3)
    for each in region.CODES:
        assert values[f"cf_err_code{each}_pct"] == pytest.approx(100 * (factors.get(each, 1.0) - 1), abs=1e-3)
    assert values["cf_err_pct"] == pytest.approx(largest, abs=1e-3)
    assert f"largest Cf error at code {code}" in captured.out


def test_gain_ratio_against_its_design(tmp_path, capsys, qfull):
    status, values, _ = run_post(write_run(tmp_path, transfer=transfer_text({3: 1.1})), capsys)
    assert status == 0
    assert values["gain_ratio_3to0"] == pytest.approx(8 / (11 * 1.1), rel=1e-5)
    assert values["gain_ratio_err_pct"] == pytest.approx(100 * (1 / 1.1 - 1), abs=1e-3)


def test_deck_sweeps_the_designed_units():
    match = re.search(r"\((\d+) \+ \$bit0 \+ (\d+) \* \$bit1\)", DECK.read_text())
    assert match, "the deck's designed units are not found"
    units = region.designed_units()
    assert int(match.group(1)) == units[0]
    assert int(match.group(2)) == units[2] - units[0]
    assert units[1] - units[0] == 1


# FAILURES

def without(text, pattern):
    return "\n".join(line for line in text.splitlines() if not re.search(pattern, line)) + "\n"


def drop_device(pattern):
    return show_text({name: values for name, values in operating_point().items() if not re.fullmatch(pattern, name)})


def sweep_without(name):
    points = [(code, step, out, {key: value for key, value in devices.items() if key != name})
              for code, step, out, devices in sweep_points()]
    return sweep_text(points)


@pytest.mark.parametrize("change", [
    {"devices": ""},
    {"devices": show_text(operating_point()) + "this line is garbled\n"},
    {"devices": show_text(operating_point()).replace("0.55", "0.5.5", 1)},
    {"devices": drop_device("xm3")},
    {"devices": drop_device("xmf")},
    {"devices": drop_device("xmsp1")},
    {"devices": drop_device(r"xmb\d+")},
    {"nodes": ""},
    {"nodes": nodes_text({"in": 0.5, "out": 1.0, "xdut.n4": 0.35})},
    {"nodes": nodes_text() + "fold 1.4\n"},
    {"transfer": without(transfer_text(), r"^code 2 ")},
    {"transfer": without(transfer_text(), r"^mim ")},
    {"transfer": transfer_text() + "code 1 6.28e6 1 1\n"},
    {"sweep": ""},
    {"sweep": sweep_text(sweep_points(codes=(1, 2)))},
    {"sweep": sweep_text(sweep_points()[:-4])},
    {"sweep": without(sweep_text(sweep_points()), r"^v\(out\)")},
    {"sweep": sweep_without("xmsn0")},
])
def test_bad_input_fails(tmp_path, capsys, qfull, change):
    status, _, captured = run_post(write_run(tmp_path, **change), capsys)
    assert status == 1
    assert captured.err.startswith("region: ") and captured.err.count("\n") == 1
    assert "_v = " not in captured.out


@pytest.mark.parametrize("name", [region.NODES, region.DEVICES, region.TRANSFER, region.SWEEP])
def test_missing_file_fails(tmp_path, capsys, qfull, name):
    folder = write_run(tmp_path)
    (folder / name).unlink()
    status, _, captured = run_post(folder, capsys)
    assert status == 1
    assert name in captured.err


def test_missing_charge_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_QFULL", raising=False)
    status, _, captured = run_post(write_run(tmp_path), capsys)
    assert status == 1
    assert "SIGNOFF_QFULL" in captured.err


# SECOND SIMULATIONS

@pytest.fixture(scope="module")
def crosscheck(tmp_path_factory):
    folder = tmp_path_factory.mktemp("region_crosscheck")
    title, body = (CASES / "region_crosscheck.sp").read_text().split("\n", 1)
    spice.run_text(f"{title}\n{spice.header(spice.corner('tt_hot'))}{body}", folder, "crosscheck")
    return {
        "devices": region.read_devices((folder / "crosscheck_devices.txt").read_text()),
        "nodes": region.read_nodes((folder / "crosscheck_nodes.txt").read_text()),
        "gate": region.read_nodes((folder / "crosscheck_gate.txt").read_text()),
        "ac": (folder / "crosscheck_ac.txt").read_text().split(),
        "stack": np.loadtxt(folder / "crosscheck_stack.txt"),
    }


@pytest.mark.ngspice
def test_switch_resistance_against_a_current_step(crosscheck):
    read = region.switch_resistance(crosscheck["devices"], 0)
    stepped = (crosscheck["gate"]["v(b)"] - crosscheck["nodes"]["a"]) / 1e-7
    print(f"gds {read:.1f} ohm, 100 nA step {stepped:.1f} ohm")
    assert read / stepped == pytest.approx(1, abs=0.03)


@pytest.mark.ngspice
def test_margin_reads_the_drain_voltage_of_either_type(crosscheck):
    devices, nodes = crosscheck["devices"], crosscheck["nodes"]
    assert abs(devices["xmn"]["vds"]) == pytest.approx(nodes["dn"], abs=2e-3)
    assert abs(devices["xmp"]["vds"]) == pytest.approx(nodes["vdd"] - nodes["dp"], abs=2e-3)
    for name in ("xmn", "xmp"):
        overdrive = abs(devices[name]["vgs"]) - abs(devices[name]["vth"])
        print(f"{name}: vdsat {devices[name]['vdsat']:.4f} V, overdrive {overdrive:.4f} V")
        assert 0.6 < abs(devices[name]["vdsat"]) / overdrive < 1.1


@pytest.mark.ngspice
def test_stack_saturates_at_its_estimate(crosscheck):
    stack = region.mb_stack({name: values for name, values in crosscheck["devices"].items()
                             if region.MB.fullmatch(name)})
    estimate = abs(crosscheck["devices"][stack[-1]]["vdsat"])
    drain, current = crosscheck["stack"][:, 0], crosscheck["stack"][:, 1]
    saturated = current[-1]
    at_estimate = np.interp(estimate, drain, current) / saturated
    at_half = np.interp(estimate / 2, drain, current) / saturated
    print(f"estimate {estimate:.4f} V: {at_estimate:.3f} of the saturated current, {at_half:.3f} at half of it")
    assert len(stack) == 20
    assert at_estimate >= 0.90
    assert at_half <= 0.85


@pytest.mark.ngspice
def test_feedback_capacitance_of_an_integrator(crosscheck):
    words = crosscheck["ac"]
    omega, transfer = float(words[2]), complex(float(words[3]), float(words[4]))
    assert region.capacitance(omega, transfer) / 200e-15 == pytest.approx(1, abs=0.005)
    assert 1 / (abs(transfer) * omega) / 200e-15 > 1.2


@pytest.mark.ngspice
def test_mim_unit_against_the_sizing_unit(crosscheck):
    words = crosscheck["ac"]
    omega, current = float(words[7]), complex(float(words[8]), float(words[9]))
    point = tomllib.loads((Path(region.POINT)).read_text())
    assert region.mim_unit(omega, current) / point["cf"]["unit"] == pytest.approx(1, abs=0.01)
