# Transient noise cross-check

The noise_tran bench checks the spectral ENC of the CSA with a second method. We fit the input-referred noise spectrum of the worst trim code with sources that ngspice's trnoise can make, drive the noiseless circuit with them in a long transient, weight OUT with the same CR-RC in the time domain and divide the rms by the shaped peak of one electron. The locked row enc_crosscheck holds the quotient of this ENC and the spectral one between 0.8 and 1.25 at tt_cold and tt_hot. The bench is `python3 -m frontcells.measure.noise_tran`, a command bench that signoff runs once a corner, and its decks are the jinja2 templates in `frontcells/measure/decks/`.

## Method

The bench makes two ngspice runs in the corner's run folder.

- The first run sets each trim code in turn and writes the .ac transfer from a current into IN to OUT, the .noise spectrum at OUT from 1 Hz to 1 GHz at 20 points a decade, and two transients of a 1 fC charge into IN, one of each sign.
- The spectral ENC of each code is the output spectrum, with the leakage's shot noise 2 q ileak added through the transfer, weighted by an ideal CR-RC of tpeak and divided by the shaped peak of one electron. The peak comes from an inverse FFT of the transfer behind the CR-RC. The worst code is the one with the largest ENC.
- At that code the input-referred spectrum is fitted with white and 1/f^alpha terms in parallel and the same two terms times (2 pi f)^2 in series. The fit weights each point by the square root of its share of ENC^2 and takes the points down to 0.1% of the largest share. The sizes of the four terms are then fitted again with the spectra that trnoise really gives (see below), with the exponents kept.
- The second run drives IN with the fitted sources for 1.05 ms and writes OUT every 12.5 ns. The post filters OUT with a discrete CR-RC that is exact for a waveform drawn straight between its samples, drops the first 50 us, and takes the rms. The shaped peak for this ENC comes from the charge transients, from half their difference, so the start of the transient and any even-order response drop out.

| source | element | trnoise values |
|---|---|---|
| parallel | a trnoise voltage through a 1 S VCCS into IN | NA from the white term, NAMP and NALPHA from the 1/f term |
| series | a trnoise voltage source in series with CD | the series terms divided by cd^2, so that s cd v injects the fitted series current |

The series term is fitted as the series voltage density times the whole input capacitance squared, so the source under CD carries it scaled by (C_in/cd)^2 without knowing C_in. A source in series with CD is the exact Norton equivalent of a current s cd v into IN.

## What trnoise gives

We found three properties of trnoise in ngspice 45 that the bench has to respect.

- ngspice makes the 1/f sequence by filtering white noise with Kasdin's taps in one FFT of the sequence's own length, with no zero padding, so the filter wraps round. The sequence then holds less than its nominal density, and far less as alpha nears 2. For 65536 values at NT of 25 ns, alpha 1.09 gives 4% less at 100 kHz, alpha 1.5 gives 25% less and alpha 1.95 gives 97% less. The bench models the density that ngspice really makes (frontcells.measure.noise_tran.Trnoise) and sizes the sources with it. A calibration run in the tests confirms the model with alpha 1.8, where ngspice gives about a third of the nominal variance.
- A trnoise current source beside a trnoise voltage source stopped ngspice with "timestep too small" at the second sample in most runs, with Gear's method too. Two trnoise voltage sources never failed in 18 runs, so the parallel source is a voltage through a VCCS.
- The Gaussian generator carries a scale that is common to all sources of one run. With two white sources the variance moved by about 0.6% from run to run, against 0.2% from the samples alone, and with six sources by 3 to 4%.

Samples are drawn straight between, which takes sinc^4(f NT) off every density. With NT of tpeak/40 the loss is 5% at 3.5 MHz, the top of the band that holds 98% of ENC^2, and the refit of the sizes takes it up.

## Length of the run

The rms of a record of a shaped Gaussian output is known to 1/sqrt(2N), with N = 2T (integral of G)^2 / integral of G^2 for the shaped density G. The bench prints N (shaper_samples) and this error (stat_error_pct) from the realised spectrum, and the error from the spread of 20 batches of the record (batch_error_pct). With 1000 tpeak of record N is about 900, so the transient ENC is known to 2.4% (one sigma). The run takes about 2.5 minutes a corner on one core, most of it in the transient, because ngspice takes about four steps between trnoise samples.

## Figures

| figure | meaning |
|---|---|
| enc_ratio | enc_tran_e over enc_spectral_e, judged by enc_crosscheck |
| enc_tran_e | ENC from the transient, e- rms |
| enc_spectral_e, code | spectral ENC of the worst code, and the code |
| enc_spectral_code0_e to code3_e | spectral ENC of each code |
| peak_ratio | shaped peak from the charge transients over the one from the .ac transfer |
| fit_error_pct | largest error of the fitted spectrum in ideal shapes over the band that holds 98% of ENC^2 |
| realised_error_pct | the same for the spectrum that the trnoise sources give |
| band_low_khz, band_high_khz | edges of that band |
| fit_enc_ratio | ENC of the realised spectrum, from 1/T up, over the spectral ENC |
| shaper_samples, stat_error_pct, batch_error_pct | independent samples of the record and the statistical error of the transient ENC |
| parallel_shot_na, parallel_alpha, series_alpha | the parallel white term as a shot-noise current, and the two 1/f exponents |
| run_s | time of the bench |

## Results

From the CI run of commit 7198225 (`signoff run signoff/frontend.toml` in a clean clone on two cores), on the xschem netlist of the CSA.

| figure | tt_cold | tt_hot |
|---|---|---|
| enc_ratio | 0.974 | 0.964 |
| enc_tran_e | 291.3 | 321.7 |
| enc_spectral_e | 299.1 | 333.7 |
| code | 3 | 2 |
| peak_ratio | 1.0001 | 1.0002 |
| fit_error_pct | 0.63 | 0.64 |
| realised_error_pct | 1.7 | 1.5 |
| band (kHz) | 31 to 2930 | 30 to 3320 |
| fit_enc_ratio | 0.9996 | 0.9996 |
| shaper_samples | 896 | 912 |
| stat_error_pct | 2.4 | 2.3 |
| parallel_shot_na | 3.27 | 3.76 |
| parallel_alpha | 1.76 | 1.95 |
| series_alpha | 1.04 | 1.09 |
| run_s | 125 | 126 |

The spectral ENC of the worst code agrees with the enc row's noise bench at both corners (299.0 and 333.7 e- there), because both take the shaper, the weighting and the shaped peak from frontcells.measure.noise.

The parallel exponent reaches the top of its range (1.95) at tt_hot. Above its white floor the input spectrum falls faster than 1/f from 1 kHz to 10 kHz, and the exponent takes that up at the low edge of the fitted band. We did not trace which device gives it. The term carried 0.1% of ENC^2 at tt_hot on the reference netlist, where the series 1/f term carried 49% of ENC^2, the parallel white 31% and the series white 20%, so the 4% shortfall of trnoise at alpha 1.09 would cost 1% of ENC without the refit.

The enc_ratio of one run scatters by its statistical error. On the reference netlist that the schematic replaced, four transients of the same tt_cold deck run by hand and the signoff run before them gave 0.977, 0.985, 1.007, 1.020 and 1.051, a mean of 1.008 and a spread of 0.029, which is the 2.4% of the record and the generator's scale together. The two ratios of the CI run above lie 1.1 and 1.5 of that spread below 1.

## Checks

The tests (tests/test_measure_noise_tran.py) compare each step with a hand calculation or a second simulation.

- The fit recovers constructed spectra (white only, 1/f only, both, series, series and parallel), and the refit recovers the sizes in trnoise's shapes.
- The white amplitude against the density of a seeded sample sequence, and the 1/f amplitude against a copy of ngspice's generator in numpy.
- A short ngspice run of a white and a 1/f^1.8 trnoise source, shaped by the bench's filter, against the closed form S/(8 tpeak) and the modelled 1/f density.
- The discrete CR-RC against the closed form for white noise, and its step response against 1/e at tpeak.
- The shaped peak against 1/(e Cf) for an integrator and against the sizing code's shaper with a reset.
- The spectral ENC against the closed-form weights for parallel white, series white and the leakage.
- The whole bench on a stand-in CSA whose only noise is its 10 Mohm reset: the spectral ENC of every code against the hand calculation within 0.5%, and enc_ratio within five sigma of 1.
- Missing, empty and garbled ngspice output, a failed ngspice run and a bad environment each end the bench with exit 1 and one line.
