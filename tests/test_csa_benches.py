import math

import pytest

from frontcells.sizing import spice
from tests.decks import BENCHES, CASES, bench_deck, figures

STANDIN = CASES / "standin"
STEP = BENCHES / "csa_step.sp"
SUPPLY = BENCHES / "csa_supply.sp"
LEAKAGE = BENCHES / "csa_leakage.sp"
WINDOW_NS = 400.0
CODES = 4
PULSE = 5e-14 / 40.14e-15  # test-pulse step of the bench at qfull


def run(bench, standin, folder, **extra):
    deck = bench_deck(bench, spice.corner("tt_hot"), [STANDIN / standin], models=False, extra=extra)
    return spice.run_text(deck, folder, bench.stem)


# STEP

@pytest.mark.ngspice
def test_step_of_one_pole(tmp_path):
    tau = 10e-9
    text = run(STEP, "pole.spice", tmp_path, standin_gain=-0.25, standin_tau=tau)
    rise = figures(text, "rise_ns")
    assert len(rise) == CODES
    for value in rise:
        assert value / (tau * math.log(9) * 1e9) == pytest.approx(1, abs=0.02)
    for value in figures(text, "amplitude_mv"):
        assert value / (0.25 * PULSE * 1e3) == pytest.approx(1, abs=0.01)
    assert figures(text, "baseline_v") == pytest.approx([0.9] * CODES, abs=1e-6)


@pytest.mark.ngspice
@pytest.mark.parametrize("gain, tau", [(-0.25, 1e-6), (0.25, 10e-9), (-0.049, 10e-9)],
                         ids=["still_falling", "wrong_way", "under_a_twentieth"])
def test_step_untimed_gives_window(tmp_path, gain, tau):
    rise = figures(run(STEP, "pole.spice", tmp_path, standin_gain=gain, standin_tau=tau), "rise_ns")
    assert rise == [WINDOW_NS] * CODES


@pytest.mark.ngspice
def test_step_just_over_a_twentieth_is_timed(tmp_path):
    rise = figures(run(STEP, "pole.spice", tmp_path, standin_gain=-0.051, standin_tau=10e-9), "rise_ns")
    assert len(rise) == CODES
    for value in rise:
        assert value / (10e-9 * math.log(9) * 1e9) == pytest.approx(1, abs=0.02)


@pytest.mark.ngspice
def test_step_of_dead_output_gives_window(tmp_path):
    assert figures(run(STEP, "dead.spice", tmp_path), "rise_ns") == [WINDOW_NS] * CODES


# SUPPLY

@pytest.mark.ngspice
def test_supply_holds_reference(tmp_path):
    current = figures(run(SUPPLY, "resistive.spice", tmp_path), "current_ua")
    assert len(current) == CODES
    for value in current:
        assert value / 305.0 == pytest.approx(1, abs=1e-5)


# LEAKAGE

@pytest.mark.ngspice
def test_leakage_shift(tmp_path):
    shift = figures(run(LEAKAGE, "resistive.spice", tmp_path), "shift_mv")
    assert len(shift) == CODES
    for value in shift:
        assert value / (100e-12 * 1e6 * 10 * 1e3) == pytest.approx(1, abs=1e-3)


@pytest.mark.ngspice
def test_bench_fails_on_missing_cell(tmp_path):
    with pytest.raises(spice.SpiceError, match="include"):
        run(SUPPLY, "nothing.spice", tmp_path)
