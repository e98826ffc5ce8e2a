import math
from pathlib import Path

import pytest

from frontcells.measure import agreement, noise
from frontcells.measure.agreement import AgreementError
from frontcells.measure.noise import Result
from frontcells.sizing import csa, params
from tests.test_measure_noise import ILEAK, TPEAK, device, schematic_devices, write_run

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "agreement_csa.spice"
CURRENTS = {"m1_id": 232e-6, "i_out": 25.5e-6, "ib": 4.87e-9}
TT_HOT = {"SIGNOFF_CORNER": "tt_hot", "SIGNOFF_PROCESS": "tt", "SIGNOFF_TEMP": "85", "SIGNOFF_VDD": "1.8"}


@pytest.fixture(scope="module")
def kit():
    return params.load()


def netlist(text=None):
    return agreement.read_netlist(CASE.read_text() if text is None else text)


def edited(old, new):
    text = CASE.read_text()
    assert old in text
    return text.replace(old, new)


def show_table(rows):
    """Text as 'show m : id' prints it, three devices a block, names cut to 21 characters."""
    blocks = []
    for start in range(0, len(rows), 3):
        part = rows[start:start + 3]
        blocks += [" BSIM4v5: Berkeley Short Channel IGFET Model-4",
                   "     device " + " ".join(f"m.xdut.{name}.msky130_fd_pr__nfet_01v8"[:21].rjust(21)
                                             for name, _ in part),
                   "      model " + " ".join(f"xdut.{name}:nshort_model"[:21].rjust(21) for name, _ in part),
                   "         id " + " ".join(f"{value:21.6g}" for _, value in part), ""]
    return "\n".join(blocks)


OPERATING_POINT = [("xm1", 2.32216e-4), ("xm1c", 2.32216e-4), ("xm2", -2.57e-4), ("xm5", 2.55098e-05),
                   ("xm4", 2.55099e-05), ("xmb1", 4.86973e-09), ("xmb2", 4.86939e-09), ("xmf", -4.76886e-09)]


# SCHEMATIC SIZES

def test_sizes_are_read_from_the_netlist(kit):
    sizes = agreement.schematic(netlist(), kit)
    assert (sizes["m1_w"], sizes["m1_l"]) == (pytest.approx(2050.0), 0.15)
    assert sizes["m1c_w"] == pytest.approx(170.0)
    assert (sizes["m2_w"], sizes["m2_l"]) == (pytest.approx(209.0), 2.0)
    assert (sizes["sink_w"], sizes["sink_l"]) == (pytest.approx(5.25), 2.0)
    assert (sizes["reset_w"], sizes["reset_l"], sizes["well"]) == (1.0, 2.5, "vdd")
    assert (sizes["mb_w"], sizes["mb_l"], sizes["mb_count"]) == (0.5, 10.0, 3)
    assert (sizes["cf0_units"], sizes["bit_units"], sizes["cinj_units"]) == (8, (1, 2), 2)
    # the unit of the sizing note, 20.07 fF at 3.02 um
    assert sizes["cf_unit"] / 20.07e-15 == pytest.approx(1.0, abs=1e-3)


def test_mult_beside_m_is_not_counted_twice(kit):
    sizes = agreement.schematic(netlist(edited("+ m=205", "+ mult=205 m=205")), kit)
    assert sizes["m1_w"] == pytest.approx(2050.0)


def test_quoted_junction_expressions_are_read_as_one_parameter(kit):
    # the kit symbols' full format, as xschem writes it and signoff passes it on
    full = ("W=10.45 L=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' "
            "pd='2*int((nf+1)/2) * (W/nf + 0.29)' nrd='0.29 / W' mult=20 m=20")
    sizes = agreement.schematic(netlist(edited("W=10.45 L=2 nf=1 m=20", full)), kit)
    assert (sizes["m2_w"], sizes["m2_l"]) == (pytest.approx(209.0), 2.0)


def test_the_reset_well_on_out_is_read(kit):
    sizes = agreement.schematic(netlist(edited("XMF IN VSS OUT VDD", "XMF IN VSS OUT OUT")), kit)
    assert sizes["well"] == "out"


@pytest.mark.parametrize("old, new, message", [
    ("XM1 N1 IN VSS VSS", "XM9 N1 IN VSS VSS", "instances named xm1"),
    ("XMB2 NB1 VBB NB2 VSS sky130_fd_pr__nfet_01v8 W=0.5", "XMB2 NB1 VBB NB2 VSS sky130_fd_pr__nfet_01v8 W=0.6",
     "mixes"),
    ("XC3 TOP B0 sky130_fd_pr__cap_mim_m3_1 W=3.02 L=3.02", "XC3 TOP B0 sky130_fd_pr__cap_mim_m3_1 W=4 L=4",
     "sizes"),
    ("XMF IN VSS OUT VDD", "XMF IN VSS OUT N4", "n-well"),
    ("XM5 N4 VB5 VSS VSS sky130_fd_pr__nfet_01v8", "XM5 N4 VB5 VSS VSS sky130_fd_pr__pfet_01v8", "not a nfet"),
    ("XM2 FOLD VB2 VDD VDD sky130_fd_pr__pfet_01v8 W=10.45", "XM2 FOLD VB2 VDD VDD sky130_fd_pr__pfet_01v8 W=x",
     "not a number"),
    ("XC6 TOP INJ", "XC6 TOP B1", "bits"),
])
def test_a_netlist_that_does_not_match_the_schematic_fails(kit, old, new, message):
    with pytest.raises(AgreementError, match=message):
        agreement.schematic(netlist(edited(old, new)), kit)


@pytest.mark.parametrize("old, new, message", [
    (".ends fc_csa", "", "no .ends"),
    (".subckt fc_csa", ".subckt fc_amp", "no fc_csa"),
    ("+ m=205", "+ m=205\n.ends\n.ends", "outside"),
])
def test_a_garbled_netlist_fails(old, new, message):
    with pytest.raises(AgreementError, match=message):
        netlist(edited(old, new))


# OPERATING POINT

def test_currents_are_read_from_the_show_table():
    currents = agreement.read_currents(show_table(OPERATING_POINT))
    assert currents["xm1"] / 2.32216e-4 == pytest.approx(1.0, abs=1e-6)
    assert currents["xmf"] / 4.76886e-09 == pytest.approx(1.0, abs=1e-6)
    values = agreement.bias(currents)
    expected = {"m1_id": 2.32216e-4, "i_out": 2.55098e-05, "ib": 4.86973e-09}
    assert values.keys() == expected.keys()
    for key, value in expected.items():
        assert values[key] / value == pytest.approx(1.0, abs=1e-6)


def test_a_device_missing_from_the_operating_point_fails():
    rows = [row for row in OPERATING_POINT if row[0] != "xmb1"]
    with pytest.raises(AgreementError, match="xmb1"):
        agreement.bias(agreement.read_currents(show_table(rows)))


@pytest.mark.parametrize("text, message", [
    ("      model xdut.xm1:nshort_model xdut.xm5:nshort_model\n         id 1e-4\n", "id line"),
    ("      model xdut.xm1:nshort_model\n         id 1e-4x\n", "id of"),
])
def test_a_garbled_operating_point_fails(text, message):
    with pytest.raises(AgreementError, match=message):
        agreement.read_currents(text)


def test_an_empty_operating_point_fails():
    with pytest.raises(AgreementError, match="no drain current"):
        agreement.bias(agreement.read_currents(""))


# SIZING SIDE

def test_parallel_terms_follow_the_currents_as_shot_noise(kit):
    # with full shot noise for Mb and the reset, each parallel term against the leakage is the root of
    # its current over Is, so a swapped current shows at once
    design = agreement.front(agreement.schematic(netlist(), kit), CURRENTS)
    corner = agreement.corner_from_environment(kit, TT_HOT)
    environment = csa.Environment(5e-12, ILEAK, TPEAK)
    terms, total = agreement.model_terms(design, corner, kit, environment, csa.Measured.shot(0.05), 3)
    assert terms["mb"] / terms["leakage"] / math.sqrt(CURRENTS["ib"] / ILEAK) == pytest.approx(1.0, abs=1e-6)
    assert terms["reset"] / terms["leakage"] / math.sqrt((CURRENTS["ib"] - ILEAK) / ILEAK) == pytest.approx(
        1.0, abs=1e-6)
    assert total == pytest.approx(math.sqrt(sum(value ** 2 for value in terms.values())), rel=1e-9)


def test_the_front_takes_each_current_where_it_belongs(kit):
    design = agreement.front(agreement.schematic(netlist(), kit), CURRENTS)
    assert (design.m1_id, design.i_out, design.ib) == (CURRENTS["m1_id"], CURRENTS["i_out"], CURRENTS["ib"])
    assert design.cf(3) / design.cf(0) == pytest.approx(11 / 8, rel=1e-12)


@pytest.mark.parametrize("environ, expected", [
    (TT_HOT, "tt_hot"),
    ({"SIGNOFF_CORNER": "ss_hot_rc_high", "SIGNOFF_PROCESS": "ss", "SIGNOFF_TEMP": "85", "SIGNOFF_VDD": "1.8"},
     "ss_hot"),
])
def test_the_corner_is_found_by_name_or_by_process_and_temperature(kit, environ, expected):
    assert agreement.corner_from_environment(kit, environ).name == expected


@pytest.mark.parametrize("environ", [
    {"SIGNOFF_CORNER": "hot", "SIGNOFF_PROCESS": "tt", "SIGNOFF_TEMP": "125", "SIGNOFF_VDD": "1.8"},
    {"SIGNOFF_CORNER": "tt_hot", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.8"},
    {"SIGNOFF_CORNER": "tt_hot", "SIGNOFF_PROCESS": "tt", "SIGNOFF_TEMP": "hot", "SIGNOFF_VDD": "1.8"},
])
def test_an_unknown_or_missing_corner_fails(kit, environ):
    with pytest.raises(AgreementError, match="corner"):
        agreement.corner_from_environment(kit, environ)


# REPORT

def simulated(enc, terms=None, grouped=True):
    return Result(3, enc, -2e-7, 7.5e-7, terms or {name: enc / 4 for name in noise.TERMS}, grouped)


def figures(lines):
    return dict((name, float(value)) for name, _, value in (line.partition(" = ") for line in lines))


@pytest.mark.parametrize("simulated_enc, model_enc, ratio", [(300.0, 200.0, 1.5), (200.0, 300.0, 0.6667),
                                                            (302.0, 200.0, 1.51), (200.0, 302.0, 0.6623)])
def test_the_ratio_is_simulated_over_sizing_and_a_miss_is_still_printed(simulated_enc, model_enc, ratio):
    model = {name: model_enc / 4 for name in csa.TERMS}
    values = figures(agreement.report(simulated(simulated_enc), model, model_enc, 3, 3))
    assert values["ratio"] == pytest.approx(ratio, abs=1e-4)
    assert values["ratio_mb"] == pytest.approx(ratio, abs=1e-4)
    assert values["enc_simulated_e"] == simulated_enc and values["enc_sizing_e"] == model_enc


def test_each_shared_term_has_its_own_ratio():
    terms = {name: 10.0 + index for index, name in enumerate(noise.TERMS)}
    model = {name: 10.0 for name in csa.TERMS}
    values = figures(agreement.report(simulated(300.0, terms), model, 290.0, 2, 3))
    for index, name in enumerate(noise.TERMS):
        if name in agreement.SHARED:
            assert values[f"ratio_{name}"] == pytest.approx((10.0 + index) / 10.0, abs=1e-4)
        else:
            assert f"ratio_{name}" not in values
    assert (values["code"], values["sizing_worst_code"]) == (2, 3)


def test_ungrouped_simulated_terms_fail():
    with pytest.raises(AgreementError, match="grouped"):
        agreement.report(simulated(300.0, grouped=False), {name: 1.0 for name in csa.TERMS}, 300.0, 3, 3)


# THE POST

def test_run_compares_the_bench_with_the_sizing_code(tmp_path, monkeypatch):
    _, devices = schematic_devices()
    write_run(tmp_path, lambda code: devices)
    (tmp_path / agreement.DEVICES_FILE).write_text(show_table(OPERATING_POINT))
    calls = []

    def stand_in(design, corner, environment, folder):
        calls.append((design.ib, corner.name, environment.cd, folder))
        return csa.Measured.shot(0.05)

    monkeypatch.setattr(agreement, "measured", stand_in)
    environ = dict(TT_HOT, SIGNOFF_NETLIST=str(CASE), SIGNOFF_TPEAK=str(TPEAK), SIGNOFF_ILEAK=str(ILEAK),
                   SIGNOFF_CD="2e-12")
    values = figures(agreement.run(tmp_path, environ))
    assert len(calls) == 1
    ib, corner, cd, folder = calls[0]
    assert ib / 4.86973e-09 == pytest.approx(1.0, abs=1e-6)
    assert (corner, cd, folder) == ("tt_hot", 2e-12, tmp_path / agreement.WORK)
    assert values["ratio"] == pytest.approx(values["enc_simulated_e"] / values["enc_sizing_e"], abs=1e-3)


def test_main_without_a_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert agreement.main([]) == 1
    assert capsys.readouterr().err.startswith("agreement:")


def test_main_with_a_missing_operating_point_fails(tmp_path, monkeypatch, capsys):
    _, devices = schematic_devices()
    write_run(tmp_path, lambda code: devices)
    for key, value in dict(TT_HOT, SIGNOFF_NETLIST=str(CASE), SIGNOFF_TPEAK=str(TPEAK), SIGNOFF_ILEAK=str(ILEAK),
                           SIGNOFF_CD="5e-12").items():
        monkeypatch.setenv(key, value)
    assert agreement.main([str(tmp_path)]) == 1
    error = capsys.readouterr().err
    assert error.startswith("agreement:") and agreement.DEVICES_FILE in error
