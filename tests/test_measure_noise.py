import math
import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from frontcells.measure import noise
from frontcells.measure.noise import NoiseError, Result
from frontcells.sizing.enc import Shaper
from tests.rawfile import write_raw

ROOT = Path(__file__).resolve().parents[1]
Q = noise.CHARGE
TPEAK = 1e-6
ILEAK = 100e-12
CF = 200e-15
E2 = math.e ** 2
NOISE_GRID = np.logspace(2, 9, 71)  # 10 a decade, as the bench
AC_GRID = np.logspace(2, 9, 351)
BOLTZMANN = 1.380649e-23


def integrator(frequency, cf=CF):
    return -1.0 / (2j * math.pi * np.asarray(frequency) * cf)


def parallel_enc(density, tpeak=TPEAK):
    """White current noise at IN behind an ideal CR-RC: ENC^2 = e^2 i^2 tau / (8 q^2)."""
    return math.sqrt(E2 * density * tpeak / 8.0) / Q


def series_enc(density, capacitance, tpeak=TPEAK):
    """White voltage noise in series with the whole input capacitance: ENC^2 = e^2 v^2 C^2 / (8 tau q^2)."""
    return math.sqrt(E2 * density * capacitance ** 2 / (8.0 * tpeak)) / Q


def parallel_out(density, frequency=NOISE_GRID, cf=CF):
    return density * np.abs(integrator(frequency, cf)) ** 2


def series_out(density, capacitance, frequency=NOISE_GRID, cf=CF):
    return np.full(len(frequency), density * (capacitance / cf) ** 2)


def device(instance, model="nfet_01v8"):
    return f"onoise.m.xdut.{instance}.msky130_fd_pr__{model}"


def write_code(folder, code, devices, cf=CF, frequency=NOISE_GRID, scale=1.0, ac_grid=AC_GRID, extra=()):
    """ac{code}.raw and noise{code}.raw of an ideal integrator; devices maps vector names to output densities."""
    Path(folder).mkdir(parents=True, exist_ok=True)
    write_raw(Path(folder) / f"ac{code}.raw", ["frequency", "v(out)"],
              [ac_grid.astype(complex), integrator(ac_grid, cf)], "AC Analysis")
    total = sum(devices.values()) * scale
    names = ["frequency", "inoise_spectrum", *devices, *(name for name, _ in extra), "onoise_spectrum"]
    columns = [frequency, np.sqrt(total), *(np.sqrt(value) for value in devices.values()),
               *(np.sqrt(value) for _, value in extra), np.sqrt(total)]
    write_raw(Path(folder) / f"noise{code}.raw", names, columns)


def write_run(folder, devices_of_code, **options):
    for code in noise.CODES:
        write_code(folder, code, devices_of_code(code), **options)


def run_main(folder, monkeypatch, capsys, tpeak=TPEAK, ileak=ILEAK):
    monkeypatch.setenv("SIGNOFF_TPEAK", str(tpeak))
    monkeypatch.setenv("SIGNOFF_ILEAK", str(ileak))
    status = noise.main([str(folder)])
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        name, equal, value = line.partition(" = ")
        if equal:
            assert name not in figures, f"{name} printed twice"
            figures[name] = float(value)
    return status, figures, captured.err


# WEIGHTING AGAINST THE CLOSED FORMS

def test_white_parallel_noise_matches_the_closed_form(tmp_path):
    density = 3e-28
    write_run(tmp_path, lambda code: {device("xm1"): parallel_out(density)})
    result = noise.worst(noise.evaluate(tmp_path, TPEAK, ILEAK))
    expected = parallel_enc(density + 2 * Q * ILEAK)
    assert result.enc / expected == pytest.approx(1.0, abs=2e-4)


def test_white_series_noise_matches_the_closed_form(tmp_path):
    density, capacitance = 1e-18, 6e-12
    write_run(tmp_path, lambda code: {device("xm1"): series_out(density, capacitance)})
    result = noise.worst(noise.evaluate(tmp_path, TPEAK, ILEAK))
    expected = math.hypot(series_enc(density, capacitance), parallel_enc(2 * Q * ILEAK))
    assert result.enc / expected == pytest.approx(1.0, abs=2e-4)


@pytest.mark.parametrize("tpeak", [0.5e-6, 1.25e-6])
def test_the_weighting_follows_tpeak(tmp_path, tpeak):
    # series falls and parallel rises with tpeak, so a weighting at the wrong tpeak misses one of them
    density, capacitance, current = 1e-18, 6e-12, 1e-27
    series = {device("xm2"): series_out(density, capacitance)}
    parallel = {device("xmb1"): parallel_out(current)}
    write_run(tmp_path / "series", lambda code: series)
    write_run(tmp_path / "parallel", lambda code: parallel)
    tiny = 1e-18
    series_result = noise.worst(noise.evaluate(tmp_path / "series", tpeak, tiny)).enc
    parallel_result = noise.worst(noise.evaluate(tmp_path / "parallel", tpeak, tiny)).enc
    assert series_result / series_enc(density, capacitance, tpeak) == pytest.approx(1.0, abs=2e-4)
    assert parallel_result / parallel_enc(current, tpeak) == pytest.approx(1.0, abs=2e-4)


def test_the_leakage_term_is_its_shot_noise_through_the_transfer(tmp_path):
    write_code(tmp_path, 0, {device("xm1"): series_out(1e-18, 6e-12)})
    transfer = noise.read_transfer(tmp_path / "ac0.raw", TPEAK)
    spectra = noise.read_noise(tmp_path / "noise0.raw", TPEAK)
    _, groups, _ = noise.variances(spectra, transfer, TPEAK, ILEAK)
    peak, _ = noise.shaped_peak(*transfer, TPEAK)
    assert math.sqrt(groups["leakage"]) / -peak / parallel_enc(2 * Q * ILEAK) == pytest.approx(1.0, abs=2e-4)


# SHAPED PEAK

def test_ideal_integrator_peaks_at_q_over_cf_e_and_goes_down():
    peak, time = noise.shaped_peak(AC_GRID, integrator(AC_GRID), TPEAK)
    assert peak < 0
    assert -peak / (Q / (CF * math.e)) == pytest.approx(1.0, abs=5e-3)
    assert time / TPEAK == pytest.approx(1.0, abs=0.01)


def test_a_non_inverting_integrator_peaks_upward():
    peak, _ = noise.shaped_peak(AC_GRID, -integrator(AC_GRID), TPEAK)
    assert peak / (Q / (CF * math.e)) == pytest.approx(1.0, abs=5e-3)


def test_peak_behind_the_reset_matches_the_time_domain_closed_form():
    resistance = 1e7  # tau_f of 2 us against tpeak of 1 us
    transfer = -resistance / (1 + 2j * math.pi * AC_GRID * resistance * CF)
    peak, time = noise.shaped_peak(AC_GRID, transfer, TPEAK)
    expected, expected_time = Shaper(TPEAK, resistance * CF).peak()
    assert -peak / (expected * Q / CF) == pytest.approx(1.0, abs=2e-4)
    assert time / expected_time == pytest.approx(1.0, abs=0.01)


def test_peak_needs_the_transfer_well_above_the_shaper():
    grid = np.logspace(2, 8, 301)
    with pytest.raises(NoiseError, match="stops at"):
        noise.shaped_peak(grid, integrator(grid), TPEAK)


# FIGURES AND THE WORST CODE

def white_for(enc):
    """Output density of a white current at IN of this ENC."""
    return parallel_out((enc * Q) ** 2 * 8.0 / (E2 * TPEAK))


def total_for(enc):
    """Output density of a white current at IN that, with the leakage, gives this ENC."""
    return white_for(enc) - parallel_out(2 * Q * ILEAK)


@pytest.mark.parametrize("target", [350.4, 349.6])
def test_an_enc_near_the_limit_is_printed_as_it_is(tmp_path, monkeypatch, capsys, target):
    write_run(tmp_path, lambda code: {device("xmb1"): total_for(target)})
    status, figures, _ = run_main(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert figures["enc_e"] == pytest.approx(target, abs=0.05)
    assert (figures["enc_e"] > 350) == (target > 350)


@pytest.mark.parametrize("levels, worst", [((300, 320, 310, 300), 1), ((300, 310, 320, 300), 2),
                                           ((330, 300, 300, 310), 0), ((300, 300, 310, 330), 3)])
def test_the_worst_code_is_the_noisiest(tmp_path, monkeypatch, capsys, levels, worst):
    write_run(tmp_path, lambda code: {device("xmb1"): total_for(levels[code])})
    status, figures, _ = run_main(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert figures["worst_code"] == worst
    assert figures["enc_e"] == pytest.approx(max(levels), abs=0.05)
    for code, level in enumerate(levels):
        assert figures[f"enc_code{code}_e"] == pytest.approx(level, abs=0.05)


def result(code, enc):
    return Result(code, enc, -1e-7, 1e-6, {}, True)


def test_worst_takes_the_larger_in_either_order_and_the_lower_code_on_a_tie():
    assert noise.worst([result(0, 300.0), result(3, 301.0)]).code == 3
    assert noise.worst([result(3, 300.0), result(0, 301.0)]).code == 0
    assert noise.worst([result(2, 300.0), result(1, 300.0)]).code == 1
    with pytest.raises(NoiseError):
        noise.worst([])


# BREAKDOWN

def schematic_devices():
    """Output densities of the schematic's devices, each a white current of a known ENC."""
    enc = {"xm1": 150.0, "xm1c": 60.0, "xm2": 70.0, "xm4": 30.0, "xm5": 50.0, "xmf": 140.0, "xm3": 4.0,
           "xmg2p1": 12.0, "xbi.xmcr1": 3.0}
    devices = {device(name): white_for(value) for name, value in enc.items()}
    enc["mb"] = 190.0
    for index in range(1, 21):
        devices[device(f"xmb{index}")] = white_for(enc["mb"] / math.sqrt(20))
    return enc, devices


def test_terms_are_grouped_by_the_schematic_names(tmp_path):
    enc, devices = schematic_devices()
    flicker_share = 0.6
    extra = [(device("xm1") + ".1overf", devices[device("xm1")] * flicker_share),
             (device("xm1") + ".id", devices[device("xm1")] * (1 - flicker_share))]
    write_run(tmp_path, lambda code: devices, extra=extra)
    result = noise.worst(noise.evaluate(tmp_path, TPEAK, ILEAK))
    assert result.grouped
    terms = result.terms
    assert terms["m1_flicker"] / (enc["xm1"] * math.sqrt(flicker_share)) == pytest.approx(1.0, abs=2e-4)
    assert terms["m1_white"] / (enc["xm1"] * math.sqrt(1 - flicker_share)) == pytest.approx(1.0, abs=2e-4)
    for term, name in (("m1c", "xm1c"), ("m2", "xm2"), ("reset", "xmf"), ("mb", "mb")):
        assert terms[term] / enc[name] == pytest.approx(1.0, abs=2e-4)
    assert terms["sink"] / math.hypot(enc["xm4"], enc["xm5"]) == pytest.approx(1.0, abs=2e-4)
    bias = math.sqrt(enc["xm3"] ** 2 + enc["xmg2p1"] ** 2 + enc["xbi.xmcr1"] ** 2)
    assert terms["bias"] / bias == pytest.approx(1.0, abs=2e-4)
    assert terms["other"] == 0
    summed = math.sqrt(sum(value ** 2 for value in terms.values()))
    assert summed / result.enc == pytest.approx(1.0, abs=2e-4)


def test_a_device_of_no_group_is_printed_under_other(tmp_path, monkeypatch, capsys):
    enc, devices = schematic_devices()
    devices[device("xmnew")] = white_for(25.0)
    write_run(tmp_path, lambda code: devices)
    status, figures, _ = run_main(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert figures["enc_other_e"] == pytest.approx(25.0, abs=0.05)


def test_extracted_names_give_the_total_but_no_groups(tmp_path, monkeypatch, capsys):
    devices = {f"onoise.m.xdut.m{index}.msky130_fd_pr__nfet_01v8": total_for(100.0) / 4 for index in range(4)}
    devices["onoise_r.xdut.r7"] = parallel_out(1e-32)
    write_run(tmp_path, lambda code: devices)
    status, figures, _ = run_main(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert figures["enc_e"] == pytest.approx(100.0, abs=0.05)
    assert not any(name.startswith("enc_m1") or name == "enc_other_e" for name in figures)
    results = noise.evaluate(tmp_path, TPEAK, ILEAK)
    assert not results[0].grouped and "m1" in results[0].missing
    assert any(line.startswith("breakdown: no device of m1") for line in noise.report(results))


@pytest.mark.parametrize("scale, closes", [(1.0011, False), (0.9989, False), (1.0009, True), (0.9991, True)])
def test_terms_must_add_up_to_the_total(tmp_path, scale, closes):
    _, devices = schematic_devices()
    write_run(tmp_path, lambda code: devices, scale=scale)
    if closes:
        noise.evaluate(tmp_path, TPEAK, ILEAK)
    else:
        with pytest.raises(NoiseError, match="add up"):
            noise.evaluate(tmp_path, TPEAK, ILEAK)


def test_device_names_keep_each_device_once():
    names = ["frequency", "inoise_spectrum",
             "onoise.m.xdut.xm1.msky130_fd_pr__nfet_01v8", "onoise.m.xdut.xm1.msky130_fd_pr__nfet_01v8.1overf",
             "onoise.m.xdut.xm1.msky130_fd_pr__nfet_01v8.id", "onoise.m.xdut.xm1.msky130_fd_pr__nfet_01v8.rbpd",
             "onoise_r.xdut.r1", "onoise_r.xdut.r1_thermal", "onoise_r.xdut.r1_1overf",
             "onoise_r2", "onoise_r2_thermal", "onoise_d.xdut.d1", "onoise_d.xdut.d1_id", "onoise_spectrum"]
    assert noise.device_names(names) == ["onoise.m.xdut.xm1.msky130_fd_pr__nfet_01v8", "onoise_r.xdut.r1",
                                         "onoise_r2", "onoise_d.xdut.d1"]


@pytest.mark.parametrize("instance, group", [
    ("xm1", "m1"), ("xm1c", "m1c"), ("xm2", "m2"), ("xm4", "sink"), ("xm5", "sink"), ("xmb1", "mb"),
    ("xmb20", "mb"), ("xmf", "reset"), ("xmbr", "bias"), ("xmbis", "bias"), ("xmbic", "bias"), ("xm3", "bias"),
    ("xmg5p1", "bias"), ("xmgbc", "bias"), ("xbn.xmuo1", "bias"), ("xmsn0", "bias"), ("xmip1", "bias"),
    ("xm3s", "bias"), ("xmvnd", "bias"), ("xmccr", "bias"), ("xm12", "other"), ("xmfb", "other"),
])
def test_group_of_each_schematic_instance(instance, group):
    assert noise.group_of(device(instance)) == group


def test_a_device_outside_the_dut_is_other():
    assert noise.group_of("onoise_r5") == "other"
    assert noise.group_of("onoise.m.xbench.xm1.msky130_fd_pr__nfet_01v8") == "other"


# BAD INPUTS

def test_a_missing_file_fails_with_one_line(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, lambda code: {device("xm1"): total_for(300.0)})
    (tmp_path / "noise2.raw").unlink()
    status, figures, error = run_main(tmp_path, monkeypatch, capsys)
    assert status == 1 and not figures
    assert error.startswith("noise:") and "noise2.raw" in error and error.count("\n") == 1


@pytest.mark.parametrize("name", ["ac1.raw", "noise3.raw"])
@pytest.mark.parametrize("damage", ["empty", "text", "truncated", "header"])
def test_an_empty_or_garbled_file_fails(tmp_path, monkeypatch, capsys, name, damage):
    write_run(tmp_path, lambda code: {device("xm1"): total_for(300.0)})
    path = tmp_path / name
    data = path.read_bytes()
    if damage == "empty":
        path.write_bytes(b"")
    elif damage == "text":
        path.write_text("frequency onoise_spectrum\n1e2 1e-9\n")
    elif damage == "truncated":
        path.write_bytes(data[:-12])
    else:
        path.write_bytes(data.replace(b"No. Points:", b"No. Pints:"))
    status, figures, error = run_main(tmp_path, monkeypatch, capsys)
    assert status == 1 and not figures
    assert error.startswith("noise:")


def test_nan_in_a_spectrum_fails(tmp_path):
    spectrum = total_for(300.0).copy()
    spectrum[30] = np.nan
    write_run(tmp_path, lambda code: {device("xm1"): spectrum})
    with pytest.raises(NoiseError, match="NaN"):
        noise.evaluate(tmp_path, TPEAK, ILEAK)


def test_a_noise_plot_without_device_spectra_fails(tmp_path):
    write_run(tmp_path, lambda code: {device("xm1"): total_for(300.0)})
    write_raw(tmp_path / "noise0.raw", ["frequency", "inoise_spectrum", "onoise_spectrum"],
              [NOISE_GRID, np.ones(71), np.sqrt(total_for(300.0))])
    with pytest.raises(NoiseError, match="points-per-summary"):
        noise.evaluate(tmp_path, TPEAK, ILEAK)


@pytest.mark.parametrize("grid, message", [
    (np.logspace(2, 9, 36), "step"),  # 5 a decade
    (np.logspace(2, 9, 70), "step"),  # 9.9 a decade
    (np.delete(np.logspace(2, 9, 71), range(30, 40)), "step"),  # a decade missing
    (np.logspace(math.log10(160.0), 9, 70), "cover"),  # the band starts at 159.2 Hz
    (np.logspace(2, math.log10(1.58e8), 63), "cover"),  # and ends at 159.2 MHz
])
def test_a_sparse_gapped_or_short_noise_sweep_fails(tmp_path, grid, message):
    write_run(tmp_path, lambda code: {device("xm1"): parallel_out(1e-27, grid)}, frequency=grid)
    with pytest.raises(NoiseError, match=message):
        noise.evaluate(tmp_path, TPEAK, ILEAK)


def test_a_sweep_just_inside_the_band_passes(tmp_path):
    grid = np.logspace(math.log10(159.0), math.log10(1.6e8), 62)
    write_run(tmp_path, lambda code: {device("xm1"): parallel_out(1e-27, grid)}, frequency=grid)
    assert noise.evaluate(tmp_path, TPEAK, ILEAK)


def test_a_sparse_ac_sweep_fails(tmp_path):
    write_run(tmp_path, lambda code: {device("xm1"): parallel_out(1e-27)}, ac_grid=np.logspace(2, 9, 50))
    with pytest.raises(NoiseError, match="step"):
        noise.evaluate(tmp_path, TPEAK, ILEAK)


@pytest.mark.parametrize("variable, value", [("SIGNOFF_TPEAK", None), ("SIGNOFF_ILEAK", "1e-10x"),
                                             ("SIGNOFF_TPEAK", "-1e-6")])
def test_a_missing_or_garbled_parameter_fails(tmp_path, monkeypatch, capsys, variable, value):
    write_run(tmp_path, lambda code: {device("xm1"): total_for(300.0)})
    monkeypatch.setenv("SIGNOFF_TPEAK", str(TPEAK))
    monkeypatch.setenv("SIGNOFF_ILEAK", str(ILEAK))
    if value is None:
        monkeypatch.delenv(variable)
    else:
        monkeypatch.setenv(variable, value)
    assert noise.main([str(tmp_path)]) == 1
    assert capsys.readouterr().err.startswith(f"noise: {variable}")


# THE BENCH WITH A STAND-IN CELL

@pytest.mark.ngspice
def test_bench_on_a_resistor_noise_stand_in(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    deck = (ROOT / "benches" / "csa_noise.sp").read_text().splitlines()
    parameters = f".param vdd=1.8 cd=5e-12 ileak={ILEAK:g} cload=1e-12 tpeak={TPEAK:g} qfull=5e-14"
    standin = ROOT / "tests" / "cases" / "noise_standin.spice"
    (tmp_path / "run.sp").write_text("\n".join([deck[0], parameters, f".include {standin}"] + deck[1:]) + "\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    log = result.stdout + result.stderr
    assert result.returncode == 0 and "error" not in log.lower(), log
    results = noise.evaluate(tmp_path, TPEAK, ILEAK)
    kt = BOLTZMANN * (27.0 + 273.15)
    expected = parallel_enc(4 * kt / 1e8 + 4 * kt / 1e12 + 2 * Q * ILEAK)
    for item in results:
        assert item.enc / expected == pytest.approx(1.0, abs=3e-3)
        assert not item.grouped


# ENDS OF THE SWEEP

def test_a_total_that_does_not_fall_off_fails(tmp_path):
    rising = white_for(300.0) * (NOISE_GRID / 1e2) ** 4
    write_run(tmp_path, lambda code: {device("xm1"): rising})
    with pytest.raises(NoiseError, match="fall off beyond 1e\\+09"):
        noise.evaluate(tmp_path, TPEAK, ILEAK)


@pytest.mark.parametrize("share, fails", [(1e-3, False), (0.3, True)])
def test_a_part_may_end_rising_only_where_it_is_negligible(tmp_path, share, fails):
    # the total keeps falling at 1 GHz, where the series part is about 1e-4 of the variance
    series = series_out(1e-18, 6e-12)
    weight = np.abs(noise.shaper(NOISE_GRID, TPEAK)) ** 2 * NOISE_GRID
    rising = share * series[-1] * weight[-1] * (NOISE_GRID / 1e9) ** 2 / weight
    write_run(tmp_path, lambda code: {device("xm2"): series, device("xmin0"): rising})
    if fails:
        with pytest.raises(NoiseError, match="fall off"):
            noise.evaluate(tmp_path, TPEAK, ILEAK)
    else:
        noise.evaluate(tmp_path, TPEAK, ILEAK)


def test_main_without_a_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert noise.main([]) == 1
    assert capsys.readouterr().err.startswith("noise: give the run folder")
