import math
import os
import re
import sys
import time
import warnings
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import jinja2
import numpy as np
from scipy import optimize, signal

from ..sizing import spice
from . import noise
from .noise import shaper as crrc

CHARGE = spice.CHARGE

# SPECTRA
SPECTRUM = {"start": 1.0, "stop": 1e9, "per_decade": 20}
CODES = (0, 1, 2, 3)
INTEGRATION_PER_DECADE = 200

# CHARGE RESPONSE
PULSE_CHARGE = 1e-15  # C
PULSE_DELAY = 2e-6
PULSE_WIDTH = 8e-9
PULSE_EDGE = 1e-9
PULSE_TPEAKS = 30  # response window after the pulse
PULSE_STEPS_PER_TPEAK = 100

# FIT
BAND_SHARE = 0.98  # judged band: 98% of ENC^2, 1% left out at either end
FIT_FRACTION = 1e-3  # fitted band: ENC^2 density per ln f at 0.1% of its peak or more
ALPHA_RANGE = (0.2, 1.95)  # trnoise takes exponents between 0 and 2
ALPHA_GRID = 36

# NOISE TRANSIENT
SAMPLES_PER_TPEAK = 40  # trnoise interval NT
OUTPUT_PER_SAMPLE = 2
SETTLE_TPEAKS = 50
RECORD_TPEAKS = 1000
BATCHES = 20

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
FILES = {"transfer": "transfer_code{}.txt", "noise": "noise_code{}.txt", "plus": "pulse_plus_code{}.txt",
         "minus": "pulse_minus_code{}.txt", "run": "noise_run.txt"}
DONE = "deck_done"
FLICKER_VALUES = re.compile(r"^(\d+) 1/f noise values in time domain created", re.MULTILINE)
DECKS = jinja2.Environment(loader=jinja2.FileSystemLoader(Path(__file__).parent / "decks"),
                           undefined=jinja2.StrictUndefined, keep_trailing_newline=True)


class MeasureError(RuntimeError):
    pass


# BENCH

@dataclass(frozen=True)
class Bench:
    corner: str
    folder: Path
    header: Path
    netlist: Path
    vdd: float
    cd: float
    ileak: float
    tpeak: float

    @property
    def sample(self):
        return self.tpeak / SAMPLES_PER_TPEAK

    @property
    def settle(self):
        return SETTLE_TPEAKS * self.tpeak

    @property
    def record(self):
        return RECORD_TPEAKS * self.tpeak

    @property
    def stop(self):
        return self.settle + self.record


def _number(environment, name, zero=False):
    text = environment.get(name)
    if text is None or not text.strip():
        raise MeasureError(f"{name} is not set")
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{name} = {text!r} is not a number") from None
    if not math.isfinite(value) or value < 0 or (value == 0 and not zero):
        raise MeasureError(f"{name} = {text} is not a positive number")
    return value


def bench_from_environment(environment=os.environ):
    """The corner's bench from the variables that signoff sets for a command bench."""
    paths = {}
    for key, name in (("folder", "SIGNOFF_DIR"), ("header", "SIGNOFF_HEADER"), ("netlist", "SIGNOFF_NETLIST")):
        text = environment.get(name)
        if not text:
            raise MeasureError(f"{name} is not set")
        paths[key] = Path(text)
    if not paths["folder"].is_dir():
        raise MeasureError(f"run folder {paths['folder']} does not exist")
    for key in ("header", "netlist"):
        if not paths[key].is_file():
            raise MeasureError(f"{paths[key]} does not exist")
    return Bench(corner=environment.get("SIGNOFF_CORNER") or "unnamed", **paths,
                 vdd=_number(environment, "SIGNOFF_VDD"), cd=_number(environment, "SIGNOFF_CD"),
                 ileak=_number(environment, "SIGNOFF_ILEAK", zero=True),
                 tpeak=_number(environment, "SIGNOFF_TPEAK"))


def trim_levels(code, vdd):
    return {"number": code, "trim0": vdd * (code & 1), "trim1": vdd * (code >> 1 & 1)}


# DECKS

def spectra_deck(bench):
    step = bench.tpeak / PULSE_STEPS_PER_TPEAK
    current = PULSE_CHARGE / (PULSE_WIDTH + PULSE_EDGE)
    pulse = {"plus": f"{current:.6g}", "minus": f"{-current:.6g}", "delay": f"{PULSE_DELAY:g}",
             "edge": f"{PULSE_EDGE:g}", "width": f"{PULSE_WIDTH:g}", "step": f"{step:.6g}",
             "stop": f"{PULSE_DELAY + PULSE_TPEAKS * bench.tpeak:.6g}"}
    return DECKS.get_template("noise_tran_spectra.sp.j2").render(
        corner=bench.corner, header=bench.header, netlist=bench.netlist, pulse=pulse,
        spectrum={key: f"{value:g}" for key, value in SPECTRUM.items()}, files=FILES,
        codes=[trim_levels(code, bench.vdd) for code in CODES])


def run_deck(bench, code, parameters):
    """The noise transient of one code; parameters maps 'parallel' and 'series' to trnoise values."""
    return DECKS.get_template("noise_tran_run.sp.j2").render(
        corner=bench.corner, header=bench.header, netlist=bench.netlist, code=trim_levels(code, bench.vdd),
        sample=f"{bench.sample:.6g}", step=f"{bench.sample / OUTPUT_PER_SAMPLE:.6g}", stop=f"{bench.stop:.6g}",
        files=FILES, **{kind: {key: f"{value:.6g}" for key, value in source.items()}
                        for kind, source in parameters.items()})


def simulate(deck, folder, name, outputs):
    """Runs a deck in the run folder on one thread and returns what ngspice printed; any error raises.

    The files that the deck writes are removed first, so a run that writes none can't pass on old ones,
    and the deck must reach its last line, which prints DONE.
    """
    folder = Path(folder)
    (folder / ".spiceinit").write_text(SPICEINIT)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    text = spice.run_text(deck, folder, name)
    if not re.search(rf"^{DONE} = 1\s*$", text, re.MULTILINE):
        raise MeasureError(f"ngspice did not reach the end of {name}.sp")
    return text


# NGSPICE OUTPUT

def read_columns(path, columns, least_rows):
    """The numeric table that wrdata wrote under its header line, one row a point."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path.name} was not written")
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("error")
            data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (ValueError, UserWarning) as error:
        raise MeasureError(f"{path.name} can't be read ({error})") from None
    if data.shape[1] != columns or len(data) < least_rows:
        raise MeasureError(f"{path.name} holds {len(data)} rows of {data.shape[1]} columns, "
                           f"expected {least_rows} or more of {columns}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path.name} holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path.name}: its first column does not rise")
    return data


def spectrum_rows():
    decades = math.log10(SPECTRUM["stop"] / SPECTRUM["start"])
    return int(round(decades * SPECTRUM["per_decade"])) + 1


def read_spectra(folder, code):
    """Frequency, output noise density (V^2/Hz) and transfer from a current into IN to OUT (V/A)."""
    folder = Path(folder)
    transfer = read_columns(folder / FILES["transfer"].format(code), 3, spectrum_rows())
    noise = read_columns(folder / FILES["noise"].format(code), 3, spectrum_rows())
    if len(transfer) != len(noise) or not np.allclose(transfer[:, 0], noise[:, 0], rtol=1e-9, atol=0):
        raise MeasureError(f"code {code}: the .ac and .noise frequencies differ")
    gain = transfer[:, 1] + 1j * transfer[:, 2]
    if np.any(noise[:, 1] <= 0) or np.any(gain == 0):
        raise MeasureError(f"code {code}: a noise density or a transfer is zero")
    return noise[:, 0], noise[:, 1] ** 2, gain


def read_waveform(path, step, least_time):
    """Time and OUT of a transient written every step."""
    data = read_columns(path, 2, 3)
    if not np.allclose(np.diff(data[:, 0]), step, rtol=1e-3, atol=0):
        raise MeasureError(f"{Path(path).name} is not sampled every {step:g} s")
    if data[-1, 0] < least_time * (1 - 1e-6):
        raise MeasureError(f"{Path(path).name} ends at {data[-1, 0]:g} s, before {least_time:g} s")
    return data[:, 0], data[:, 1]


def flicker_lengths(text):
    """Lengths of the 1/f sequences that ngspice reported making."""
    return [int(value) for value in FLICKER_VALUES.findall(text)]


# SHAPER

def _log_grid(low, high, per_decade=INTEGRATION_PER_DECADE):
    count = max(int(math.ceil(math.log10(high / low) * per_decade)), 2) + 1
    return np.geomspace(low, high, count)


def _log_interpolate(frequency, values, grid):
    return np.exp(np.interp(np.log(grid), np.log(frequency), np.log(values)))


def shaped_variance(frequency, density, tpeak, low=None):
    """Integral of a one-sided density times |CR-RC|^2, interpolated in log-log, from low (or the first point) up."""
    grid = _log_grid(low or frequency[0], frequency[-1])
    integrand = _log_interpolate(frequency, density, grid) * np.abs(crrc(grid, tpeak)) ** 2 * grid
    return float(np.trapezoid(integrand, np.log(grid)))


def shaped_peak(frequency, gain, tpeak):
    """Largest magnitude of the CR-RC output for a unit charge into IN (V/C), as the noise bench finds it."""
    try:
        peak, _ = noise.shaped_peak(frequency, gain, tpeak)
    except noise.NoiseError as error:
        raise MeasureError(str(error)) from None
    return abs(peak) / CHARGE


def crrc_filter(values, step, tpeak):
    """CR-RC of a sampled waveform, exact for the waveform drawn straight between its samples."""
    numerator, denominator, _ = signal.cont2discrete(([tpeak, 0.0], [tpeak ** 2, 2 * tpeak, 1.0]), step,
                                                     method="foh")
    return signal.lfilter(np.ravel(numerator), denominator, values)


def pulse_peak(step, plus, minus, tpeak, charge):
    """Largest magnitude of the CR-RC output per unit charge (V/C), from transients of +charge and -charge.

    Half their difference drops the start of the transient and the even-order part of the response.
    """
    shaped = crrc_filter((np.asarray(plus) - np.asarray(minus)) / 2, step, tpeak)
    return float(np.max(np.abs(shaped))) / charge


# SPECTRAL ENC

@dataclass(frozen=True)
class Spectral:
    code: int
    frequency: np.ndarray
    output: np.ndarray  # V^2/Hz at OUT, leakage shot noise included
    gain: np.ndarray  # V/A from IN
    peak: float  # V/C behind the CR-RC
    enc: float  # e- rms

    @property
    def input(self):
        """Input-referred current density, A^2/Hz."""
        return self.output / np.abs(self.gain) ** 2

    def density(self, tpeak):
        """ENC^2 per ln f (e^2): the weight that the CR-RC gives each frequency."""
        weight = np.abs(crrc(self.frequency, tpeak)) ** 2 * self.frequency
        return self.output * weight / (self.peak * CHARGE) ** 2


def spectral_enc(code, frequency, output, gain, ileak, tpeak):
    """ENC of one code from .noise and .ac, with the leakage's shot noise 2 q ileak added at IN."""
    total = output + 2 * CHARGE * ileak * np.abs(gain) ** 2
    peak = shaped_peak(frequency, gain, tpeak)
    try:
        variance = noise.weighted(frequency, total, tpeak)
    except noise.NoiseError as error:
        raise MeasureError(str(error)) from None
    enc = math.sqrt(variance) / (peak * CHARGE)
    return Spectral(code, frequency, total, gain, peak, enc)


def worst(results):
    return max(results, key=lambda result: result.enc)


def band(frequency, density, share=BAND_SHARE):
    """Frequencies between which a density per ln f holds share of its integral, the rest split evenly outside."""
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    steps = (density[1:] + density[:-1]) / 2 * np.diff(np.log(frequency))
    cumulative = np.concatenate([[0.0], np.cumsum(steps)])
    if not cumulative[-1] > 0:
        raise MeasureError("the shaped density is zero everywhere")
    cumulative /= cumulative[-1]
    low = np.interp((1 - share) / 2, cumulative, frequency)
    high = np.interp((1 + share) / 2, cumulative, frequency)
    return float(low), float(high)


# SOURCE SHAPES

class Nominal:
    """Ideal white and 1/f^alpha shapes, per unit density at 1 Hz."""

    def white(self, frequency):
        return np.ones_like(np.asarray(frequency, float))

    def flicker(self, frequency, alpha):
        return np.asarray(frequency, float) ** -alpha


NOMINAL = Nominal()


@lru_cache(maxsize=256)
def _kasdin_power(length, alpha):
    """|DFT|^2 of Kasdin's 1/(1 - z^-1)^(alpha/2) cut at length taps, bins 0 to length/2."""
    taps = np.empty(length)
    taps[0] = 1.0
    index = np.arange(1, length)
    taps[1:] = np.cumprod((alpha / 2 + index - 1) / index)
    return np.abs(np.fft.rfft(taps)) ** 2


@dataclass(frozen=True)
class Trnoise:
    """Shapes that ngspice's trnoise gives, per unit nominal density, for interval NT and 1/f sequence length.

    The samples are drawn straight between, which multiplies every density by sinc^4(f NT). ngspice
    filters the white 1/f sequence with Kasdin's taps by one FFT of the sequence's own length, so the
    filter wraps round: the sequence holds nothing below its first bin, and for alpha near 2 far less
    than the nominal density in every bin. Frequencies past NT/2 are folded back.
    """

    sample: float
    length: int

    @classmethod
    def for_run(cls, sample, stop):
        """ngspice's 1/f sequence: stop/NT plus 10 values, rounded up to a power of two (no FFTW)."""
        return cls(sample, 1 << (int(stop / sample) + 10 - 1).bit_length())

    def hold(self, frequency):
        return np.sinc(np.asarray(frequency, float) * self.sample) ** 4

    def white(self, frequency):
        return self.hold(frequency)

    def flicker(self, frequency, alpha):
        frequency = np.asarray(frequency, float)
        power = _kasdin_power(self.length, round(float(alpha), 12))
        first = 1.0 / (self.length * self.sample)
        folded = np.abs(frequency - np.round(frequency * self.sample) / self.sample)
        bins = np.arange(1, len(power)) * first
        shape = _log_interpolate(bins, power[1:], np.clip(folded, bins[0], bins[-1]))
        shape = shape * (2 * math.pi * self.sample) ** alpha * self.hold(frequency)
        return np.where(frequency < first, 0.0, shape)


# FIT

@dataclass(frozen=True)
class InputNoise:
    """Input-referred current density: white + flicker/f^alpha in parallel, plus (2 pi f)^2 times a series
    term of the same form, which is the series voltage density times the whole input capacitance squared."""

    white: float  # A^2/Hz
    flicker: float  # A^2/Hz at 1 Hz
    alpha: float
    series_white: float  # F^2 V^2/Hz
    series_flicker: float  # F^2 V^2/Hz at 1 Hz
    series_alpha: float

    def density(self, frequency, shapes=NOMINAL):
        frequency = np.asarray(frequency, float)
        parallel = self.white * shapes.white(frequency)
        series = self.series_white * shapes.white(frequency)
        if self.flicker > 0:
            parallel = parallel + self.flicker * shapes.flicker(frequency, self.alpha)
        if self.series_flicker > 0:
            series = series + self.series_flicker * shapes.flicker(frequency, self.series_alpha)
        return parallel + (2 * math.pi * frequency) ** 2 * series


def _fit_exponents(frequency, density, weight, alpha, series_alpha, shapes, terms=(True,) * 4):
    """Least weighted relative squares at two fixed exponents, every coefficient zero or more.

    terms selects the parallel white, parallel 1/f, series white and series 1/f columns; the others stay zero.
    """
    omega2 = (2 * math.pi * frequency) ** 2
    white = shapes.white(frequency)
    columns = (lambda: white, lambda: shapes.flicker(frequency, alpha), lambda: omega2 * white,
               lambda: omega2 * shapes.flicker(frequency, series_alpha))
    basis = np.column_stack([column() for column, used in zip(columns, terms) if used])
    basis = basis / density[:, None] * weight[:, None]
    scale = np.linalg.norm(basis, axis=0)
    scale[scale == 0] = 1.0
    solution, residual = optimize.nnls(basis / scale, weight)
    coefficients = np.zeros(4)
    coefficients[list(terms)] = solution / scale
    return coefficients, residual


def fit_input_noise(frequency, density, weight, shapes=NOMINAL):
    """White and 1/f^alpha terms, parallel and series, fitted to an input-referred density.

    The residual is the relative error times weight, so the fit is closest where the shaper weighs
    the spectrum most. The exponents are searched on a grid and then refined.
    """
    frequency, density, weight = (np.asarray(array, float) for array in (frequency, density, weight))
    if frequency.ndim != 1 or not frequency.shape == density.shape == weight.shape or len(frequency) < 8:
        raise MeasureError("the fit needs matching arrays of eight points or more")
    if not (np.all(np.isfinite(density)) and np.all(density > 0) and np.all(np.isfinite(weight))
            and np.all(weight >= 0) and np.any(weight > 0) and frequency[0] > 0
            and np.all(np.diff(frequency) > 0)):
        raise MeasureError("the fit needs rising positive frequencies, positive densities and weights")
    fitted = weight > 0
    frequency, density, weight = frequency[fitted], density[fitted], weight[fitted]

    def cost(exponents):
        alpha, series_alpha = np.clip(exponents, *ALPHA_RANGE)
        return _fit_exponents(frequency, density, weight, alpha, series_alpha, shapes)[1]

    grid = np.linspace(*ALPHA_RANGE, ALPHA_GRID)
    start = min(((a, b) for a in grid for b in grid), key=cost)
    refined = optimize.minimize(cost, start, method="Nelder-Mead",
                                options={"xatol": 1e-4, "fatol": 1e-12, "maxiter": 400})
    alpha, series_alpha = np.clip(refined.x if refined.fun <= cost(start) else start, *ALPHA_RANGE)
    coefficients, _ = _fit_exponents(frequency, density, weight, alpha, series_alpha, shapes)
    white, flicker, series_white, series_flicker = (float(value) for value in coefficients)
    return InputNoise(white, flicker, float(alpha) if flicker > 0 else 0.0,
                      series_white, series_flicker, float(series_alpha) if series_flicker > 0 else 0.0)


def realise(noise, frequency, density, weight, shapes):
    """The fitted terms at their own exponents, their sizes fitted again to the density as shapes give them."""
    frequency, density, weight = (np.asarray(array, float) for array in (frequency, density, weight))
    fitted = weight > 0
    terms = (noise.white > 0, noise.flicker > 0, noise.series_white > 0, noise.series_flicker > 0)
    if not any(terms):
        raise MeasureError("the fit holds no term to realise")
    coefficients, _ = _fit_exponents(frequency[fitted], density[fitted], weight[fitted], noise.alpha,
                                     noise.series_alpha, shapes, terms)
    white, flicker, series_white, series_flicker = (float(value) for value in coefficients)
    return InputNoise(white, flicker, noise.alpha, series_white, series_flicker, noise.series_alpha)


def fit_weight(density, fraction=None):
    """Square root of the shaper's ENC^2 density over its peak, and zero below fraction of the peak."""
    fraction = FIT_FRACTION if fraction is None else fraction
    share = density / np.max(density)
    return np.where(share >= fraction, np.sqrt(share), 0.0)


# TRNOISE

def trnoise_amplitudes(white, flicker, alpha, sample):
    """trnoise NA and NAMP for a nominal one-sided density white + flicker/f^alpha, interval NT.

    NA is the rms of independent samples every NT, whose density is 2 NA^2 NT. NAMP is the rms of the
    white sequence that ngspice passes through Kasdin's 1/(1 - z^-1)^(alpha/2), whose density is
    2 NAMP^2 NT / (2 sin(pi f NT))^alpha, near 2 NAMP^2 NT / (2 pi f NT)^alpha.
    """
    if not (sample > 0 and white >= 0 and flicker >= 0):
        raise MeasureError("trnoise needs a positive interval and densities of zero or more")
    if flicker > 0 and not 0 < alpha < 2:
        raise MeasureError(f"trnoise takes 1/f exponents between 0 and 2, not {alpha:g}")
    amplitude = math.sqrt(flicker * (2 * math.pi * sample) ** alpha / (2 * sample)) if flicker > 0 else 0.0
    return math.sqrt(white / (2 * sample)), amplitude


def trnoise_parameters(noise, cd, sample):
    """trnoise values of the parallel current source at IN and of the series voltage source under CD."""
    white, flicker = trnoise_amplitudes(noise.white, noise.flicker, noise.alpha, sample)
    series_white, series_flicker = trnoise_amplitudes(noise.series_white / cd ** 2, noise.series_flicker / cd ** 2,
                                                      noise.series_alpha, sample)
    return {"parallel": {"white": white, "alpha": noise.alpha, "flicker": flicker},
            "series": {"white": series_white, "alpha": noise.series_alpha, "flicker": series_flicker}}


# NOISE TRANSIENT

def shaper_samples(frequency, density, record):
    """Independent samples in a record of a shaped output of density G: 2 T (integral G)^2 / integral G^2.

    The rms of a Gaussian record is then known to 1/sqrt(2 N) of itself.
    """
    grid = _log_grid(frequency[0], frequency[-1])
    values = _log_interpolate(frequency, np.maximum(density, 1e-300), grid)
    total = np.trapezoid(values * grid, np.log(grid))
    square = np.trapezoid(values ** 2 * grid, np.log(grid))
    return float(2 * record * total ** 2 / square)


def shaped_rms(out, step, tpeak, settle):
    """rms of the CR-RC output after the settling time, and its relative error from the spread of batches."""
    shaped = crrc_filter(out - out[0], step, tpeak)[int(round(settle / step)):]
    if len(shaped) < BATCHES * 10:
        raise MeasureError(f"{len(shaped)} shaped samples after the settling time, too few")
    squares = np.array([np.mean(batch ** 2) for batch in np.array_split(shaped, BATCHES)])
    rms = math.sqrt(float(np.mean(shaped ** 2)))
    spread = float(np.std(squares, ddof=1)) / math.sqrt(BATCHES) / (2 * float(np.mean(squares)))
    return rms, spread


def enc_ratio(enc_tran, enc_spectral):
    if not (enc_spectral > 0 and math.isfinite(enc_spectral) and enc_tran >= 0 and math.isfinite(enc_tran)):
        raise MeasureError(f"ENCs of {enc_tran!r} and {enc_spectral!r} e- can't be compared")
    return enc_tran / enc_spectral


def print_figures(figures, stream=sys.stdout):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", file=stream)


# FLOW

def spectral_step(bench):
    """Spectral ENC of every code, and each code's shaped peak per coulomb from the charge-pulse transients."""
    outputs = [FILES[kind].format(code) for kind in ("transfer", "noise", "plus", "minus") for code in CODES]
    simulate(spectra_deck(bench), bench.folder, "noise_tran_spectra", outputs)
    results, peaks = [], {}
    step = bench.tpeak / PULSE_STEPS_PER_TPEAK
    for code in CODES:
        results.append(spectral_enc(code, *read_spectra(bench.folder, code), bench.ileak, bench.tpeak))
        plus, minus = (read_waveform(bench.folder / FILES[sign].format(code), step,
                                     PULSE_DELAY + PULSE_TPEAKS * bench.tpeak)[1] for sign in ("plus", "minus"))
        peaks[code] = pulse_peak(step, plus, minus, bench.tpeak, PULSE_CHARGE)
    return results, peaks


def fit_step(bench, spectral, shapes):
    """Sources fitted to the worst code's input-referred density, sized for what trnoise gives, and the fit's quality.

    The fit in ideal shapes sets the terms and their exponents. Their sizes are then fitted again with the
    shapes that trnoise realises, so the transient sees the spectrum as closely as trnoise allows.
    """
    density = spectral.density(bench.tpeak)
    weight = fit_weight(density)
    noise = fit_input_noise(spectral.frequency, spectral.input, weight)
    realised = realise(noise, spectral.frequency, spectral.input, weight, shapes)

    low, high = band(spectral.frequency, density)
    inside = (spectral.frequency >= low) & (spectral.frequency <= high)
    model = noise.density(spectral.frequency[inside]) / spectral.input[inside] - 1
    given = realised.density(spectral.frequency[inside], shapes) / spectral.input[inside] - 1

    output = np.maximum(realised.density(spectral.frequency, shapes) * np.abs(spectral.gain) ** 2, 1e-300)
    first = 1 / (shapes.length * shapes.sample)
    enc = math.sqrt(shaped_variance(spectral.frequency, output, bench.tpeak, first)) / (spectral.peak * CHARGE)
    samples = shaper_samples(spectral.frequency, output * np.abs(crrc(spectral.frequency, bench.tpeak)) ** 2,
                             bench.record)
    return noise, realised, {"band_low_khz": low / 1e3, "band_high_khz": high / 1e3,
                             "fit_error_pct": 100 * float(np.max(np.abs(model))),
                             "realised_error_pct": 100 * float(np.max(np.abs(given))),
                             "fit_enc_ratio": enc / spectral.enc, "shaper_samples": samples,
                             "stat_error_pct": 100 / math.sqrt(2 * samples)}


def transient_step(bench, code, noise, shapes, peak):
    """ENC from the noise transient: rms of the shaped OUT over the shaped peak of one electron."""
    parameters = trnoise_parameters(noise, bench.cd, bench.sample)
    text = simulate(run_deck(bench, code, parameters), bench.folder, "noise_tran_run", [FILES["run"]])
    expected = [shapes.length] * sum(source["flicker"] > 0 for source in parameters.values())
    if flicker_lengths(text) != expected:
        raise MeasureError(f"ngspice made 1/f sequences of {flicker_lengths(text)} values, the fit assumed {expected}")
    step = bench.sample / OUTPUT_PER_SAMPLE
    _, out = read_waveform(bench.folder / FILES["run"], step, bench.stop)
    rms, spread = shaped_rms(out, step, bench.tpeak, bench.settle)
    return rms / (peak * CHARGE), spread


def measure(bench):
    started = time.monotonic()
    results, peaks = spectral_step(bench)
    spectral = worst(results)
    shapes = Trnoise.for_run(bench.sample, bench.stop)
    noise, realised, quality = fit_step(bench, spectral, shapes)
    enc_tran, spread = transient_step(bench, spectral.code, realised, shapes, peaks[spectral.code])
    figures = {f"enc_spectral_code{result.code}_e": result.enc for result in results}
    figures.update({"code": spectral.code, "enc_spectral_e": spectral.enc, "enc_tran_e": enc_tran,
                    "enc_ratio": enc_ratio(enc_tran, spectral.enc), "peak_ratio": peaks[spectral.code] / spectral.peak,
                    **quality, "batch_error_pct": 100 * spread, "parallel_shot_na": noise.white / (2 * CHARGE) * 1e9,
                    "parallel_alpha": noise.alpha, "series_alpha": noise.series_alpha,
                    "run_s": time.monotonic() - started})
    return figures


def main():
    try:
        figures = measure(bench_from_environment())
    except (MeasureError, spice.SpiceError, OSError) as error:
        print(f"noise_tran: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
