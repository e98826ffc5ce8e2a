import io
import math
import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from frontcells.measure import noise_tran
from frontcells.measure.noise_tran import CHARGE, InputNoise, MeasureError, Trnoise
from frontcells.sizing.enc import Shaper, closed_form_weights

CASES = Path(__file__).parent / "cases" / "noise_tran"
TPEAK = 1e-6
FREQUENCY = np.geomspace(1.0, 1e9, 181)
KT = 1.380649e-23 * 300.15


def band_weight(frequency, low=1e3, high=1e7):
    return np.where((frequency >= low) & (frequency <= high), 1.0, 0.0)


# FIT ON CONSTRUCTED SPECTRA

SPECTRA = {
    "parallel white": InputNoise(2e-27, 0, 0, 0, 0, 0),
    "parallel 1/f": InputNoise(0, 3e-23, 1.0, 0, 0, 0),
    "parallel both": InputNoise(2e-27, 3e-22, 0.8, 0, 0, 0),
    "series both": InputNoise(0, 0, 0, 4e-40, 1e-33, 1.1),
    "series and parallel": InputNoise(1.2e-27, 1e-20, 1.6, 4e-40, 1e-33, 1.1),
}


@pytest.mark.parametrize("name", SPECTRA)
def test_fit_recovers_constructed_spectrum(name):
    true = SPECTRA[name]
    weight = band_weight(FREQUENCY)
    fitted = noise_tran.fit_input_noise(FREQUENCY, true.density(FREQUENCY), weight)
    inside = weight > 0
    assert np.max(np.abs(fitted.density(FREQUENCY[inside]) / true.density(FREQUENCY[inside]) - 1)) < 2e-3
    for term, exponent in (("white", None), ("flicker", "alpha"), ("series_white", None),
                           ("series_flicker", "series_alpha")):
        expected, found = getattr(true, term), getattr(fitted, term)
        if expected > 0:
            assert found / expected == pytest.approx(1, abs=0.02), term
            if exponent:
                assert getattr(fitted, exponent) == pytest.approx(getattr(true, exponent), abs=0.01)
        else:
            # an absent term may take up at most a thousandth of the density anywhere in the band
            alone = InputNoise(**{field: (getattr(fitted, field) if field in (term, exponent) else 0.0)
                                  for field in InputNoise.__dataclass_fields__})
            assert np.max(alone.density(FREQUENCY[inside]) / true.density(FREQUENCY[inside])) < 1e-3, term


def test_realise_recovers_sizes_in_trnoise_shapes():
    shapes = Trnoise(25e-9, 65536)
    true = SPECTRA["series and parallel"]
    density = true.density(FREQUENCY, shapes)
    weight = band_weight(FREQUENCY, 2e4, 5e6)
    realised = noise_tran.realise(true, FREQUENCY, density, weight, shapes)
    for term in ("white", "flicker", "series_white", "series_flicker"):
        assert getattr(realised, term) / getattr(true, term) == pytest.approx(1, abs=1e-3), term


@pytest.mark.parametrize("change", ["negative density", "short", "no weight", "falling frequency"])
def test_fit_refuses_bad_input(change):
    density = SPECTRA["parallel white"].density(FREQUENCY)
    frequency, weight = FREQUENCY.copy(), band_weight(FREQUENCY)
    if change == "negative density":
        density[50] = -density[50]
    elif change == "short":
        frequency, density, weight = frequency[:5], density[:5], weight[:5]
    elif change == "no weight":
        weight = np.zeros_like(weight)
    else:
        frequency = frequency[::-1]
    with pytest.raises(MeasureError):
        noise_tran.fit_input_noise(frequency, density, weight)


# TRNOISE CONVERSION

def kasdin_taps(length, alpha):
    taps = np.ones(length)
    for index in range(1, length):
        taps[index] = taps[index - 1] * (alpha / 2 + index - 1) / index
    return taps


def kasdin_sequence(generator, taps, amplitude):
    """ngspice's 1/f sequence: white of rms NAMP through Kasdin's taps, by one FFT of the sequence's length."""
    white = generator.normal(0.0, amplitude, len(taps))
    return np.fft.irfft(np.fft.rfft(taps) * np.fft.rfft(white), len(taps))


def periodogram(sequence, sample):
    """One-sided density of a sequence of samples every sample seconds, at its DFT bins from the first."""
    length = len(sequence)
    spectrum = 2 * sample / length * np.abs(np.fft.rfft(sequence)) ** 2
    return np.fft.rfftfreq(length, sample)[1:-1], spectrum[1:-1]


def test_white_amplitude_gives_its_density():
    sample, density = 25e-9, 3e-17
    white, flicker = noise_tran.trnoise_amplitudes(density, 0.0, 0.0, sample)
    assert flicker == 0
    samples = np.random.default_rng(11).normal(0.0, white, 1 << 18)
    frequency, found = periodogram(samples, sample)
    assert np.mean(found) / density == pytest.approx(1, abs=0.02)


@pytest.mark.parametrize("alpha", [1.0, 1.5])
def test_flicker_amplitude_gives_the_modelled_density(alpha):
    sample, length, density = 25e-9, 1 << 14, 2e-13
    _, amplitude = noise_tran.trnoise_amplitudes(0.0, density, alpha, sample)
    generator, taps = np.random.default_rng(5), kasdin_taps(length, alpha)
    found = np.mean([periodogram(kasdin_sequence(generator, taps, amplitude), sample)[1] for _ in range(64)], axis=0)
    frequency = np.fft.rfftfreq(length, sample)[1:-1]
    shapes = Trnoise(sample, length)
    # the model without the sample hold, which a sequence of samples does not have
    modelled = density * shapes.flicker(frequency, alpha) / shapes.hold(frequency)
    for low in (16, 160, 1600):
        bins = slice(low, 4 * low)
        assert np.mean(found[bins]) / np.mean(modelled[bins]) == pytest.approx(1, abs=0.06), low
    nominal = density * frequency[20:40] ** -alpha
    assert np.mean(nominal) / np.mean(modelled[20:40]) > 1.05  # the wrap-round shortfall is modelled


def test_trnoise_shortfall_grows_with_alpha():
    shapes = Trnoise(25e-9, 65536)
    frequency = np.array([1e5])
    shortfall = [float(shapes.flicker(frequency, alpha)[0] / (frequency[0] ** -alpha * shapes.hold(frequency)[0]))
                 for alpha in (1.9, 1.0)]
    assert shortfall[0] < 0.2 and 0.9 < shortfall[1] < 1.0


@pytest.mark.parametrize("white, flicker, alpha", [(-1e-27, 0, 0), (0, 1e-20, 2.0), (0, 1e-20, 0.0)])
def test_trnoise_amplitudes_refuse_bad_input(white, flicker, alpha):
    with pytest.raises(MeasureError):
        noise_tran.trnoise_amplitudes(white, flicker, alpha, 25e-9)


@pytest.mark.parametrize("alpha", [1.999, 0.001])
def test_trnoise_amplitudes_take_exponents_just_inside(alpha):
    assert noise_tran.trnoise_amplitudes(0.0, 1e-20, alpha, 25e-9)[1] > 0


def test_sequence_length_follows_ngspice():
    assert Trnoise.for_run(25e-9, 1.05e-3).length == 65536
    assert Trnoise.for_run(1e-9, 8.1805e-6).length == 8192
    assert Trnoise.for_run(1e-9, 8.1835e-6).length == 16384


def test_series_source_scales_to_detector():
    noise = InputNoise(2e-27, 0, 0, 4e-40, 0, 0)
    parameters = noise_tran.trnoise_parameters(noise, 5e-12, 25e-9)
    assert 2 * parameters["series"]["white"] ** 2 * 25e-9 * (5e-12) ** 2 / 4e-40 == pytest.approx(1, abs=1e-9)
    assert 2 * parameters["parallel"]["white"] ** 2 * 25e-9 / 2e-27 == pytest.approx(1, abs=1e-9)


# TIME-DOMAIN CR-RC

def test_crrc_filter_white_noise_gain_matches_closed_form():
    step = TPEAK / 50
    impulse = np.zeros(20000)
    impulse[0] = 1.0
    gain = np.sum(noise_tran.crrc_filter(impulse, step, TPEAK) ** 2)
    closed = 2 * step / (8 * TPEAK)  # samples of unit variance have density 2 step
    assert gain / closed == pytest.approx(1, abs=0.03)  # the hold between samples takes 2%
    frequency = np.geomspace(1.0, 1e10, 4001)
    hold = np.sinc(frequency * step) ** 4
    exact = 2 * step * np.trapezoid(hold * np.abs(noise_tran.crrc(frequency, TPEAK)) ** 2 * frequency, np.log(frequency))
    assert gain / exact == pytest.approx(1, abs=3e-3)  # read at the sample instants only, 0.14% below the cycle mean


def test_crrc_filter_of_seeded_white_noise():
    step, density = TPEAK / 40, 1e-16
    samples = np.random.default_rng(3).normal(0.0, math.sqrt(density / (2 * step)), 400000)
    shaped = noise_tran.crrc_filter(samples, step, TPEAK)[2000:]
    assert np.mean(shaped ** 2) / (density / (8 * TPEAK)) == pytest.approx(1, abs=0.04)


def test_crrc_filter_step_peaks_at_one_over_e():
    step = TPEAK / 100
    shaped = noise_tran.crrc_filter(np.ones(1000), step, TPEAK)
    assert np.max(shaped) * math.e == pytest.approx(1, abs=0.005)
    assert np.argmax(shaped) * step / TPEAK == pytest.approx(1, abs=0.02)


# SHAPED PEAK

@pytest.mark.parametrize("sign", [1, -1])
def test_shaped_peak_of_integrator(sign):
    feedback = 200e-15
    gain = sign / (2j * math.pi * FREQUENCY * feedback)
    assert noise_tran.shaped_peak(FREQUENCY, gain, TPEAK) * math.e * feedback == pytest.approx(1, abs=0.005)


def test_shaped_peak_with_reset_matches_sizing_shaper():
    feedback, reset = 200e-15, 1e7
    gain = -reset / (1 + 2j * math.pi * FREQUENCY * reset * feedback)
    expected = Shaper(TPEAK, reset * feedback).peak()[0] / feedback
    assert noise_tran.shaped_peak(FREQUENCY, gain, TPEAK) / expected == pytest.approx(1, abs=0.002)


def test_pulse_peak_drops_what_both_transients_share():
    step, feedback, charge = TPEAK / 100, 200e-15, 1e-15
    time = np.arange(4000) * step
    start = 0.9 - 3e-5 * np.exp(-time / (0.5 * TPEAK))
    edge = np.where(time >= 1e-5, charge / feedback, 0.0)
    peak = noise_tran.pulse_peak(step, start - edge, start + edge, TPEAK, charge)
    assert peak * math.e * feedback == pytest.approx(1, abs=0.005)


# SPECTRAL ENC

def ideal_gain(feedback=200e-15, reset=1e12):
    return -reset / (1 + 2j * math.pi * FREQUENCY * reset * feedback)


def test_spectral_enc_of_parallel_white_matches_hand_calculation():
    gain, density = ideal_gain(), 1.5e-27
    result = noise_tran.spectral_enc(0, FREQUENCY, density * np.abs(gain) ** 2, gain, 0.0, TPEAK)
    parallel, _, _ = closed_form_weights(TPEAK)
    assert result.enc / (math.sqrt(density * parallel) / CHARGE) == pytest.approx(1, abs=0.01)


def test_spectral_enc_of_series_white_matches_hand_calculation():
    gain, density = ideal_gain(), 4e-40
    output = density * (2 * math.pi * FREQUENCY) ** 2 * np.abs(gain) ** 2
    result = noise_tran.spectral_enc(0, FREQUENCY, output, gain, 0.0, TPEAK)
    _, series, _ = closed_form_weights(TPEAK)
    assert result.enc / (math.sqrt(density * series) / CHARGE) == pytest.approx(1, abs=0.01)


def test_spectral_enc_adds_leakage_shot_noise():
    gain, leakage = ideal_gain(), 1e-10
    result = noise_tran.spectral_enc(0, FREQUENCY, 1e-60 * np.ones_like(FREQUENCY), gain, leakage, TPEAK)
    parallel, _, _ = closed_form_weights(TPEAK)
    assert result.enc / (math.sqrt(2 * CHARGE * leakage * parallel) / CHARGE) == pytest.approx(1, abs=0.01)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_code_is_the_largest_enc(order):
    gain = ideal_gain()
    results = [noise_tran.spectral_enc(code, FREQUENCY, level * np.abs(gain) ** 2, gain, 0.0, TPEAK)
               for code, level in zip(order, (1e-27, 1.1e-27))]
    assert noise_tran.worst(results).code == order[1]


@pytest.mark.parametrize("tail", ["low", "high"])
def test_band_holds_its_share(tail):
    centre = 1e5
    density = np.exp(-np.log(FREQUENCY / centre) ** 2)
    density *= np.where(FREQUENCY < centre, 3.0, 1.0) if tail == "low" else np.where(FREQUENCY > centre, 3.0, 1.0)
    low, high = noise_tran.band(FREQUENCY, density, 0.98)
    inside = (FREQUENCY >= low) & (FREQUENCY <= high)
    share = np.trapezoid(density[inside], np.log(FREQUENCY[inside])) / np.trapezoid(density, np.log(FREQUENCY))
    assert share == pytest.approx(0.98, abs=0.01)
    if tail == "low":
        assert centre / low > high / centre
    else:
        assert centre / low < high / centre


# FIGURES

@pytest.mark.parametrize("ratio", [0.7999, 1.2501])
def test_ratio_just_outside_the_row_is_printed_as_such(ratio):
    stream = io.StringIO()
    noise_tran.print_figures({"enc_ratio": noise_tran.enc_ratio(ratio * 332.0, 332.0)}, stream)
    assert stream.getvalue() == f"enc_ratio = {ratio:g}\n"


@pytest.mark.parametrize("tran, spectral", [(300.0, 0.0), (300.0, math.nan), (-1.0, 300.0), (math.inf, 300.0)])
def test_ratio_refuses_what_it_cannot_compare(tran, spectral):
    with pytest.raises(MeasureError):
        noise_tran.enc_ratio(tran, spectral)


# NGSPICE OUTPUT

@pytest.mark.parametrize("text, says", [
    (None, "was not written"),
    ("", "can't be read"),
    (" frequency       v(out)          v(out)\n", "can't be read"),
    (" frequency v(out) v(out)\n 1.0 1.0 2.0\n", "rows"),
    (" frequency v(out) v(out)\n 1.0 abc 2.0\n 2.0 1.0 2.0\n", "can't be read"),
    (" frequency v(out) v(out)\n 1.0 nan 2.0\n 2.0 1.0 2.0\n", "not finite"),
    (" frequency v(out)\n 1.0 2.0\n 2.0 1.0\n", "columns"),
    (" frequency v(out) v(out)\n 2.0 1.0 2.0\n 1.0 1.0 2.0\n", "does not rise"),
])
def test_read_columns_fails_on_missing_empty_or_garbled_output(tmp_path, text, says):
    path = tmp_path / "transfer_code0.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(MeasureError, match=says):
        noise_tran.read_columns(path, 3, 2)


def test_read_spectra_fails_on_differing_frequencies(tmp_path):
    rows = noise_tran.spectrum_rows()
    frequency = np.geomspace(1.0, 1e9, rows)
    np.savetxt(tmp_path / "transfer_code0.txt", np.column_stack([frequency, -np.ones(rows), np.zeros(rows)]),
               header="frequency v(out) v(out)", comments="")
    np.savetxt(tmp_path / "noise_code0.txt", np.column_stack([frequency * 1.01, np.ones(rows), np.ones(rows)]),
               header="frequency onoise_spectrum inoise_spectrum", comments="")
    with pytest.raises(MeasureError, match="differ"):
        noise_tran.read_spectra(tmp_path, 0)


@pytest.mark.parametrize("step, end, says", [(1.002e-8, 1e-5, "sampled every"), (1e-8, 1.0001e-5, "ends at"),
                                             (1e-8, 1e-5, None)])
def test_read_waveform_checks_step_and_length(tmp_path, step, end, says):
    time = np.arange(1001) * 1e-8
    np.savetxt(tmp_path / "run.txt", np.column_stack([time, np.zeros_like(time)]), header="time v(out)", comments="")
    if says is None:
        assert len(noise_tran.read_waveform(tmp_path / "run.txt", step, end)[0]) == 1001
    else:
        with pytest.raises(MeasureError, match=says):
            noise_tran.read_waveform(tmp_path / "run.txt", step, end)


def test_read_spectra_needs_every_row(tmp_path):
    rows = noise_tran.spectrum_rows() - 1
    frequency = np.geomspace(1.0, 1e9, rows)
    for name in ("transfer_code0.txt", "noise_code0.txt"):
        np.savetxt(tmp_path / name, np.column_stack([frequency, -np.ones(rows), np.ones(rows)]),
                   header="frequency a b", comments="")
    with pytest.raises(MeasureError, match="rows"):
        noise_tran.read_spectra(tmp_path, 0)


@pytest.mark.ngspice
def test_simulate_fails_when_the_deck_stops_early(tmp_path):
    deck = "* stops early\nR1 a 0 1k\nI1 0 a 1m\n.control\nop\nquit\necho deck_done = 1\n.endc\n.end\n"
    with pytest.raises(MeasureError, match="did not reach the end"):
        noise_tran.simulate(deck, tmp_path, "early", [])


def test_flicker_lengths_are_read_from_ngspice_output():
    text = "Reference value : 0\n65536 1/f noise values in time domain created\n" \
           "65536 1/f noise values in time domain created\nNo. of Data Rows : 4\n"
    assert noise_tran.flicker_lengths(text) == [65536, 65536]
    assert noise_tran.flicker_lengths("no sequences\n") == []


# ENVIRONMENT

def environment(tmp_path, **changes):
    values = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(CASES / "header.spice"),
              "SIGNOFF_NETLIST": str(CASES / "fc_csa_standin.spice"), "SIGNOFF_CORNER": "tt_hot",
              "SIGNOFF_VDD": "1.8", "SIGNOFF_CD": "5e-12", "SIGNOFF_ILEAK": "1e-10", "SIGNOFF_TPEAK": "1e-06"}
    values.update(changes)
    return {key: value for key, value in values.items() if value is not None}


def test_bench_reads_the_corner(tmp_path):
    bench = noise_tran.bench_from_environment(environment(tmp_path))
    assert (bench.cd, bench.ileak, bench.tpeak, bench.vdd) == (5e-12, 1e-10, 1e-6, 1.8)
    assert bench.sample == pytest.approx(TPEAK / noise_tran.SAMPLES_PER_TPEAK, rel=1e-12)


@pytest.mark.parametrize("change", [{"SIGNOFF_TPEAK": None}, {"SIGNOFF_CD": "five"}, {"SIGNOFF_TPEAK": "0"},
                                    {"SIGNOFF_NETLIST": "/nonexistent/fc_csa.spice"}, {"SIGNOFF_DIR": None}])
def test_main_fails_with_one_line_on_a_bad_environment(tmp_path, monkeypatch, capsys, change):
    for key, value in environment(tmp_path, **change).items():
        monkeypatch.setenv(key, value)
    for key, value in change.items():
        if value is None:
            monkeypatch.delenv(key, raising=False)
    assert noise_tran.main() == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("noise_tran: ") and captured.err.count("\n") == 1


# NGSPICE RUNS

@pytest.mark.ngspice
def test_bench_on_standin(tmp_path):
    """The whole bench on a stand-in whose only noise is its 10 Mohm reset, against the hand calculation."""
    bench = noise_tran.bench_from_environment(environment(tmp_path))
    figures = noise_tran.measure(bench)
    expected = {}
    for code in noise_tran.CODES:
        feedback = (160 + 20 * (code & 1) + 40 * (code >> 1)) * 1e-15
        parallel = Shaper(TPEAK, 10e6 * feedback).weights()[0]
        expected[code] = math.sqrt((4 * KT / 10e6 + 2 * CHARGE * 1e-10) * parallel) / CHARGE
        assert figures[f"enc_spectral_code{code}_e"] / expected[code] == pytest.approx(1, abs=0.005)
    assert figures["code"] == max(expected, key=expected.get)
    assert figures["peak_ratio"] == pytest.approx(1, abs=0.003)
    assert figures["fit_error_pct"] < 0.5 and figures["realised_error_pct"] < 0.5
    # 5 sigma of the record's statistics
    assert figures["enc_ratio"] == pytest.approx(1, abs=5 * figures["stat_error_pct"] / 100)


@pytest.mark.ngspice
def test_trnoise_calibration_in_ngspice(tmp_path):
    """trnoise sized by trnoise_amplitudes, shaped by the CR-RC: white against the closed form, and 1/f^1.8
    against the modelled density, which ngspice gives at about a third of the nominal one."""
    sample, stop, settle, white_density, flicker_density, alpha = 25e-9, 4e-3, 50e-6, 1e-16, 1e-13, 1.8
    white, _ = noise_tran.trnoise_amplitudes(white_density, 0.0, 0.0, sample)
    _, flicker = noise_tran.trnoise_amplitudes(0.0, flicker_density, alpha, sample)
    deck = "\n".join([
        "* trnoise calibration", f"VW w 0 DC 0 trnoise({white:.6g} {sample:g} 0 0)", "RW w 0 1k",
        f"VF f 0 DC 0 trnoise(0 {sample:g} {alpha:g} {flicker:.6g})", "RF f 0 1k", ".options interp",
        ".control", "set wr_singlescale", "save v(w) v(f)", f"tran {sample:g} {stop:g}",
        "wrdata calibration.txt v(w) v(f)", ".endc", ".end", ""])
    (tmp_path / "calibration.sp").write_text(deck)
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    result = subprocess.run(["ngspice", "-b", "calibration.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120, env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert result.returncode == 0, result.stdout[-500:]
    data = noise_tran.read_columns(tmp_path / "calibration.txt", 3, int(stop / sample))

    shapes = Trnoise.for_run(sample, stop)
    frequency = np.geomspace(1.0, 1e10, 4001)
    weight = np.abs(noise_tran.crrc(frequency, TPEAK)) ** 2

    def variance(density):
        return np.trapezoid(density * weight * frequency, np.log(frequency))

    found = [np.mean(noise_tran.crrc_filter(column - column[0], sample, TPEAK)[int(settle / sample):] ** 2)
             for column in (data[:, 1], data[:, 2])]
    assert found[0] / (white_density / (8 * TPEAK)) == pytest.approx(1, abs=0.1)
    assert found[0] / variance(white_density * shapes.white(frequency)) == pytest.approx(1, abs=0.1)
    assert found[1] / variance(flicker_density * shapes.flicker(frequency, alpha)) == pytest.approx(1, abs=0.15)
    assert found[1] / variance(flicker_density * frequency ** -alpha) < 0.6


@pytest.mark.ngspice
def test_main_fails_when_ngspice_fails(tmp_path, monkeypatch, capsys):
    for key, value in environment(tmp_path, SIGNOFF_NETLIST=str(CASES / "fc_csa_broken.spice")).items():
        monkeypatch.setenv(key, value)
    assert noise_tran.main() == 1
    error = capsys.readouterr().err
    assert "ngspice failed" in error and error.count("\n") == 1
