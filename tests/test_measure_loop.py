import math

import numpy as np
import pytest
from scipy.optimize import brentq

from frontcells.measure import loop, netlist
from frontcells.sizing import spice
from tests.decks import CASES

NETLISTS = CASES / "loop"
FREQUENCY = np.logspace(0, math.log10(3e9), 381)


def one_pole_delay(frequency, gain=1000.0, pole=1e4, delay=5e-9):
    return gain / (1 + 1j * frequency / pole) * np.exp(-2j * math.pi * frequency * delay)


def result(code, phase_deg, gain_margin_db=None):
    return loop.Result(loop.Case(code, 5e-12, 1e-12), loop.Margin(phase_deg, 1e7, gain_margin_db))


# PROBE ON AN IDEAL LOOP

IDEAL = {"gm": 1e-3, "ro": 1e6, "co": 1e-12, "cf": 0.2e-12, "rb": 1e8, "cd": 5e-12, "cin": 3e-12}


def ideal_deck():
    values = IDEAL
    lines = ["* ideal loop: a VCCS with capacitive input and feedback",
             f"GM out 0 gate 0 {values['gm']:g}", f"RO out 0 {values['ro']:g}", f"CO out 0 {values['co']:g}",
             f"CF out in {values['cf']:g}", f"RB in 0 {values['rb']:g}", f"CD in 0 {values['cd']:g}",
             f"CIN gate 0 {values['cin']:g}", *loop.probe_lines("gate", "in"),
             ".control", "set wr_singlescale", "set wr_vecnames", *loop.sweep_lines("ideal"), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ideal_gain(frequency):
    """Return ratio of the VCCS: its current out of OUT for 1 V of control, back to the one node of IN and gate."""
    values = IDEAL
    gains = []
    for s in 2j * math.pi * np.asarray(frequency):
        admittance = np.array([[1 / values["ro"] + s * (values["co"] + values["cf"]), -s * values["cf"]],
                               [-s * values["cf"], 1 / values["rb"] + s * (values["cf"] + values["cd"] + values["cin"])]])
        voltage = np.linalg.solve(admittance, np.array([-values["gm"], 0.0]))
        gains.append(-voltage[1])
    return np.array(gains)


@pytest.mark.ngspice
def test_probe_gives_ideal_loop_gain(tmp_path):
    spice.run_text(ideal_deck(), tmp_path, "ideal")
    frequency, gain = loop.case_gain(tmp_path, "ideal")
    exact = ideal_gain(frequency)
    assert np.max(np.abs(gain / exact - 1)) < 0.01

    # The voltage ratio alone is off by the impedances on either side, so the test can tell the two apart.
    _, (gate, node) = loop.read_sweep(tmp_path / "ideal_v.txt", 2)
    assert np.max(np.abs(-node / gate / exact - 1)) > 0.1


def test_loop_gain_formula_unilateral():
    # Middlebrook's ratios for loop gain T with source and load impedances in ratio r
    gain, ratio = 40 * np.exp(-1.2j), 0.3 + 0.2j
    voltage = gain * (1 + ratio) + ratio
    current = gain * (1 + 1 / ratio) + 1 / ratio
    assert abs(loop.loop_gain(voltage, current) / gain - 1) < 1e-12


# PHASE MARGIN SEARCH

def test_one_pole_plus_delay():
    margin = loop.margins(FREQUENCY, one_pole_delay(FREQUENCY))
    crossover = 1e4 * math.sqrt(1000.0 ** 2 - 1)
    expected = 180 - math.degrees(math.atan(crossover / 1e4)) - 360 * crossover * 5e-9
    assert margin.crossover_hz / crossover == pytest.approx(1, abs=0.005)
    assert margin.phase_deg == pytest.approx(expected, abs=0.2)

    def phase_lag(f):
        return math.degrees(math.atan(f / 1e4)) + 360 * f * 5e-9 - 180
    turn = brentq(phase_lag, 1e7, 1e9)
    expected_margin = 20 * math.log10(abs(1 / one_pole_delay(turn)))
    assert margin.gain_margin_db == pytest.approx(expected_margin, abs=0.1)


def shelf(frequency):
    return 4 / (1 + 1j * frequency / 1e4) * (1 + 1j * frequency / 1e5) ** 2 / (1 + 1j * frequency / 1e6) ** 2


def test_crossing_below_search_start_is_skipped():
    margin = loop.margins(FREQUENCY, shelf(FREQUENCY))
    early = brentq(lambda f: abs(shelf(f)) - 1, 1e4, 1e5)
    crossover = brentq(lambda f: abs(shelf(f)) - 1, 1e6, 1e8)
    expected = 180 + math.degrees(np.angle(shelf(crossover)))
    assert early < loop.SEARCH_FROM
    assert margin.crossover_hz / crossover == pytest.approx(1, abs=0.005)
    assert margin.phase_deg == pytest.approx(expected, abs=0.3)


def test_second_gain_crossing_gives_negative_gain_margin():
    resonance, quality = 2e7, 10.0

    def peaked(frequency):
        s = 1j * frequency / resonance
        return 3 / (1 + 1j * frequency / 1e6) / (1 + s / quality + s ** 2)
    margin = loop.margins(FREQUENCY, peaked(FREQUENCY))
    crossover = brentq(lambda f: abs(peaked(f)) - 1, 1e6, 1e7)
    rising = brentq(lambda f: abs(peaked(f)) - 1, 1e7, resonance)
    assert margin.crossover_hz / crossover == pytest.approx(1, abs=0.005)
    assert margin.phase_deg == pytest.approx(180 + math.degrees(np.angle(peaked(crossover))), abs=0.3)
    assert abs(peaked(resonance)) > 1 and rising > crossover
    assert margin.gain_margin_db < 0


@pytest.mark.parametrize("crossover, found", [(0.99e5, False), (1.01e5, True)])
def test_search_start_edge(crossover, found):
    gain = 10 / (1 + 1j * FREQUENCY / (crossover / math.sqrt(99)))
    margin = loop.margins(FREQUENCY, gain)
    if found:
        assert margin.crossover_hz / crossover == pytest.approx(1, abs=0.005)
        assert margin.phase_deg == pytest.approx(180 - math.degrees(math.atan(math.sqrt(99))), abs=0.2)
    else:
        assert (margin.phase_deg, margin.crossover_hz) == (0.0, FREQUENCY[-1])


def test_no_crossing_gives_window_end():
    for gain in (0.5 / (1 + 1j * FREQUENCY / 1e6), np.full(FREQUENCY.shape, 1e6 + 0j)):
        margin = loop.margins(FREQUENCY, gain)
        assert margin.phase_deg == 0.0
        assert margin.crossover_hz == FREQUENCY[-1]


def test_positive_feedback_fails():
    margin = loop.margins(FREQUENCY, -one_pole_delay(FREQUENCY, delay=0.0))
    assert margin.phase_deg == pytest.approx(-90, abs=0.2)


def test_margin_inputs_must_agree():
    with pytest.raises(loop.LoopError):
        loop.margins(FREQUENCY[:10], one_pole_delay(FREQUENCY))
    with pytest.raises(loop.LoopError):
        loop.margins(FREQUENCY[:1], one_pole_delay(FREQUENCY[:1]))


def test_worst_case_either_order():
    low, high = result(3, 61.0, 12.0), result(0, 75.0, 9.0)
    assert loop.worst([low, high]) is low
    assert loop.worst([high, low]) is low
    assert loop.least_gain_margin([low, high]) is high
    assert loop.least_gain_margin([high, low]) is high
    assert loop.least_gain_margin([result(1, 80.0)]) is None
    with pytest.raises(loop.LoopError):
        loop.worst([])


def test_report_prints_worst_once():
    lines = loop.report([result(0, 75.0), result(3, 61.0, 12.0)], 1)
    assert [line for line in lines if line.startswith("phase_margin_deg")] == ["phase_margin_deg = 61.000"]
    assert "worst_code = 3" in lines
    assert "gain_margin_db = 12.000" in lines


# NETLIST REWRITE

def rewrite(name):
    return netlist.break_loop((NETLISTS / name).read_text())


def test_one_gate_moves():
    text, moved = rewrite("one_gate.spice")
    assert moved == 1
    assert ".subckt fc_csa_loop VDD VSS IN OUT TP TRIM0 TRIM1 IREF GATE" in text
    assert "XM1 N1 GATE VSS VSS" in text
    assert "XMB1 IN VBB VSS VSS" in text
    assert "XMF IN VSS OUT VDD" in text


def test_fingers_and_pieces_move():
    text, moved = rewrite("fingers.spice")
    assert moved == 3
    lines = text.splitlines()
    assert sum(line.split()[2] == "GATE" for line in lines if line.startswith("x")) == 3
    assert any(line.startswith("x3 in vbb nb1 vss") for line in lines)
    assert any(line.startswith("x4 n1 input vss vss") for line in lines)
    assert "r1 in__1 in__2 7.1" in lines


def test_cell_named_after_a_transistor_keeps_its_port():
    text, moved = rewrite("cell_named_fet.spice")
    assert moved == 1
    assert "XBN IREF IN IREF VCX VSS fc_mirror_id_nfet_w3p15_l2_1to5" in text
    assert "XM1 N1 GATE VSS VSS" in text


def test_gate_inside_a_subcircuit_moves():
    text, moved = rewrite("hierarchy.spice")
    assert moved == 2
    assert ".subckt row_loop1 D G S B GATE" in text
    assert "XROW N1 IN VSS VSS GATE row_loop1" in text
    assert "XBANK IN OUT bank" in text
    assert "bank_loop" not in text


@pytest.mark.parametrize("name, reason", [("no_gate.spice", "no transistor gate on IN"),
                                          ("no_cell.spice", "no subcircuit fc_csa"),
                                          ("no_ends.spice", "has no .ends"),
                                          ("wrong_nodes.spice", "gives 3 nodes to row")])
def test_rewrite_refuses(name, reason):
    with pytest.raises(netlist.NetlistError, match=reason):
        rewrite(name)


def test_empty_netlist_refused():
    with pytest.raises(netlist.NetlistError, match="no subcircuit fc_csa"):
        netlist.break_loop("")


# NGSPICE OUTPUT

def write_sweep(path, rows):
    path.write_text(" frequency v(a) v(a)\n" + "\n".join(" ".join(f"{value:.6e}" for value in row) for row in rows))


def test_sweep_read_back(tmp_path):
    frequency = np.array([loop.START, 1e3, loop.STOP])
    write_sweep(tmp_path / "good.txt", [(f, 1.0, -2.0) for f in frequency])
    found, (column,) = loop.read_sweep(tmp_path / "good.txt", 1)
    assert np.array_equal(found, frequency)
    assert np.all(column == 1 - 2j)


def test_sweep_missing(tmp_path):
    with pytest.raises(loop.LoopError, match="wrote no file"):
        loop.read_sweep(tmp_path / "absent.txt", 1)


def test_sweep_empty(tmp_path):
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(loop.LoopError):
        loop.read_sweep(tmp_path / "empty.txt", 1)


def test_sweep_garbled(tmp_path):
    (tmp_path / "garbled.txt").write_text(" frequency v(a) v(a)\n1 2 x\n3e9 4 5\n")
    with pytest.raises(loop.LoopError, match="unreadable"):
        loop.read_sweep(tmp_path / "garbled.txt", 1)


def test_sweep_wrong_columns(tmp_path):
    write_sweep(tmp_path / "narrow.txt", [(loop.START, 1.0), (loop.STOP, 1.0)])
    with pytest.raises(loop.LoopError, match="columns"):
        loop.read_sweep(tmp_path / "narrow.txt", 1)


def test_sweep_cut_short(tmp_path):
    write_sweep(tmp_path / "short.txt", [(loop.START, 1.0, 0.0), (1e6, 1.0, 0.0)])
    with pytest.raises(loop.LoopError, match="do not run"):
        loop.read_sweep(tmp_path / "short.txt", 1)


def test_sweep_not_finite(tmp_path):
    write_sweep(tmp_path / "nan.txt", [(loop.START, 1.0, 0.0), (loop.STOP, float("nan"), 0.0)])
    with pytest.raises(loop.LoopError, match="not finite"):
        loop.read_sweep(tmp_path / "nan.txt", 1)


# COMMAND

def test_command_needs_signoff(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert loop.main() == 1
    error = capsys.readouterr().err.strip()
    assert error.startswith("loop: SIGNOFF_DIR is not set") and "\n" not in error


def test_command_fails_on_netlist_without_gate(monkeypatch, tmp_path, capsys):
    header = tmp_path / "header.spice"
    header.write_text("* no models\n")
    for name, value in {"SIGNOFF_DIR": tmp_path, "SIGNOFF_HEADER": header,
                        "SIGNOFF_NETLIST": NETLISTS / "no_gate.spice", "SIGNOFF_VDD": 1.8,
                        "SIGNOFF_ILEAK": 1e-10, "SIGNOFF_CLOAD": 1e-12}.items():
        monkeypatch.setenv(name, str(value))
    assert loop.main() == 1
    assert "no transistor gate on IN" in capsys.readouterr().err


@pytest.mark.ngspice
def test_command_fails_when_ngspice_fails(monkeypatch, tmp_path, capsys):
    header = tmp_path / "header.spice"
    header.write_text("* no models, so every transistor is unknown\n")
    for name, value in {"SIGNOFF_DIR": tmp_path, "SIGNOFF_HEADER": header,
                        "SIGNOFF_NETLIST": NETLISTS / "one_gate.spice", "SIGNOFF_VDD": 1.8,
                        "SIGNOFF_ILEAK": 1e-10, "SIGNOFF_CLOAD": 1e-12}.items():
        monkeypatch.setenv(name, str(value))
    assert loop.main() == 1
    assert "ngspice failed" in capsys.readouterr().err
